idle rail current against rail and temperature
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/shunt.spice
.include @ROOT@/cells/esd_clamp.spice

* The idle current is read at the clamp's ground return, less what the logic supply
* feeds in. The rail source's own current carries up to about 35 pA of rounding, which
* swamps the 10 pA of idle current at ss_cold and swings in sign from step to step.
* The return sits at 0 V, where that rounding vanishes.
vground vss 0 0

* sequencer in reset holds test low, tester pins at rest
vrail vdd 0 {vdd}
vlogic vccd 0 {vlogic}
rtest test vss 10k
rrst rst_n vss 10k
rclk clk vss 10k
rstart start vss 10k
cstatus status vss 10f

xdut vdd vss vccd test rst_n clk start status esd_clamp

.option gmin=@GMIN@
.control
set wr_singlescale
set wr_vecnames
dc vrail 1.6 3.6 0.4
wrdata idle_corner.txt i(vground) i(vlogic) i(vrail) v(xdut.bias) v(xdut.xdetect.rc) v(xdut.gate)
option temp=@TEMP2@
dc vrail 1.6 3.6 0.4
wrdata idle_second.txt i(vground) i(vlogic) i(vrail) v(xdut.bias) v(xdut.xdetect.rc) v(xdut.gate)
.endc
.end
