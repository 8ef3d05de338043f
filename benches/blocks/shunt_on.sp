Shunt on-state: rail voltage at the HBM peak current
.include $ROOT/cells/ladder_wells.spice

* slow rail ramp, so the sweep is quasi-static (displacement current stays under 1 mA)
vrail supply 0 pwl(0 0 4u 8)
rrail supply vdd 0.5

* bottom gate at the rail, top gate at 45% of it
rgate vdd gate 10
rupper vdd bias 550
rlower bias 0 450

vsense vdd core 0
xcore core 0 gate bias ladder1 ladder2 ladder4 ladder5 shunt_core
xwells core 0 gate bias ladder1 ladder2 ladder4 ladder5 ladder_wells

.control
save vdd gate bias xcore.mid vsense#branch
tran 2n 4u
meas tran v_peak_v find v(vdd) when i(vsense)=1.33 cross=1
meas tran mid_peak_v find v(xcore.mid) when i(vsense)=1.33 cross=1
meas tran bias_peak_v find v(bias) when i(vsense)=1.33 cross=1
meas tran i_6v_a find i(vsense) when v(vdd)=6 cross=1
.endc
.end
