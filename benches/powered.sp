powered: 2 kV HBM strike on a live rail, then the same strike on a coin cell and its trace
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.param tstrike = 2u
.param rfeed = 10
.param lfeed = 1p

.include $ROOT/benches/powered_network.spice

.csparam supply_v = {vdd}
.csparam t_strike = {tstrike}

.option gmin=1e-15 method=gear
* At -20 C the stack's middle and the bias node are reached only through off devices and
* junctions, and the op's stepping failed at some points; ngspice then fell back to its transient
* op, which left them unsettled and lost .ic values. Where the op failed, the middle crept by
* about 1 mV an iteration. The nodeset starts them near their op (the middle at 0.42 to 0.47 of
* the rail and the bias at half of it in the converged runs at -20 C), vntol of 1 mV accepts the
* middle's creep, and itl1 and itl2 allow 1000 iterations for the first try and 500 a step.
* optran with a zero step switches the transient-op fallback off, so that an op that fails stops
* the run with an error.
.option itl1=1000 itl2=500 vntol=1e-3
.nodeset v(xdut.xshunt.xcore.mid)={0.43*vdd} v(xdut.bias)={0.5*vdd}
.control
optran 1 1 1 0 1u 0
save v(vdd) v(hv) v(xdut.gate) v(xdut.xdetect.rc) v(xdut.bias) i(vclamp)
let t_end = t_strike + 100u
let t_stop = t_strike + 102u
let band = 0.05 * supply_v
let t_idle = t_strike - 0.1u

* live rail through 10 Ohm
* Steps stay at 5 ns or less. At 50 ns the integration pumped the coin cell's 5 nH into a false
* ringing up to 13 V well after the release.
tran 1n $&t_stop 0 5n
* the strike must land from a charged HBM capacitor, or the run stops with an error
meas tran m_hv_v find v(hv) at=$&t_idle
if m_hv_v < 1990
  echo "error: the HBM capacitor stood at $&m_hv_v V before the strike, not 2 kV"
  quit 1
end
meas tran m_peak_v max v(vdd) from=$&t_strike to=$&t_stop
meas tran m_low_v min v(vdd) from=$&t_strike to=$&t_stop
meas tran m_rc_min min v(xdut.xdetect.rc)
meas tran m_rc_max max v(xdut.xdetect.rc)
let rc_below = v(vdd) - v(xdut.xdetect.rc)
meas tran m_rc_below min rc_below
meas tran m_idle_a find i(vclamp) at=$&t_idle
meas tran m_after_a find i(vclamp) at=$&t_end
meas tran m_bias_end find v(xdut.bias) at=$&t_end
let rail_off = abs(v(vdd) - supply_v)
meas tran m_last_out when rail_off=$&band cross=last
meas tran m_end_off find rail_off at=$&t_end
let back_us = 1e6 * (m_last_out - t_strike)
if m_end_off > band
  let back_us = 1e6 * (t_end - t_strike)
end
let idle_na = 1e9 * m_idle_a
let after_na = 1e9 * m_after_a
let gate_share = v(xdut.gate) / supply_v
wrdata powered_gate.txt gate_share
echo "peak_v = $&m_peak_v"
echo "low_v = $&m_low_v"
echo "back_us = $&back_us"
echo "idle_na = $&idle_na"
echo "after_na = $&after_na"
let after_excess_na = after_na - 2 * idle_na
echo "after_excess_na = $&after_excess_na"
let after_bias_pct = 100 * m_bias_end / supply_v
echo "after_bias_pct = $&after_bias_pct"
echo "rc_min_v = $&m_rc_min"
echo "rc_max_v = $&m_rc_max"
echo "rc_below_rail_v = $&m_rc_below"

* coin cell and its trace, 20 Ohm and 5 nH
alterparam rfeed = 20
alterparam lfeed = 5n
reset
tran 1n $&t_stop 0 5n
meas tran m_hv_v find v(hv) at=$&t_idle
if m_hv_v < 1990
  echo "error: the HBM capacitor stood at $&m_hv_v V before the strike, not 2 kV"
  quit 1
end
meas tran m_coin_peak_v max v(vdd) from=$&t_strike to=$&t_stop
meas tran m_coin_low_v min v(vdd) from=$&t_strike to=$&t_stop
meas tran m_coin_rc_min min v(xdut.xdetect.rc)
meas tran m_coin_rc_max max v(xdut.xdetect.rc)
let coin_rc_below = v(vdd) - v(xdut.xdetect.rc)
meas tran m_coin_rc_below min coin_rc_below
meas tran m_coin_idle_a find i(vclamp) at=$&t_idle
meas tran m_coin_after_a find i(vclamp) at=$&t_end
let coin_off = abs(v(vdd) - supply_v)
meas tran m_coin_last_out when coin_off=$&band cross=last
meas tran m_coin_end_off find coin_off at=$&t_end
let coin_back_us = 1e6 * (m_coin_last_out - t_strike)
if m_coin_end_off > band
  let coin_back_us = 1e6 * (t_end - t_strike)
end
let coin_idle_na = 1e9 * m_coin_idle_a
let coin_after_na = 1e9 * m_coin_after_a
let coin_gate_share = v(xdut.gate) / supply_v
wrdata powered_coin_gate.txt coin_gate_share
echo "coin_peak_v = $&m_coin_peak_v"
echo "coin_low_v = $&m_coin_low_v"
echo "coin_back_us = $&coin_back_us"
echo "coin_idle_na = $&coin_idle_na"
echo "coin_after_na = $&coin_after_na"
let coin_excess_na = coin_after_na - 2 * coin_idle_na
echo "coin_excess_na = $&coin_excess_na"
echo "coin_rc_min_v = $&m_coin_rc_min"
echo "coin_rc_max_v = $&m_coin_rc_max"
echo "coin_rc_below_rail_v = $&m_coin_rc_below"
.endc
.end
