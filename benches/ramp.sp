ramp: 0 to 3.6 V power-up in 20 us, logic supply absent and then already up
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.param logic_on = 0

vsupply supply 0 pwl(0 0 1u 0 21u 3.6)
rsupply supply vdd 10

* the sequencer sits in reset, so test rests low through its output stage
vlogic logic 0 {logic_on * vlogic}
rlogic logic vccd 10
rtest test 0 1k
cstatus status 0 10f

* tester absent: rst_n, clk and start float
xdut vdd 0 vccd test rst_n clk start status esd_clamp

.control
save v(vdd) i(vsupply) v(xdut.xdetect.rc)
tran 10n 40u 0 50n
meas tran m_peak_off_neg min i(vsupply)
meas tran m_rc_off max v(xdut.xdetect.rc)
let peak_off_ma = -1e3 * m_peak_off_neg
echo "peak_logic_off_ma = $&peak_off_ma"
echo "rc_logic_off_v = $&m_rc_off"

alterparam logic_on = 1
reset
tran 10n 40u 0 50n
meas tran m_peak_on_neg min i(vsupply)
meas tran m_rc_on max v(xdut.xdetect.rc)
let peak_on_ma = -1e3 * m_peak_on_neg
echo "peak_logic_on_ma = $&peak_on_ma"
echo "rc_logic_on_v = $&m_rc_on"
.endc
.end
