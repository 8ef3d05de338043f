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
.option gmin=1e-15
* At -20 C the stack's middle and the bias node are reached only through off devices and
* junctions (the bias node near 1e14 Ohm at ss_cold, 1.6 V), and the op's stepping failed at some
* points; ngspice then fell back to its transient op, which left them unsettled and lost .ic
* values; where it failed, the middle crept by about 0.1 mV an iteration. The nodeset starts them
* near their op (the middle at 0.42 to 0.47 of the rail and the bias at half of it in the converged
* runs at -20 C), vntol of 0.1 mV accepts the middle's creep, and itl1 and itl2 allow 1000
* iterations for the first try and 500 a step. optran with a zero step switches the transient-op
* fallback off, so that an op that fails stops the run with an error.
.option itl1=1000 itl2=500 vntol=1e-4
.nodeset v(xdut.xshunt.xcore.mid)={0.43*vdd} v(xdut.bias)={0.5*vdd}
.control
optran 1 1 1 0 1u 0
op
let bias_pct = 100 * v(xdut.bias) / v(vdd)
let mid_v = v(xdut.xshunt.xcore.mid)
echo "bias_pct = $&bias_pct"
echo "mid_v = $&mid_v"
.endc
.end
