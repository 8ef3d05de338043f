idle_split: idle rail current of each block at the operating point
.include $ROOT/cells/shunt.spice

* each block on its own 0 V sense source from the rail, wired as in esd_clamp
vsupply vdd 0 {vdd}
vsense_detect vdd vdd_det 0
vsense_driver vdd vdd_drv 0
vsense_shunt vdd vdd_sh 0
vsense_shift vdd vdd_ls 0
vsense_status vdd vdd_ss 0

* sequencer in reset, tester pins open
vlogic vccd 0 {vlogic}
rtest test 0 1k
cstatus status 0 10f
rrst rst_n 0 10k
rclk clk 0 10k
rstart start 0 10k

xdetect vdd_det 0 inj_n fire on_n det_n rc_detect
xdriver vdd_drv 0 det_n gate fire on_n driver
xshunt vdd_sh 0 gate bias shunt
xshift vdd_ls 0 vccd test rst_n clk start inj_n level_shift
xsense vdd_ss 0 vccd gate bias status status_sense

.option gmin=1e-15
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
op
let detect_na = 1e9*i(vsense_detect)
let driver_na = 1e9*i(vsense_driver)
let shunt_na = 1e9*i(vsense_shunt)
let shift_na = 1e9*i(vsense_shift)
let sense_na = 1e9*i(vsense_status)
let total_na = -1e9*i(vsupply)
echo "detect_na = $&detect_na"
echo "driver_na = $&driver_na"
echo "shunt_na = $&shunt_na"
echo "shift_na = $&shift_na"
echo "sense_na = $&sense_na"
echo "total_na = $&total_na"
.endc
.end
