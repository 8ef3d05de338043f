stack current against rail and bottom gate, bias at its strike share
.include @HEADER@
.include @NETLIST@

vrail vdd 0 0
vgate gate 0 0
ebias bias 0 vdd 0 @SHARE@

vsense vdd core 0
xcore core 0 gate bias ladder1 ladder2 ladder4 ladder5 shunt_core
xwells core 0 gate bias ladder1 ladder2 ladder4 ladder5 ladder_wells

.option klu
.control
set wr_singlescale
set wr_vecnames
dc vrail 0 @TOP@ @RAIL_STEP@ vgate 0 @TOP@ @GATE_STEP@
wrdata stack.txt v(vdd) v(gate) i(vsense)
.endc
.end
