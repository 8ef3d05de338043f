idle rail current against rail and temperature
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/shunt.spice
.include @ROOT@/cells/esd_clamp.spice

* sequencer in reset holds test low, tester pins at rest
vrail vdd 0 {vdd}
vlogic vccd 0 {vlogic}
rtest test 0 10k
rrst rst_n 0 10k
rclk clk 0 10k
rstart start 0 10k
cstatus status 0 10f

xdut vdd 0 vccd test rst_n clk start status esd_clamp

.option gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
dc vrail 1.6 3.6 0.4
wrdata idle_corner.txt i(vrail) v(xdut.bias) v(xdut.xdetect.rc) v(xdut.gate)
option temp=@TEMP2@
dc vrail 1.6 3.6 0.4
wrdata idle_second.txt i(vrail) v(xdut.bias) v(xdut.xdetect.rc) v(xdut.gate)
.endc
.end
