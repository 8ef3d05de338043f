baseline: idle current of a plain RC clamp against the clamp, and its own strike
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.include $ROOT/benches/baseline_clamp.spice

* baseline at rest
vbase base_supply 0 {vdd}
rbase base_supply base 10
xbase base 0 baseline_clamp

* clamp at rest, logic supply up and the sequencer in reset, as in the gidl bench
vclamp clamp_supply 0 {vdd}
rclamp clamp_supply clamp 10
vlogic vccd 0 {vlogic}
rtest test 0 1k
cstatus status 0 10f
xdut clamp 0 vccd test rst_n clk start status esd_clamp

* baseline under a 2 kV strike, HBM network as in the strike bench
chbm hv 0 100p ic=2000
rhbm hv hbm_l 1.5k
lhbm hbm_l pad 6.8u ic=0
vsense pad struck 0
xstruck struck 0 baseline_clamp

.option gmin=1e-15
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
save i(vbase) i(vclamp) i(v.xbase.vshunt) v(xbase.gate) v(xdut.gate)
+ v(struck) i(vsense) v(xstruck.xdetect.rc) i(v.xstruck.vshunt)

* idle currents
op
let baseline_na = -1e9 * i(vbase)
let clamp_na = -1e9 * i(vclamp)
let ratio = baseline_na / clamp_na
let baseline_shunt_na = 1e9 * i(v.xbase.vshunt)
let baseline_gate_v = v(xbase.gate)
let clamp_gate_v = v(xdut.gate)
echo "baseline_na = $&baseline_na"
echo "clamp_na = $&clamp_na"
echo "ratio = $&ratio"
echo "baseline_shunt_na = $&baseline_shunt_na"
echo "baseline_gate_v = $&baseline_gate_v"
echo "clamp_gate_v = $&clamp_gate_v"

* strike on the unpowered baseline
* The rested copies are switched off so that they stay quiet. The run stops at 1 us, well after
* the peak near 17 ns, since only the peak is read and the idle tail is slow to converge.
alter vbase dc=0
alter vclamp dc=0
alter vlogic dc=0
tran 20p 1u 0 1n uic
meas tran m_peak_v max v(struck)
meas tran m_peak_a max i(vsense)
meas tran m_rc_min min v(xstruck.xdetect.rc)
meas tran m_rc_max max v(xstruck.xdetect.rc)
let ishunt = i(v.xstruck.vshunt)
meas tran m_on_s when ishunt=0.3 rise=1
let on_ns = m_on_s * 1e9
echo "strike_peak_v = $&m_peak_v"
echo "strike_peak_a = $&m_peak_a"
echo "strike_on_ns = $&on_ns"
echo "strike_rc_min_v = $&m_rc_min"
echo "strike_rc_max_v = $&m_rc_max"
.endc
.end
