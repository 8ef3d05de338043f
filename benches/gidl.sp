gidl: clamp idle current against one plain shunt the size of the bottom device
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice

* one plain device the size of the core's bottom device, junctions as drawn
.include $ROOT/cells/stack_sizes.spice

vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic vccd 0 {vlogic}
rtest test 0 1k
cstatus status 0 10f
xdut vdd 0 vccd test rst_n clk start status esd_clamp

vsingle single_supply 0 {vdd}
rsingle single_supply single 10
xsingle single 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers}
+ ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}

.option gmin=1e-15
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
op
let clamp_na = -1e9 * i(vsupply)
let single_na = -1e9 * i(vsingle)
let ratio = single_na / clamp_na
echo "ratio = $&ratio"
echo "clamp_na = $&clamp_na"
echo "single_na = $&single_na"
.endc
.end
