* Stacked NMOS shunt with its half-rail bias ladder
* The ladder's inner nodes are ports so that cells/ladder_wells.spice can hang their well junctions on them.
.subckt shunt_core vdd vss gate bias ladder1 ladder2 ladder4 ladder5

* stack
* The top device sees only about 45% of the rail on its gate during a strike, so it is the wider one.
* Its width costs almost no rest current, which the bottom width sets.
* Drawn as 25 um fingers, so that a tap row at each end keeps every point within 15 um of a tap (LU.2).
* Junction areas and perimeters are the drawn ones, perimeters with the gate edge, as Magic reports them.
* One nf instance shares the model's single 50 Ohm body network, so impact-ionisation current lifts its
* body and it carries 13% more than the drawn fingers at 5.5 V. Above about 4 V, trust the extracted
* netlist (one device a finger), which puts the rail 0.29 V higher at 1.33 A.
xtop vdd bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=9000 l=0.5 nf=360 ad=1305 as=1312.25 pd=9104.4 ps=9154.98
* bottom sets the idle current, so it is long: L = 0.8 halves the tt and ff_hot stack current
* against L = 0.5 for 0.35 V more at 1.33 A (5.97 V static at ss, 85 C, 6.18 V once extracted)
xbottom mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6000 l=0.8 nf=240 ad=870 as=877.25 pd=6069.6 ps=6120.18

* bias ladder
* Each rung sits in its own p-well tied to its source, so every rung takes a sixth of the rail.
* Six rungs of L = 8 keep the current above 1 pA at ss, 0 C, 2.5 V and below 10 nA at ff, 85 C, 3.6 V.
* The source is 0.3 um long, since the butted well tap must keep 0.3 um from the gate (poly.6).
xl1 vdd vdd ladder1 ladder1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.126 pd=1.42 ps=1.44
xl2 ladder1 ladder1 ladder2 ladder2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.126 pd=1.42 ps=1.44
xl3 ladder2 ladder2 bias bias sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.126 pd=1.42 ps=1.44
xl4 bias bias ladder4 ladder4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.126 pd=1.42 ps=1.44
xl5 ladder4 ladder4 ladder5 ladder5 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.126 pd=1.42 ps=1.44
xl6 ladder5 ladder5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.126 pd=1.42 ps=1.44
.ends shunt_core
