startup: ladder tap 100 us after a 20 us power-up ramp
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice

vsupply supply 0 pwl(0 0 20u {vdd})
rsupply supply vdd 10
vlogic vccd 0 0
rtest test 0 1k
cstatus status 0 10f
xdut vdd 0 vccd test rst_n clk start status esd_clamp

.option gmin=1e-15
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
save v(vdd) v(xdut.bias) i(vsupply)
tran 20n 120u 0 200n
meas tran m_bias_v find v(xdut.bias) at=120u
meas tran m_rail_v find v(vdd) at=120u
let bias_pct = 100 * m_bias_v / m_rail_v
meas tran m_bias_min min v(xdut.bias) from=20u to=120u
meas tran m_bias_max max v(xdut.bias) from=20u to=120u
let bias_min_pct = 100 * m_bias_min / m_rail_v
let bias_max_pct = 100 * m_bias_max / m_rail_v
echo "bias_pct = $&bias_pct"
echo "bias_min_pct = $&bias_min_pct"
echo "bias_max_pct = $&bias_max_pct"
.endc
.end
