* RC strike detector with test injection
.subckt rc_detect vdd vss inj_n det_n

* edge capacitor, about 1.97 pF
xc1 vdd rc sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 vdd rc sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bleed resistor, four 34 um segments of about 250 kOhm, RC near 2 us
xr1 rc r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xr4 r3 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=34

* detector inverter
* The pull-down is kept narrow and 1 um long on purpose. On the 20 us power-up
* ramp rc sits near 0.4 V at ff_hot, and a stronger device holds det_n low
* against the near-minimum pull-up until the rail is past 1 V.
xmn det_n rc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xmp det_n rc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* test injection, pulls rc to the rail against the 1 MOhm bleed
xmi rc inj_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* det_n route to the driver, 50 um of met1 at 0.1 fF/um
cdet det_n vss 5f
.ends rc_detect
