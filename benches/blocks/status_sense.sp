Status sense edges, levels and idle current

* supplies through their source resistance
vrail rail 0 {vdd}
rrail rail vdd 10
vsense vdd vdd_sense 0
vlogic logic 0 {vlogic}
rlogic logic vccd 10
vlsense vccd vccd_sense 0

* bottom gate, 0 to the rail with 10 ns edges
vgate drive 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)
rgate drive gate 100

* bias at half the rail behind the MIM pair of the shunt
vbias bias_src 0 {vdd/2}
rbias bias_src bias 100k
cbias_top vdd bias 18p
cbias_bottom bias 0 18p

* dead top gate, bias held at vss
rdead dead 0 100k
cdead dead 0 36p

* logic supply absent
vnologic nologic 0 0
rnologic nologic vccd_off 10

xdut vdd_sense 0 vccd_sense gate bias status status_sense
xdead vdd 0 vccd gate dead status_dead status_sense
xoff vdd 0 vccd_off gate bias status_off status_sense

* one sky130_fd_sc_hd input on each output
cload status 0 10f
cload_dead status_dead 0 10f
cload_off status_off 0 10f

.option gmin=1e-15
.csparam rail_v={vdd}
.csparam logic_v={vlogic}

.control
save v(gate) v(status) v(status_dead) v(status_off) v(xdut.sense) i(vsense) i(vlsense)

* idle point
op
let rail_na = i(vsense)*1e9
let logic_na = i(vlsense)*1e9
let sense_v = v(xdut.sense)
echo "idle_rail_op_na = $&rail_na"
echo "idle_logic_op_na = $&logic_na"
echo "idle_sense_op_v = $&sense_v"

tran 1n 5u
let gate_start = 0.1*rail_v
let gate_stop = 0.9*rail_v
let logic_mid = logic_v/2
meas tran status_high_v avg v(status) from=2u to=2.9u
meas tran status_low_v avg v(status) from=4u to=5u
meas tran sense_low_v avg v(xdut.sense) from=2u to=2.9u
meas tran i_rest avg i(vsense) from=0.5u to=0.95u
meas tran i_rest_logic avg i(vlsense) from=0.5u to=0.95u
meas tran i_on avg i(vsense) from=2u to=2.9u
meas tran dead_status_max_v max v(status_dead)
meas tran off_status_max_v max v(status_off)
let high_pct = 100*status_high_v/logic_v
let rest_na = i_rest*1e9
let rest_logic_na = i_rest_logic*1e9
let on_ua = i_on*1e6
echo "status_high_pct = $&high_pct"
echo "idle_rail_na = $&rest_na"
echo "idle_logic_na = $&rest_logic_na"
echo "conduct_rail_ua = $&on_ua"

* edges only where the replica trips, which it cannot on a 1.6 V rail at ss
if status_high_v > logic_mid
  meas tran t_on trig v(gate) val=$&gate_start rise=1 targ v(status) val=$&logic_mid rise=1
  meas tran t_off trig v(gate) val=$&gate_stop fall=1 targ v(status) val=$&logic_mid fall=1
  let on_ns = t_on*1e9
  let off_ns = t_off*1e9
  echo "status_rises = 1"
  echo "delay_on_ns = $&on_ns"
  echo "delay_off_ns = $&off_ns"
else
  echo "status_rises = 0"
end
.endc
.end
