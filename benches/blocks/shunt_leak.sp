Shunt rest current with the bottom gate held low
.include $ROOT/cells/stack_sizes.spice
.include $ROOT/cells/ladder_wells.spice

* rail through the pad and bus resistance
vrail supply 0 dc {vdd} pwl(0 0 20u {vdd})
rrail supply feed 10
vsense feed vdd 0

* last driver stage holding the bottom gate low
xhold gate vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=205.8 ps=205.8

* the core's own rail pin: top device drain and top rung
vcore vdd core_vdd 0
xcore core_vdd 0 gate bias ladder1 ladder2 ladder4 ladder5 shunt_core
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

* single device as wide as the bottom one, gate grounded, on its own rail
vsingle supply_single 0 {vdd}
rsingle supply_single feed_single 10
vsense_single feed_single single 0
xsingle single 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}

.option gmin=1e-15
.control
save vdd bias gate ladder1 ladder5 xcore.mid vsense#branch vsense_single#branch vcore#branch vtop_rung#branch vbottom_rung#branch

* operating point
* The top device's current is the core's rail pin less the top rung.
op
let leak_na = i(vsense)*1e9
let ladder_na = i(vbottom_rung)*1e9
let ladder_top_na = i(vtop_rung)*1e9
let stack_na = i(vcore)*1e9 - ladder_top_na
let single_na = i(vsense_single)*1e9
let ratio = single_na/stack_na
let mid_v = v(xcore.mid)
let bias_v = v(bias)
let gate_v = v(gate)
echo "leak_na = $&leak_na"
echo "stack_na = $&stack_na"
echo "ladder_na = $&ladder_na"
echo "ladder_top_na = $&ladder_top_na"
echo "single_na = $&single_na"
echo "ratio = $&ratio"
echo "mid_v = $&mid_v"
echo "bias_v = $&bias_v"
echo "gate_v = $&gate_v"

* power-up check
* The bias node settles over tens of milliseconds, so we judge settling by the rail current.
tran 1u 2m 0 10u
meas tran rail_early_a avg i(vsense) from=1.0m to=1.1m
meas tran rail_late_a avg i(vsense) from=1.9m to=2.0m
meas tran mid_tran_v find v(xcore.mid) at=2m
meas tran bias_late_v find v(bias) at=2m
meas tran vdd_late_v find v(vdd) at=2m
let leak_tran_na = rail_late_a*1e9
let drift_pct = 100*(rail_late_a-rail_early_a)/rail_late_a
let bias_tran_pct = 100*bias_late_v/vdd_late_v
echo "leak_tran_na = $&leak_tran_na"
echo "drift_pct = $&drift_pct"
echo "bias_tran_pct = $&bias_tran_pct"
.endc
.end
