* Three-stage driver for the shunt bottom gate
.subckt driver vdd vss det_n gate

* stage 1
xmp1 n1 det_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xmn1 n1 det_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58

* stage 2
* The pull-down width is capped by idle current, since it sits off with the
* full rail across it (about 0.35 nA at tt and 26 nA at ff_hot).
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=411.6
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=205.8 ps=205.8

* stage 3
xmp3 gate n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6000 l=0.5 nf=300 ad=1740 as=1740 pd=6174 ps=6174
xmn3 gate n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=3 ad=17.4 as=17.4 pd=61.74 ps=61.74

* wire loads
* n2 strap along the 300 fingers of xmp3, 450 um at 0.1 fF/um
cn2 n2 vss 45f
* gate route to the shunt, 300 um of met2 at 0.1 fF/um
cgate gate vss 30f
.ends driver
