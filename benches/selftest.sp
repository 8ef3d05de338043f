selftest: the sequencer fires the clamp and reads the status sense, 3.3 V rail
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

* sequencer: input gates, RTL and output stage on vccd
xclkbuf clk 0 0 vccd vccd clk_in sky130_fd_sc_hd__clkbuf_1
xrstbuf rst_n 0 0 vccd vccd rst_in sky130_fd_sc_hd__buf_1
xstartbuf start 0 0 vccd vccd start_in sky130_fd_sc_hd__buf_1
xstatusbuf status 0 0 vccd vccd status_in sky130_fd_sc_hd__buf_1
.model to_digital adc_bridge(in_low={0.45 * vlogic} in_high={0.55 * vlogic})
.model to_analog dac_bridge(out_low=0 out_high={vlogic} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/clamp_selftest.vvp"]
aread [clk_in rst_in start_in status_in] [dclk drst dstart dstatus] to_digital
aseq [dclk drst dstart dstatus] [dtest dbusy ddone dpass] sequencer
awrite [dtest dbusy ddone dpass] [test_cell busy done pass] to_analog
xtestbuf test_cell 0 0 vccd vccd test sky130_fd_sc_hd__buf_2
cbusy busy 0 10f
cdone done 0 10f
cpass pass 0 10f

xdut vdd 0 vccd test rst_n clk start status esd_clamp

.control
save v(vdd) v(logic) i(vsupply) v(test) v(status) v(done) v(pass)
tran 10n 45u 0 20n

* waveforms for the datasheet, written before the figures below reuse the name pass
let rail_ma = -1e3 * i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata selftest_wave.txt rail_ma v(vdd) v(test) v(status) v(done) v(pass)
unset wr_singlescale
unset wr_vecnames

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
wrdata selftest_status.txt status_share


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
