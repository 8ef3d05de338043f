strike: 2 kV human-body-model discharge into the unpowered rail
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice

* HBM network: 100 pF at 2 kV, 1.5 kOhm and 6.8 uH for a 10 ns edge
chbm hv 0 100p ic=2000
rhbm hv hbm_l 1.5k
lhbm hbm_l pad 6.8u ic=0
vsense pad vdd 0

* unpowered chip: every other pin rests on its quiet source
rvccd vccd 0 100
rtest test 0 10k
rrst rst_n 0 10k
rclk clk 0 10k
rstart start 0 10k
cstatus status 0 10f

xdut vdd 0 vccd test rst_n clk start status esd_clamp

.control
save v(vdd) i(vsense) v(xdut.det_n) v(xdut.gate) v(xdut.bias) v(xdut.xdetect.rc) i(v.xdut.xshunt.vcore)
tran 20p 5u 0 1n uic

meas tran m_peak_v max v(vdd)
meas tran m_peak_a max i(vsense)

* first turn-on: the core's ground pin carries 0.3 A
let ishunt = i(v.xdut.xshunt.vcore)
meas tran m_on_ns when ishunt=0.3 rise=1
meas tran m_on_rail_v find v(vdd) when ishunt=0.3 rise=1
let m_on_ns = m_on_ns * 1e9

* release: strike current when det_n returns to the rail
* The share is taken of at least 1 V, because below that det_n follows the rising rail for a
* few hundred ps before the detector can pull it down, which is no release.
let rail_floor = (v(vdd) + 1 + abs(v(vdd) - 1)) / 2
let det_rel = v(xdut.det_n) / rail_floor
meas tran m_release_s when det_rel=0.5 rise=1 from=50n
meas tran m_release_ma find i(vsense) at=m_release_s
let m_release_ma = m_release_ma * 1e3
let release_ns = m_release_s * 1e9

wrdata strike_det.txt det_rel

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata strike_wave.txt v(vdd) i(vsense) v(xdut.gate) v(xdut.bias)
unset wr_singlescale
unset wr_vecnames

meas tran m_rc_min min v(xdut.xdetect.rc)
meas tran m_rc_max max v(xdut.xdetect.rc)
let rc_below = v(vdd) - v(xdut.xdetect.rc)
meas tran m_rc_below min rc_below

let bias_ratio = v(xdut.bias) / (v(vdd) + 1e-3)
meas tran m_bias_min_pct min bias_ratio from=2n to=100n
let m_bias_min_pct = 100 * m_bias_min_pct

echo "peak_v = $&m_peak_v"
echo "peak_a = $&m_peak_a"
echo "on_ns = $&m_on_ns"
echo "on_rail_v = $&m_on_rail_v"
echo "release_ns = $&release_ns"
echo "release_ma = $&m_release_ma"
echo "bias_min_pct = $&m_bias_min_pct"
echo "rc_min_v = $&m_rc_min"
echo "rc_max_v = $&m_rc_max"
echo "rc_below_rail_v = $&m_rc_below"
.endc
.end
