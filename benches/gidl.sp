gidl: clamp idle current against one plain shunt of the bottom device width
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice

* keep equal to the bottom device of shunt_core
.param shunt_width = 6000
.param shunt_fingers = 300

vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic vccd 0 {vlogic}
rtest test 0 1k
cstatus status 0 10f
xdut vdd 0 vccd test rst_n clk start status esd_clamp

vsingle single_supply 0 {vdd}
rsingle single_supply single 10
xsingle single 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={shunt_width} l=0.5 nf={shunt_fingers}
+ ad={0.29 * shunt_width} as={0.29 * shunt_width}
+ pd={shunt_width + 0.58 * shunt_fingers} ps={shunt_width + 0.58 * shunt_fingers}

.option gmin=1e-15
.control
op
let clamp_na = -1e9 * i(vsupply)
let single_na = -1e9 * i(vsingle)
let ratio = single_na / clamp_na
echo "ratio = $&ratio"
echo "clamp_na = $&clamp_na"
echo "single_na = $&single_na"
.endc
.end
