* Well junctions of the bias ladder in shunt_core, which Magic's rules do not extract
.subckt ladder_wells vdd vss gate bias ladder1 ladder2 ladder4 ladder5

* ladder wells
* Each isolated p-well is 2.0 x 10.09 um (rung, butted tap, 0.5 um to the n-well strips), so
* 20.2 um2 and 24.2 um around. The kit's pw2dn series resistance goes as 1/area (4.5e-11 Ohm here) and
* makes a high-impedance node singular in ngspice, which gives a false operating point. We fold the
* well's bottom into the perimeter term at equal zero-bias capacitance (44.8 um) and keep a token area.
* The two dummy wells sit at vdd, like the deep n-well, so they have no junction here.
xwell1 ladder1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=44.8
xwell2 ladder2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=44.8
xwell3 bias vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=44.8
xwell4 ladder4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=44.8
xwell5 ladder5 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=44.8
xwell6 vss vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=44.8

* deep n-well under eight wells and their n-well strips, 26.0 x 13.09 um
xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=340 perim=78
.ends ladder_wells
