leak: idle rail current after power-up, logic supply up and absent
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.param logic_on = 1

* the dc values serve the operating point, the ramps the transient
vsupply supply 0 dc {vdd} pwl(0 0 20u {vdd})
rsupply supply vdd 10
vlogic logic 0 dc {logic_on * vlogic} pwl(0 0 20u {logic_on * vlogic})
rlogic logic vccd 10

* sequencer in reset holds test low; tester pins open
rtest test 0 1k
cstatus status 0 10f

* pad leakage into the open tester pins; gmin alone would hold a floating pin at 0 V
ileak_clk 0 clk 10n
ileak_rst 0 rst_n 10n
ileak_start 0 start 10n

* kit input gates stand in for the first cells of the sequencer on the open pins
xclkbuf clk 0 0 vccd vccd clk_in sky130_fd_sc_hd__clkbuf_1
xrstbuf rst_n 0 0 vccd vccd rst_in sky130_fd_sc_hd__buf_1
xstartbuf start 0 0 vccd vccd start_in sky130_fd_sc_hd__buf_1

xdut vdd 0 vccd test rst_n clk start status esd_clamp

.option gmin=1e-15 method=gear abstol=1e-15
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
save v(vdd) i(vsupply) i(vlogic) v(xdut.bias) v(clk) v(rst_n) v(start)

* logic supply up: transient power-up with long idle steps. The bias node settles over tens of
* ms, so the run is 200 ms long, and settle_*_pct gives the change over its last 100 ms.
* No .op cross-check: at -20 C the op of the extracted clamp converged only with tolerances far
* looser than abstol here, and then its idle current scattered by two times with the solver's
* settings (tt, 3.6 V: 0.046 to 0.103 nA), so it could not check a 200 ms settled transient.
tran 1u 200m 0 2m
meas tran m_tran_on find i(vsupply) at=200m
meas tran m_early_on find i(vsupply) at=100m
meas tran m_vccd_on find i(vlogic) at=200m
meas tran m_bias_on find v(xdut.bias) at=200m
meas tran m_rail_on find v(vdd) at=200m
meas tran m_clk_max max v(clk) from=100m to=200m
meas tran m_rst_max max v(rst_n) from=100m to=200m
meas tran m_start_max max v(start) from=100m to=200m
let tran_on_na = -1e9 * m_tran_on
let settle_on_pct = 100 * abs(m_tran_on - m_early_on) / abs(m_tran_on)
let vccd_na = -1e9 * m_vccd_on
let bias_pct = 100 * m_bias_on / m_rail_on
echo "leak_logic_on_tran_na = $&tran_on_na"
echo "settle_logic_on_pct = $&settle_on_pct"
echo "vccd_na = $&vccd_na"
echo "bias_pct = $&bias_pct"
echo "open_clk_v = $&m_clk_max"
echo "open_rst_v = $&m_rst_max"
echo "open_start_v = $&m_start_max"

* logic supply absent
alterparam logic_on = 0
reset
tran 1u 200m 0 2m
meas tran m_tran_off find i(vsupply) at=200m
meas tran m_early_off find i(vsupply) at=100m
let tran_off_na = -1e9 * m_tran_off
let settle_off_pct = 100 * abs(m_tran_off - m_early_off) / abs(m_tran_off)
echo "leak_logic_off_tran_na = $&tran_off_na"
echo "settle_logic_off_pct = $&settle_off_pct"
.endc
.end
