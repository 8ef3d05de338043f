Bias ladder operating point with the bottom gate held low
.include $ROOT/cells/ladder_wells.spice

vrail supply 0 {vdd}
rrail supply vdd 10

* last driver stage holding the bottom gate low
xhold gate vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=205.8 ps=205.8

xcore vdd 0 gate bias ladder1 ladder2 ladder4 ladder5 shunt_core
xwells vdd 0 gate bias ladder1 ladder2 ladder4 ladder5 ladder_wells
xcaps vdd 0 bias bias_caps

* rung replicas
* Extraction renumbers the rungs, so we read their current from copies of the top and bottom
* rungs held at the drops that the ladder gives them, each with its body on its source.
etop top_rung 0 vdd ladder1 1
vtop_rung top_rung_source 0 0
xtop_rung top_rung top_rung top_rung_source top_rung_source sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.126 pd=1.42 ps=1.44
ebottom bottom_rung 0 ladder5 0 1
vbottom_rung bottom_rung_source 0 0
xbottom_rung bottom_rung bottom_rung bottom_rung_source bottom_rung_source sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.126 pd=1.42 ps=1.44

* keep the simulator's own conductance a thousand times below the ladder current
.option gmin=1e-15
.control
save vdd bias ladder1 ladder5 xcore.mid vtop_rung#branch vbottom_rung#branch
op
let bias_pct = 100*v(bias)/v(vdd)
let ladder = i(vbottom_rung)
let ladder_top = i(vtop_rung)
let ladder_pa = ladder*1e12
* a false operating point shows up as unequal rung currents
let rung_error_pct = 100*(ladder_top-ladder)/ladder
let mid_v = v(xcore.mid)
echo "bias_pct = $&bias_pct"
echo "ladder_pa = $&ladder_pa"
echo "rung_error_pct = $&rung_error_pct"
echo "mid_v = $&mid_v"
.endc
.end
