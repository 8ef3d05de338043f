detector, hold and test path of the powered clamp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/shunt.spice
.include @ROOT@/cells/esd_clamp.spice

* stiff rail, stepped up by 0.25 V at 0.3 us and back down slowly from 2.3 us
vsupply supply 0 pwl(0 {vdd} 0.3u {vdd} 0.301u {vdd + 0.25} 2.3u {vdd + 0.25} 2.8u {vdd})
rsupply supply vdd 0.1

* a 100 ns test pulse at 3 us from the logic supply, 1 ns edges
vlogic vccd 0 {vlogic}
vtest test_source 0 pwl(0 0 3u 0 3.001u {vlogic} 3.1u {vlogic} 3.101u 0)
rtest test_source test 1k
rrst rst_n 0 10k
rclk clk 0 10k
rstart start 0 10k
cstatus status 0 10f

xdut vdd 0 vccd test rst_n clk start status esd_clamp

* reltol is tightened because with the default the solver crosses the hold's
* regenerative release in 4 ns steps at ff_hot and shows a false re-trigger
.option gmin=1e-15 reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
tran 2n 10u 0 20n
wrdata detect.txt v(vdd) i(vsupply) v(test) v(xdut.xdetect.rc) v(xdut.gate) v(xdut.xdetect.clear)
.endc
.end
