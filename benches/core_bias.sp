core_bias: ladder tap of the drawn shunt core on its own
.include $ROOT/cells/ladder_wells.spice

vrail supply 0 {vdd}
rrail supply vdd 10

* last driver stage holding the bottom gate low
xhold gate vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=205.8 ps=205.8

xcore vdd 0 gate bias ladder1 ladder2 ladder4 ladder5 shunt_core
xwells vdd 0 gate bias ladder1 ladder2 ladder4 ladder5 ladder_wells

* a small gmin, so that the simulator does not set the ladder
.option gmin=1e-15
* optran with a zero step switches ngspice's transient-op fallback off, so that an op that fails
* stops the run with an error (at -20 C the fallback left nodes unsettled and lost .ic values)
.control
optran 1 1 1 0 1u 0
op
let bias_pct = 100 * v(bias) / v(vdd)
echo "bias_pct = $&bias_pct"
.endc
.end
