Status sense with the rail absent and the logic supply up

* logic supply, stiff, with a sense source for its current
vlogic logic 0 {vlogic}
rlogic logic vccd 10
vldead vccd vccd_dead 0
vlidle vccd vccd_idle 0

* dead rail: vdd, gate and bias held at 0 V
vdead dead_src 0 0
rdead dead_src vdd_dead 10
rgate_dead gate_dead 0 100
rbias_dead bias_dead 0 100k

* live rail, clamp idle: gate low, bias at half the rail
vrail rail 0 {vdd}
rrail rail vdd 10
rgate gate 0 100
vbias bias_src 0 {vdd/2}
rbias bias_src bias 100k
cbias_top vdd bias 18p
cbias_bottom bias 0 18p

* power-up order: vccd up in 5 us, the rail 0 to vdd in 20 us from 20 us.
* The bias divider stands in for the ladder, which tracks the rail.
vlate late_src 0 pwl(0 0 20u 0 40u {vdd})
rlate late_src vdd_late 10
vlate_logic late_logic 0 pwl(0 0 5u {vlogic})
rlate_logic late_logic vccd_late 10
rgate_late gate_late 0 100
rbias_up vdd_late bias_late 10meg
rbias_down bias_late 0 10meg

xdead vdd_dead 0 vccd_dead gate_dead bias_dead status_dead status_sense
xidle vdd 0 vccd_idle gate bias status_idle status_sense
xlate vdd_late 0 vccd_late gate_late bias_late status_late status_sense

* one sky130_fd_sc_hd input on each output
cload_dead status_dead 0 10f
cload_idle status_idle 0 10f
cload_late status_late 0 10f

.option gmin=1e-15

.control
save v(status_dead) v(status_idle) v(status_late) v(vdd_late) i(vldead) i(vlidle)

op
let dead_op_v = v(status_dead)
let idle_v = v(status_idle)
let dead_logic_na = i(vldead)*1e9
let idle_logic_na = i(vlidle)*1e9
echo "dead_status_op_v = $&dead_op_v"
echo "idle_status_v = $&idle_v"
echo "dead_logic_na = $&dead_logic_na"
echo "idle_logic_na = $&idle_logic_na"

* power-up: vccd first, then the rail
tran 10n 50u
meas tran m_dead_max max v(status_late) from=0 to=20u
meas tran m_rising_max max v(status_late) from=20u to=50u
meas tran m_end find v(status_late) at=50u

* worst level at rest with the rail absent or coming up
let dead_status_v = op1.dead_op_v
if m_dead_max > dead_status_v
  let dead_status_v = m_dead_max
end
if m_rising_max > dead_status_v
  let dead_status_v = m_rising_max
end

echo "dead_status_v = $&dead_status_v"
echo "logic_first_status_max_v = $&m_dead_max"
echo "rail_ramp_status_max_v = $&m_rising_max"
echo "power_up_status_end_v = $&m_end"
.endc
.end
