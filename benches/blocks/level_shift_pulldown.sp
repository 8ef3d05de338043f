Logic-input pull-downs against a tester and against leakage

vrail rail 0 {vdd}
rrail rail vdd 10
vlogic logic 0 {vlogic}
rlogic logic vccd 10

* rst_n driven high by a tester through 1 kOhm
vtester tester 0 {vlogic}
rtester tester driven 1k
vpin driven rst_n 0

* clk and start undriven, 10 nA of leakage pushed into each
ileak1 0 clk 10n
ileak2 0 start 10n

vtest test 0 0
xdut vdd 0 vccd test rst_n clk start inj_n level_shift
xinj rc inj_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
rrc rc 0 1meg

.option gmin=1e-15

.control
op
let pull_ua = i(vpin)*1e6
let clk_mv = v(clk)*1000
let start_mv = v(start)*1000
echo "pulldown_ua = $&pull_ua"
echo "clk_10na_mv = $&clk_mv"
echo "start_10na_mv = $&start_mv"
.endc
.end
