powered_hold: the hold through a 2 kV strike on a live rail, short run for mismatch
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.param tstrike = 2u
.param rfeed = 10
.param lfeed = 1p

.include $ROOT/benches/powered_network.spice

.csparam supply_v = {vdd}
.csparam t_strike = {tstrike}

.option gmin=1e-15 method=gear
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
save v(vdd) v(hv) v(xdut.gate) v(xdut.xdetect.rc)

* the hold ends within about 3 us of the strike, and the rail is back within 5 us
let t_stop = t_strike + 8u
* A 2 ns maximum step, because at 5 ns one mismatch sample of the schematic stopped
* with a time step too small at the release.
tran 1n $&t_stop 0 2n
* the strike must land from a charged HBM capacitor, or the run stops with an error
let t_idle = t_strike - 0.1u
meas tran m_hv_v find v(hv) at=$&t_idle
if m_hv_v < 1990
  echo "error: the HBM capacitor stood at $&m_hv_v V before the strike, not 2 kV"
  quit 1
end
meas tran m_peak_v max v(vdd) from=$&t_strike to=$&t_stop
meas tran m_low_v min v(vdd) from=$&t_strike to=$&t_stop
let gate_share = v(xdut.gate) / supply_v
let t_release = t_strike + 50n
meas tran m_release_s when gate_share=0.45 fall=1 from=$&t_release
let hold_us = 1e6 * (m_release_s - t_strike)
wrdata powered_hold_gate.txt gate_share
echo "peak_v = $&m_peak_v"
echo "low_v = $&m_low_v"
echo "hold_us = $&hold_us"
meas tran m_rc_min min v(xdut.xdetect.rc)
meas tran m_rc_max max v(xdut.xdetect.rc)
echo "rc_min_v = $&m_rc_min"
echo "rc_max_v = $&m_rc_max"
.endc
.end
