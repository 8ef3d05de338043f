Level shifter edges and rail current

* supplies through their source resistance
vrail rail 0 {vdd}
rrail rail vdd 10
vsense vdd vdd_shift 0
vlogic logic 0 {vlogic}
rlogic logic vccd 10

* test from a two-stage buffer on vccd, like a flop output stage
vstim stim 0 pwl(0 0 2u 0 2.001u {vlogic} 4u {vlogic} 4.001u 0)
rstim stim a 1k
xbp1 b a vccd vccd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.22 ps=1.22
xbn1 b a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.0 ps=1.0
xbp2 test b vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
xbn2 test b 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.46 ps=2.46
ctest test 0 5f

* rst_n, clk and start left to their pull-downs
xdut vdd_shift 0 vccd test rst_n clk start inj_n level_shift

* injection PMOS of the detector as the load
xinj rc inj_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
crc vdd rc 2p
rrc rc 0 1meg

.option gmin=1e-15
.csparam rail_v={vdd}
.csparam logic_v={vlogic}

.control
save v(test) v(inj_n) i(vsense)

* idle point
op
let leak_op = i(vsense)*1e9
let inj_op = v(inj_n)
echo "rail_test_low_op_na = $&leak_op"
echo "inj_op_v = $&inj_op"

tran 5n 30u
let mid = logic_v/2
let low = 0.1*rail_v
let high = 0.9*rail_v
meas tran t_fall trig v(test) val=$&mid rise=1 targ v(inj_n) val=$&low fall=1
meas tran t_rise trig v(test) val=$&mid fall=1 targ v(inj_n) val=$&high rise=1
meas tran v_low avg v(inj_n) from=3u to=3.9u
meas tran ion avg i(vsense) from=3u to=3.9u
* idle current taken late, because the load's rc node decays for some 10 us after
* the trigger and couples back into inj_n through the injection gate overlap
meas tran ioff avg i(vsense) from=25u to=30u
let fall = t_fall*1e9
let rise = t_rise*1e9
let high_ua = ion*1e6
let low_na = ioff*1e9
echo "fall_ns = $&fall"
echo "rise_ns = $&rise"
echo "inj_low_v = $&v_low"
echo "rail_test_high_ua = $&high_ua"
echo "rail_test_low_na = $&low_na"
.endc
.end
