recovery: ladder tap after a 2 kV strike on a powered 3.3 V rail
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice

* HBM capacitor held at 2 kV by a charging source through a switch that opens at 9.5 us, so that
* the operating point itself sets it (an .ic was lost when the op at -20 C fell back to ngspice's
* transient op). The strike switch closes onto the rail at 10 us; only its 2 nA reaches the rail
* before the strike.
vcharge charge 0 2000
scharge charge hv charging 0 hbm_switch
vcharging charging 0 pwl(0 1 9.5u 1 9.501u 0)
chbm hv 0 100p
shbm hv hbm_r fire 0 hbm_switch
.model hbm_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vfire fire 0 pwl(0 0 10u 0 10.001u 1)
rhbm hbm_r hbm_l 1.5k
lhbm hbm_l vdd 6.8u

* settled rail from the supply
vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic vccd 0 {vlogic}
rtest test 0 1k
cstatus status 0 10f
xdut vdd 0 vccd test rst_n clk start status esd_clamp

.option gmin=1e-15
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
save v(vdd) v(xdut.bias) v(hv) v(xdut.xdetect.rc)
* steps of at most 100 ns once the strike has passed
tran 1n 1.2m 0 100n
* the strike must land from a charged HBM capacitor, or the run stops with an error
meas tran m_hv_v find v(hv) at=9.9u
if m_hv_v < 1990
  echo "error: the HBM capacitor stood at $&m_hv_v V before the strike, not 2 kV"
  quit 1
end
meas tran m_peak_v max v(vdd) from=10u to=20u
meas tran m_bias_start find v(xdut.bias) at=9u
meas tran m_bias_end find v(xdut.bias) at=1.01m
meas tran m_rail_end find v(vdd) at=1.01m
let bias_pct = 100 * m_bias_end / m_rail_end
let bias_before_pct = 100 * m_bias_start / m_rail_end
echo "bias_pct = $&bias_pct"
echo "bias_before_pct = $&bias_before_pct"
echo "peak_v = $&m_peak_v"
meas tran m_rc_min min v(xdut.xdetect.rc)
meas tran m_rc_max max v(xdut.xdetect.rc)
echo "rc_min_v = $&m_rc_min"
echo "rc_max_v = $&m_rc_max"
.endc
.end
