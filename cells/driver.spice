* Three-stage driver for the shunt bottom gate
.subckt driver vdd vss det_n gate fire on_n

* stage 1
* The pull-up turns the clamp on and drives the 1 pF of stage 2 at a fan-out near 7. The
* pull-down only releases it.
xmp1 fire det_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=102.9 ps=102.9
xmn1 fire det_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58

* stage 2
* The pull-down sits off with the full rail across it, so it sets the driver's idle current.
* L = 1 um leaks about a tenth of L = 0.5 um per um at ff_hot, and 300 um discharges the
* 5 pF of on_n in about 0.3 ns.
xmn2 on_n fire vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 nf=15 ad=87 as=87 pd=308.7 ps=308.7
xmp2 on_n fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=102.9 ps=102.9

* stage 3
* The pull-up's gate is about 4.5 pF, a fan-out near 3.5 into the 15 pF bottom gate. The
* pull-down is weak on purpose: gate then falls over some 10 ns at release, after the re-fire
* guard in rc_detect has taken hold of rc.
xmp3 gate on_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3000 l=0.5 nf=150 ad=870 as=870 pd=3087 ps=3087
xmn3 gate on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58

* wire loads
* fire runs 100 um of met1 along stage 2 and on to rc_detect
cfire fire vss 10f
* on_n strap along the 150 fingers of xmp3, 225 um at 0.1 fF/um
con_n on_n vss 23f
* gate route to the shunt, 300 um of met2 at 0.1 fF/um
cgate gate vss 30f
.ends driver
