selftest_gates: the routed sequencer netlist on kit cells fires the clamp and reads the status sense, 3.3 V rail
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/flow/clamp_selftest.spice

* tester supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vlogic logic 0 {vlogic}
rlogic logic vccd 1

* tester pins, edges placed mid-cycle of the 1 MHz clock
vclk clk_source 0 pulse(0 {vlogic} 0 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 3.25u 0 3.26u {vlogic})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 5.25u 0 5.26u {vlogic} 7.25u {vlogic} 7.26u 0)
rstart start_source start 1k

* sequencer: input gates, routed netlist and output stage on vccd
xclkbuf clk 0 0 vccd vccd clk_in sky130_fd_sc_hd__clkbuf_1
xrstbuf rst_n 0 0 vccd vccd rst_in sky130_fd_sc_hd__buf_1
xstartbuf start 0 0 vccd vccd start_in sky130_fd_sc_hd__buf_1
xstatusbuf status 0 0 vccd vccd status_in sky130_fd_sc_hd__buf_1
xseq busy clk_in done pass rst_in start_in status_in test_cell vccd 0 clamp_selftest
xtestbuf test_cell 0 0 vccd vccd test sky130_fd_sc_hd__buf_2
cbusy busy 0 10f
cdone done 0 10f
cpass pass 0 10f

xdut vdd 0 vccd test rst_n clk start status esd_clamp

* The kit's flip-flop netlists carry no junction or wiring capacitance, and at
* ss, 1.62 V the default tolerance steps over their internal edges: a master
* loses its state or a synchroniser passes two stages in one cycle. We tighten
* reltol and integrate with gear, which gives the RTL's sequence cycle for
* cycle, as does trapezoidal integration at a 1 ns step (three times slower).
.option reltol=1e-4 method=gear

.control
save v(vdd) v(logic) i(vsupply) v(test) v(status) v(done) v(pass)
tran 10n 45u 0 20n

let logic_v = v(logic)[0]
let half = logic_v / 2
meas tran m_test_up when v(test)=half rise=1
meas tran m_test_down when v(test)=half fall=1
* status may never move when the clamp is broken: keep a marker for that case
let m_status_up = -1
let m_status_down = -1
meas tran m_status_up when v(status)=half rise=1
meas tran m_status_down when v(status)=half fall=1
let hold_from = m_test_up + 1u
meas tran m_shunt_avg avg i(vsupply) from=hold_from to=m_test_down
let shunt_ma = -1e3 * m_shunt_avg
meas tran m_peak_neg min i(vsupply)
let peak_ma = -1e3 * m_peak_neg

meas tran m_done_v find v(done) at=44u
meas tran m_pass_v find v(pass) at=44u
let pass = 0
if m_done_v > half
  if m_pass_v > half
    let pass = 1
  end
end

let status_share = v(status) / logic_v
wrdata selftest_gates_status.txt status_share

echo "shunt_ma = $&shunt_ma"
echo "pass = $&pass"
echo "peak_ma = $&peak_ma"
if m_status_up > 0
  let status_rise_us = 1e6 * (m_status_up - m_test_up)
  echo "status_rise_us = $&status_rise_us"
end
if m_status_down > 0
  let status_fall_us = 1e6 * (m_status_down - m_test_down)
  echo "status_fall_us = $&status_fall_us"
end
.endc
.end
