Status sense trip point on slow gate and bias ramps
.include $ROOT/cells/stack_sizes.spice

vrail rail 0 {vdd}
rrail rail vdd 10
vlogic logic 0 {vlogic}
rlogic logic vccd 10

* gate ramped up and down over 20 us each way, bias at half the rail
vgate gate_src 0 pwl(0 0 20u {vdd} 40u 0)
rgate gate_src gate_ramp 100
vbias bias_src 0 {vdd/2}
rbias bias_src bias 100k
cbias_top vdd bias 18p
cbias_bottom bias 0 18p

* gate at the rail, bias ramped from vss to half the rail and back
vhigh gate_high 0 {vdd}
vweak weak_src 0 pwl(0 0 20u {vdd/2} 40u 0)
rweak weak_src bias_ramp 1k

* each cell's rail current, nearly all of it the replica's
vcell_gate vdd vdd_gate 0
vcell_bias vdd vdd_bias 0
xgate vdd_gate 0 vccd gate_ramp bias status_gate status_sense
xbias vdd_bias 0 vccd gate_high bias_ramp status_bias status_sense
cload_gate status_gate 0 10f
cload_bias status_bias 0 10f

.option gmin=1e-15
.csparam rail_v={vdd}
.csparam logic_v={vlogic}
.csparam replica_ratio={stack_bottom_fingers / stack_replica_bottom_fingers}

.control
* The replica's current is read as the cell's rail current, which also holds the Schmitt
* trigger's crossover current at the trip, since device probes do not survive extraction.
* A schematic run of this deck with a probe on the load put the crossover at 1.4% at tt and
* 2.8% at ff_hot (3.3 V, seven load segments). The current is scaled up by the stack's bottom
* fingers over the replica's.
save v(status_gate) v(status_bias) v(bias_ramp) i(vcell_gate) i(vcell_bias)
tran 10n 40u
let logic_mid = logic_v/2
let stack_gate = 1e3*replica_ratio*i(vcell_gate)
let stack_bias = 1e3*replica_ratio*i(vcell_bias)
let bias_pct = 100*v(bias_ramp)/rail_v
meas tran stack_trip_ma find stack_gate when v(status_gate)=$&logic_mid rise=1
meas tran stack_release_ma find stack_gate when v(status_gate)=$&logic_mid fall=1
meas tran trip_bias_pct find bias_pct when v(status_bias)=$&logic_mid rise=1
meas tran release_bias_pct find bias_pct when v(status_bias)=$&logic_mid fall=1
meas tran bias_trip_stack_ma find stack_bias when v(status_bias)=$&logic_mid rise=1
.endc
.end
