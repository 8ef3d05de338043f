* Three-stage driver for the shunt bottom gate
* Junction areas and perimeters are the drawn ones, 20 um fingers with 0.29 um stripes, each
* device folded into rows by layout/driver.py. make layout refuses a netlist whose junctions
* differ from the drawing; after a change of w, l or nf, `layout/driver.py --junctions` (run with
* $PYTHON_EXE) writes the drawn ones.
.subckt driver vdd vss det_n gate fire on_n

* stage 1
* The pull-up turns the clamp on, with more of the gain here than in the first driver, since a
* PMOS leaks a hundredth of stage 2's NMOS at tt. Its gate loads det_n, which the detector's 50 um
* NMOS pulls down at a strike's edge, so it is 500 um and not the sweep's 600: the coin-cell strike
* at ss_cold, 85 C peaks at 6.36 V against 6.43 V, for 0.02 ns of lag. The pull-down only
* releases it.
xmp1 fire det_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=500 l=0.5 nf=25 ad=75.4 as=75.4 pd=527.54 ps=527.54
xmn1 fire det_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage 2
* The pull-down sits off with the full rail across it, so it sets the driver's idle current.
* L = 1 um leaks about a seventh of L = 0.5 um per um at ff_hot; at 1.5 to 2 um it missed the lag
* on this load at every scale (design notes). 520 um discharges stage 3's 3,000 um2 of gate.
xmn2 on_n fire vss vss sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=26 ad=75.4 as=81.2 pd=527.54 ps=568.12
xmp2 on_n fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

* stage 3
* The pull-up drives the bottom device's 22,500 um2 of gate (400 x 25 / 2.25 um) from 3,000 um2
* of its own, a ratio of 7.5; 6,000 um is twice the 3,000 um that drove the old 4,800 um2, the
* least scale in the bottom sweep holding the lag. A wider driver loads det_n and on_n more and
* lifts the coin-cell strike's peak, which it sets before the gate is up. The pull-down is weak
* on purpose: gate then falls over some 10 ns at release, after the re-fire guard in rc_detect has
* taken hold of rc; it grows with the gate's area (20 um at 4,800 um2) to keep that time.
xmp3 gate on_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6000 l=0.5 nf=300 ad=870 as=887.4 pd=6087 ps=6208.74
xmn3 gate on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

.ends driver
