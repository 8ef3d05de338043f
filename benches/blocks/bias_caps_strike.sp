Bias hold during a fast edge on an unpowered rail
.include $ROOT/cells/ladder_wells.spice

* rail edge through the bench source resistance
vrail supply 0 pwl(0 0 1.2n 6)
rrail supply vdd 1

* bottom gate follows the rail through the driver's output resistance
rgate vdd gate 3

vsense vdd core 0
xcore core 0 gate bias ladder1 ladder2 ladder4 ladder5 shunt_core
xwells core 0 gate bias ladder1 ladder2 ladder4 ladder5 ladder_wells
xcaps vdd 0 bias bias_caps

.control
save vdd gate bias xcore.mid vsense#branch
tran 2p 20n 0 10p uic
let ratio = v(bias)/(v(vdd)+1e-6)
* the top device conducts once the stack carries well past its displacement current
meas tran t_on_s when i(vsense)=0.1 cross=1
meas tran ratio_min min ratio from=t_on_s to=20n
meas tran ratio_end find ratio at=20n
meas tran i_end_a find i(vsense) at=20n
meas tran v_end_v find v(vdd) at=20n
meas tran i_1ns_a find i(vsense) at=1n
let bias_min_pct = 100*ratio_min
let t_on_ns = 1e9*t_on_s
echo "bias_min_pct = $&bias_min_pct"
echo "t_on_ns = $&t_on_ns"
.endc
.end
