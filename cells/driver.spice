* Three-stage driver for the shunt bottom gate
* Junction areas and perimeters are the drawn ones, 20 um fingers with 0.29 um stripes, each
* device folded into rows by layout/driver.py. make layout refuses a netlist whose junctions
* differ from the drawing; after a change of w, l or nf, `layout/driver.py --junctions` (run with
* $PYTHON_EXE) writes the drawn ones.
.subckt driver vdd vss det_n gate fire on_n

* stage 1
* The pull-up turns the clamp on and drives the 1 pF of stage 2 at a fan-out near 7. The
* pull-down only releases it.
xmp1 fire det_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
xmn1 fire det_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage 2
* The pull-down sits off with the full rail across it, so it sets the driver's idle current.
* L = 1 um leaks about a tenth of L = 0.5 um per um at ff_hot, and 300 um discharges the
* 5 pF of on_n in about 0.3 ns.
xmn2 on_n fire vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64
xmp2 on_n fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

* stage 3
* The pull-up's gate is about 4.5 pF, a fan-out near 3.5 into the 15 pF bottom gate. The
* pull-down is weak on purpose: gate then falls over some 10 ns at release, after the re-fire
* guard in rc_detect has taken hold of rc.
xmp3 gate on_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3000 l=0.5 nf=150 ad=435 as=452.4 pd=3043.5 ps=3165.24
xmn3 gate on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends driver
