* Stacked NMOS shunt with its half-rail bias ladder
.subckt shunt_core vdd vss gate bias

* stack
* The top device sees only about 45% of the rail on its gate during a strike, so it is the wider one.
* Its width costs almost no rest current, which the bottom width sets.
xtop vdd bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=9000 l=0.5 nf=450 ad=2610 as=2610 pd=9261 ps=9261
* bottom sets the idle current, so it is long: L = 0.8 halves the tt and ff_hot stack current
* against L = 0.5 for 0.35 V more at 1.33 A (5.97 V static at ss, 85 C)
xbottom mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6000 l=0.8 nf=300 ad=1740 as=1740 pd=6174 ps=6174

* bias ladder
* Each rung sits in its own p-well tied to its source, so every rung takes a sixth of the rail.
* Six rungs of L = 8 keep the current above 1 pA at ss, 0 C, 2.5 V and below 10 nA at ff, 85 C, 3.6 V.
xl1 vdd vdd ladder1 ladder1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xl2 ladder1 ladder1 ladder2 ladder2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xl3 ladder2 ladder2 bias bias sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xl4 bias bias ladder4 ladder4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xl5 ladder4 ladder4 ladder5 ladder5 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xl6 ladder5 ladder5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* ladder wells
* Each isolated p-well is about 1.7 x 9.44 um (rung, butted tap, 0.43 um to the n-well ring), so
* 16.0 um2 and 22.3 um around. The kit's pw2dn series resistance goes as 1/area (6e-11 Ohm here) and
* makes a high-impedance node singular in ngspice, which gives a false operating point. We fold the
* well's bottom into the perimeter term at equal zero-bias capacitance (38.6 um) and keep a token area.
xwell1 ladder1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=38.6
xwell2 ladder2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=38.6
xwell3 bias vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=38.6
xwell4 ladder4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=38.6
xwell5 ladder5 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=38.6
xwell6 vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=38.6
* deep n-well around six wells and seven n-well strips, about 24.2 x 13.4 um
xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=324 perim=75

* wire loads
* Gate straps run about 500 um (top) and 330 um (bottom) of met1 at 0.1 fF/um, plus 100 um of route each.
* The mid strap is wide met1 and met2 over the stack, taken as 1,000 um at 0.1 fF/um.
cbias bias vss 60f
cgate gate vss 43f
cmid mid vss 100f
.ends shunt_core
