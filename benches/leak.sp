leak: idle rail current after power-up, logic supply up and absent
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.param logic_on = 1

vsupply supply 0 pwl(0 0 20u {vdd})
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 20u {logic_on * vlogic})
rlogic logic vccd 10

* sequencer in reset holds test low; tester pins open
rtest test 0 1k
cstatus status 0 10f

* first gates of the sequencer on the open tester pins
xclkbuf clk 0 0 vccd vccd clk_in sky130_fd_sc_hd__clkbuf_1
xrstbuf rst_n 0 0 vccd vccd rst_in sky130_fd_sc_hd__buf_1
xstartbuf start 0 0 vccd vccd start_in sky130_fd_sc_hd__buf_1

xdut vdd 0 vccd test rst_n clk start status esd_clamp

.option gmin=1e-15
.control
save v(vdd) i(vsupply) i(vlogic) v(xdut.bias) v(clk) v(rst_n) v(start)

* transient power-up, then long idle steps
tran 1u 20m 0 200u
meas tran tran_on_na find i(vsupply) at=20m
meas tran early_on_na find i(vsupply) at=10m
meas tran vccd_on_na find i(vlogic) at=20m
meas tran bias_on_pct find v(xdut.bias) at=20m
let tran_on_na = -1e9 * tran_on_na
let early_on_na = -1e9 * early_on_na
let vccd_on_na = -1e9 * vccd_on_na
let bias_on_pct = 100 * bias_on_pct / v(vdd)[length(v(vdd)) - 1]
meas tran pin_max_v max v(clk) from=10m to=20m
op
let op_on_na = -1e9 * i(vsupply)

alterparam logic_on = 0
reset
tran 1u 20m 0 200u
meas tran tran_off_na find i(vsupply) at=20m
meas tran early_off_na find i(vsupply) at=10m
let tran_off_na = -1e9 * tran_off_na
let early_off_na = -1e9 * early_off_na
op
let op_off_na = -1e9 * i(vsupply)

* settled when the last 10 ms moved the current by under 10%
let settle_on_pct = 100 * abs(tran_on_na - early_on_na) / tran_on_na
let settle_off_pct = 100 * abs(tran_off_na - early_off_na) / tran_off_na

echo "leak_logic_on_tran_na = $&tran_on_na"
echo "leak_logic_on_op_na = $&op_on_na"
echo "leak_logic_off_tran_na = $&tran_off_na"
echo "leak_logic_off_op_na = $&op_off_na"
echo "settle_logic_on_pct = $&settle_on_pct"
echo "settle_logic_off_pct = $&settle_off_pct"
echo "vccd_na = $&vccd_on_na"
echo "bias_pct = $&bias_on_pct"
echo "open_pin_max_v = $&pin_max_v"
.endc
.end
