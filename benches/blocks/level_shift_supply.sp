Level shifter with the logic supply absent or ramping

* rail up from the start
vrail rail 0 {vdd}
rrail rail vdd 10

* logic supplies: absent, ramping 0 to vlogic in 10 us, and up before the rail
vabsent absent 0 0
rabsent absent vccd_off 10
vramp ramp 0 pwl(0 0 2u 0 12u {vlogic})
rramp ramp vccd_ramp 10
vearly early 0 {vlogic}
rearly early vccd_early 10

* late rail, 0 to vdd in 20 us
vlate late 0 pwl(0 0 2u 0 22u {vdd})
rlate late vdd_late 10

* flop output buffers, held in reset
vq q 0 0
rq q a 1k
xbp1a b1 a vccd_off vccd_off sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.22 ps=1.22
xbn1a b1 a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.0 ps=1.0
xbp2a test1 b1 vccd_off vccd_off sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
xbn2a test1 b1 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.46 ps=2.46
xbp1b b2 a vccd_ramp vccd_ramp sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.22 ps=1.22
xbn1b b2 a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.0 ps=1.0
xbp2b test2 b2 vccd_ramp vccd_ramp sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
xbn2b test2 b2 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.46 ps=2.46
xbp1c b3 a vccd_early vccd_early sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.22 ps=1.22
xbn1c b3 a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.0 ps=1.0
xbp2c test3 b3 vccd_early vccd_early sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
xbn2c test3 b3 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.46 ps=2.46
ctest1 test1 0 5f
ctest2 test2 0 5f
ctest3 test3 0 5f

xdut1 vdd 0 vccd_off test1 rst1 clk1 start1 inj1 level_shift
xdut2 vdd 0 vccd_ramp test2 rst2 clk2 start2 inj2 level_shift
xdut3 vdd_late 0 vccd_early test3 rst3 clk3 start3 inj3 level_shift

* detector injection PMOS loads
xinj1 rc1 inj1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xinj2 rc2 inj2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xinj3 rc3 inj3 vdd_late vdd_late sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
crc1 vdd rc1 2p
rrc1 rc1 0 1meg
crc2 vdd rc2 2p
rrc2 rc2 0 1meg
crc3 vdd_late rc3 2p
rrc3 rc3 0 1meg

.option gmin=1e-15
.csparam rail_v={vdd}

.control
save v(vdd) v(vdd_late) v(inj1) v(inj2) v(inj3) v(test2) v(rst2)
tran 10n 25u
let pct1 = 100*v(inj1)/rail_v
let pct2 = 100*v(inj2)/rail_v
let lag3 = 1000*(v(vdd_late)-v(inj3))
let test_mv = 1000*v(test2)
meas tran inj_absent_min_pct min pct1 from=0.5u to=25u
meas tran inj_ramp_min_pct min pct2 from=0.5u to=25u
meas tran inj_late_rail_lag_mv max lag3
meas tran test_ramp_max_mv max test_mv
.endc
.end
