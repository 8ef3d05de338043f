kit_idle: idle rail current of the kit's own RC clamp beside the clamp's
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice

* clamp as in the leak bench, logic supply up
vsupply supply 0 dc {vdd} pwl(0 0 20u {vdd})
rsupply supply vdd 10
vlogic logic 0 dc {vlogic} pwl(0 0 20u {vlogic})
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

* kit clamp on its own rail
* It is simulated as the kit ships it. Its netlist gives no junction areas, so its devices
* have none and its figure holds no junction leakage. Nothing inside connects ogc_hvc.
vkit kit_supply 0 dc {vdd} pwl(0 0 20u {vdd})
rkit kit_supply kit 10
xkit kit 0 0 sky130_fd_io__top_hvclamp

.option gmin=1e-15 method=gear abstol=1e-15
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
save i(vsupply) i(vkit) v(xkit.g_nclamp)

* transient power-up; our bias node settles over tens of ms
tran 1u 200m 0 2m
meas tran m_ours find i(vsupply) at=200m
meas tran m_ours_early find i(vsupply) at=100m
meas tran m_kit find i(vkit) at=200m
meas tran m_kit_early find i(vkit) at=100m
let ours_tran_na = -1e9 * m_ours
let kit_tran_na = -1e9 * m_kit
let ours_settle_pct = 100 * abs(m_ours - m_ours_early) / abs(m_ours)
let kit_settle_pct = 100 * abs(m_kit - m_kit_early) / abs(m_kit)
echo "ours_tran_na = $&ours_tran_na"
echo "kit_tran_na = $&kit_tran_na"
echo "ours_settle_pct = $&ours_settle_pct"
echo "kit_settle_pct = $&kit_settle_pct"

* No .op cross-check: at -20 C the op of the extracted clamp converged only with tolerances far
* looser than abstol here, and then its idle current scattered by two times with the solver's
* settings (tt, 3.6 V: 0.046 to 0.103 nA), so it could not check a 200 ms settled transient.
* The kit's main device at the end of the run
meas tran m_kit_gate find v(xkit.g_nclamp) at=200m
let kit_vth_v = @m.xkit.xclamp_xtor.msky130_fd_pr__nfet_g5v0d10v5[vth]
let kit_main_na = 1e9 * @m.xkit.xclamp_xtor.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "kit_gate_v = $&m_kit_gate"
echo "kit_vth_v = $&kit_vth_v"
echo "kit_main_na = $&kit_main_na"
.endc
.end
