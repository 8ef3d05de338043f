* shunt: GIDL-reduction stack with its bias ladder and hold capacitors
.subckt shunt vdd vss gate bias
* shunt current for the turn-on figure, since extraction drops device probes
vcore core_vss vss 0
xcore vdd core_vss gate bias ladder1 ladder2 ladder4 ladder5 shunt_core
xwells vdd core_vss gate bias ladder1 ladder2 ladder4 ladder5 ladder_wells
xcaps vdd vss bias bias_caps
.ends shunt
