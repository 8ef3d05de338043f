* shunt: GIDL-reduction stack with its bias ladder and hold capacitors
.subckt shunt vdd vss gate bias
xcore vdd vss gate bias shunt_core
xcaps vdd vss bias bias_caps
.ends shunt
