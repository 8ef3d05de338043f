rc_detect_guard: length of the re-fire guard after a release

* rail through 10 Ohm, injection held off by the level shifter's pull-up
vrail supply 0 {vdd}
rrail supply vdd 10
rinj vdd inj_n 500k

* driver stages 1 and 2 acted out through 2 kOhm
* fire rises and on_n falls with a firing at 1 us, and both go back at the release at 2 us,
* on_n a stage delay after fire.
vfire fire_src 0 pwl(0 0 1u 0 1.003u {vdd} 2u {vdd} 2.003u 0)
rfire fire_src fire 2k
von on_src 0 pwl(0 {vdd} 1.004u {vdd} 1.007u 0 2.004u 0 2.007u {vdd})
ron on_src on_n 2k

xdut vdd 0 inj_n fire on_n det_n rc_detect

* det_n load, the driver's first stage
xmp1 stage1 det_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xmn1 stage1 det_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.option gmin=1e-15
.csparam rail_v = {vdd}

.control
save v(vdd) v(fire) v(on_n) v(det_n) v(xdut.rc) v(xdut.clear)
tran 1n 4u 0 2n
let half = rail_v/2

* guard from fire at half the rail to clear back below 0.6 V
meas tran t_release when v(fire)=$&half fall=1
meas tran t_guard when v(xdut.clear)=0.6 fall=1 from=t_release
meas tran clear_peak max v(xdut.clear) from=t_release to=4u
meas tran det_held find v(det_n) at=1.5u
meas tran rc_low min v(xdut.rc)
meas tran rc_high max v(xdut.rc)
let guard_ns = (t_guard - t_release)*1e9
echo "guard_ns = $&guard_ns"
echo "clear_peak_v = $&clear_peak"
echo "det_held_v = $&det_held"
echo "rc_low_v = $&rc_low"
echo "rc_high_v = $&rc_high"
.endc
.end
