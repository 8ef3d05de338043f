Bias ladder operating point with the bottom gate held low

vrail supply 0 {vdd}
rrail supply vdd 10

* last driver stage holding the bottom gate low
xhold gate vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=205.8 ps=205.8

xcore vdd 0 gate bias shunt_core
xcaps vdd 0 bias bias_caps

* keep the simulator's own conductance a thousand times below the ladder current
.option gmin=1e-15
.control
save vdd bias xcore.mid
op
let bias_pct = 100*v(bias)/v(vdd)
let ladder = @m.xcore.xl6.msky130_fd_pr__nfet_g5v0d10v5[id]
let ladder_top = @m.xcore.xl1.msky130_fd_pr__nfet_g5v0d10v5[id]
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
