bias: operating point of the ladder tap
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice

vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic vccd 0 {vlogic}
rtest test 0 1k
cstatus status 0 10f
xdut vdd 0 vccd test rst_n clk start status esd_clamp

* a small gmin, so that the simulator does not set the ladder
.option gmin=1e-15 noopiter
.control
op
let bias_pct = 100 * v(xdut.bias) / v(vdd)
let mid_v = v(xdut.xshunt.xcore.mid)
echo "bias_pct = $&bias_pct"
echo "mid_v = $&mid_v"
.endc
.end
