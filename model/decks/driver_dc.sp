driver pull-up into the bottom gate against rail and gate, last stage fully on
.include @HEADER@
.include @NETLIST@

vrail vdd 0 0
vdetect det_n 0 0
vgate gate 0 0
xdriver vdd 0 det_n gate fire on_n driver

.control
set wr_singlescale
set wr_vecnames
dc vrail 0 @TOP@ @RAIL_STEP@ vgate 0 @TOP@ @GATE_STEP@
wrdata driver_dc.txt v(vdd) v(gate) i(vgate)
.endc
.end
