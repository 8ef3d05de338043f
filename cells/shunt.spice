* shunt: GIDL-reduction stack with its bias ladder and hold capacitors
.subckt shunt vdd vss gate bias
* shunt current for the turn-on figure, since extraction drops device probes
vcore core_vss vss 0
xcore vdd core_vss gate bias shunt_core
xcaps vdd vss bias bias_caps
.ends shunt
