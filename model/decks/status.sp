status sense on the stack, trip current and delays at the test-mode rail
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/shunt.spice

* The replica cannot trip on a 1.6 V rail at ss, so the status sense is
* characterised at the 3.3 V test-mode rail at every corner.
.param status_rail = 3.3
vrail vdd 0 {status_rail}
vlogic vccd 0 {vlogic}

* bottom gate: slow ramp up and down for the trip currents, then a 10 ns step for the delays
vgate gate_source 0 pwl(0 0 10u {status_rail} 20u 0 22u 0 22.01u {status_rail} 24u {status_rail} 24.01u 0)
rgate gate_source gate 100

xshunt vdd 0 gate bias shunt
xsense vdd 0 vccd gate bias status status_sense
cstatus status 0 10f

* second status sense on a rail ramping up, for the rail-present level
vramp ramp 0 pwl(0 0 20u {status_rail})
rbias_top ramp ramp_bias 1meg
rbias_bottom ramp_bias 0 1meg
xpresent ramp 0 vccd 0 ramp_bias ramp_status status_sense
cramp ramp_status 0 10f

.option gmin=1e-15 klu
.control
set wr_singlescale
set wr_vecnames
tran 5n 26u 0 20n
wrdata status.txt v(vdd) v(vccd) v(gate) v(status) i(v.xshunt.vcore) v(ramp) v(xpresent.absent)
.endc
.end
