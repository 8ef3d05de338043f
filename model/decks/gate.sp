charge the driver puts on the bottom gate, rail at its turn-on level
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/shunt.spice

vrail vdd 0 @RAIL@
vgate gate_source 0 pwl(0 0 0.2n 0 0.4n @RAIL@)
vsense gate_source gate 0
xshunt vdd 0 gate bias shunt

* bias at its strike share, as the MIM pair leaves it
.ic v(bias)=@BIAS@
.control
set wr_singlescale
set wr_vecnames
tran 5p 1n 0 5p
wrdata gate.txt v(gate) i(vsense)
.endc
.end
