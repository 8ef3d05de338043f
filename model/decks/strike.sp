strike: 2 kV human-body-model discharge into the unpowered rail, for the model's agreement
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/shunt.spice
.include @ROOT@/cells/esd_clamp.spice

* HBM network: 100 pF at 2 kV, 1.5 kOhm and 6.8 uH for a 10 ns edge
chbm hv 0 100p ic=2000
rhbm hv hbm_l 1.5k
lhbm hbm_l pad 6.8u ic=0
vsense pad vdd 0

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
tran 20p 3u 0 5n uic
wrdata strike.txt v(vdd) i(vsense) v(xdut.gate) v(xdut.bias) v(xdut.xdetect.hold)
.endc
.end
