* Three-stage driver for the shunt bottom gate
* Junction areas and perimeters are the drawn ones, 20 um fingers with 0.29 um stripes, each
* device folded into rows by layout/driver.py. make layout refuses a netlist whose junctions
* differ from the drawing; after a change of w, l or nf, `layout/driver.py --junctions` (run with
* $PYTHON_EXE) writes the drawn ones.
.subckt driver vdd vss det_n gate fire on_n

* stage 1
* The pull-up turns the clamp on. Most of the gain sits here, in a PMOS that leaks a hundredth
* of stage 2's NMOS at tt: 700 um drives stage 2's 670 um2 of gate. The pull-down only releases it.
xmp1 fire det_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=35 ad=104.4 as=104.4 pd=730.44 ps=730.44
xmn1 fire det_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage 2
* The pull-down sits off with the full rail across it, so it sets the driver's idle current.
* L = 1 um leaks about a seventh of L = 0.5 um per um at ff_hot; at 1.5 to 2 um it missed the lag
* on this load at every scale (design notes). 620 um discharges stage 3's 3,500 um2 of gate.
xmn2 on_n fire vss vss sky130_fd_pr__nfet_g5v0d10v5 w=620 l=1 nf=31 ad=92.8 as=92.8 pd=649.28 ps=649.28
xmp2 on_n fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

* stage 3
* The pull-up drives the bottom device's 22,500 um2 of gate (400 x 25 / 2.25 um) from 3,500 um2
* of its own, a ratio near 6.4; 7,000 um is 2.33 times the 3,000 um that drove the old 4,800 um2,
* the least scale in the bottom sweep holding the lag. The pull-down is weak on purpose: gate then
* falls over some 10 ns at release, after the re-fire guard in rc_detect has taken hold of rc;
* it grows with the gate's area (20 um at 4,800 um2) to keep that time.
xmp3 gate on_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7000 l=0.5 nf=350 ad=1020.8 as=1026.6 pd=7142.08 ps=7182.66
xmn3 gate on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

.ends driver
