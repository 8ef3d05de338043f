turn-on and hold of the unpowered clamp under the strike's current
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/shunt.spice
.include @ROOT@/cells/esd_clamp.spice

* The strike's current into a short: 0.294 A/ns at first, 1.23 A at 17 ns, then
* a 145 ns decay. The clamp's few volts hardly change it while the HBM capacitor
* holds hundreds. Without that capacitor on it, the rail sags faster late in the
* run than in a strike, and the hold ends about 0.1 us later.
iedge 0 edge exp(0 @AMPLITUDE@ 0 @FAST@ 0 @SLOW@)
vsense edge vdd 0

* unpowered chip: every other pin rests on its quiet source
rvccd vccd 0 100
rtest test 0 10k
rrst rst_n 0 10k
rclk clk 0 10k
rstart start 0 10k
cstatus status 0 10f

xdut vdd 0 vccd test rst_n clk start status esd_clamp

* time steps
@PACE@

.option klu
.control
set wr_singlescale
set wr_vecnames
tran 5p 3.5u 0 5n uic
wrdata turn_on.txt v(vdd) i(vsense) v(xdut.gate) v(xdut.bias) v(xdut.xdetect.rc) v(xdut.xdetect.hold)
.endc
.end
