* RC strike detector with test injection, strike hold and re-fire guard
* Junction areas and perimeters are the drawn ones, 0.4 um stripes with shared stripes split.
.subckt rc_detect vdd vss inj_n fire on_n det_n

* edge capacitor, about 0.97 pF, twenty times the rest of rc so that rc follows a rail step
xc1 vdd rc sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bleed resistor, two 34 um segments of about 250 kOhm, RC near 0.5 us
* The hold and not this RC sets the on-time, so it is kept short to keep rc low on the power-up ramp.
xr1 rc r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xr2 r1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=34

* detector inverter
* On a live rail the pull-up keeps the full resting rail on its gate during a strike, so the
* pull-down is about 240 times stronger in W/L and det_n falls a few hundred mV above the NMOS
* threshold whatever the rail. Its width is set by the powered-strike peak, about 0.15 V lower
* at 50 um than at 30 um, and it leaks 43 pA at tt with the rail across it.
xmn det_n rc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=12 as=12 pd=62.4 ps=62.4
xmp det_n rc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.168 as=0.168 pd=1.64 ps=1.64

* test injection, pulls rc to the rail against the 500 kOhm bleed
xmi rc inj_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.8 as=0.8 pd=4.8 ps=4.8

* strike hold
* on_n falls when the clamp fires and stays low while it is on, so hold_rc starts near vss and
* climbs back to the rail through 1.75 MOhm. The hold ends when it passes the inverter threshold.
* On an unpowered rail on_n never rises, and hold_rc lags the rail from the start.
* Seven segments end the hold while an unpowered strike's rail is still above 1 V at ff_hot,
* 85 C (release at 1.41 us), where the 720-finger stack drains the rail fast and thirteen let it
* fall below the detector's working range first. Six release at ss_cold while the strike still
* carries 10 mA, and the clamp fires again.
xch1 hold_rc on_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrh1 vdd h1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrh2 h1 h2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrh3 h2 h3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrh4 h3 h4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrh5 h4 h5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrh6 h5 h6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrh7 h6 hold_rc vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
* node clamps, minimum and long to vss since it sits off with the rail across it
xmhl hold_rc vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.168 as=0.084 pd=1.64 ps=0.82
xmhh hold_rc vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.6 as=0.8 pd=8.8 ps=4.4
* hold inverter, strong pull-up and long pull-down for a threshold above half the rail
xmhp hold hold_rc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
xmhn hold hold_rc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.168 as=0.168 pd=1.64 ps=1.64
* holds det_n low, several times the detector pull-up
xmhd det_n hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.8 as=0.8 pd=4.8 ps=4.8

* re-fire guard
* fire, the driver's first-stage output, falls at release two stages ahead of gate. It pulls
* clear_n low, and clear holds rc at vss for a few hundred ns while clear_n climbs back through
* 1.5 MOhm, so the rail's return to its supply cannot fire the detector again. fire is low at
* rest and rises with the rail during a strike, so the guard stays off then.
* The guard must give way to a second strike (design review DR20 to DR22): its pull-down is
* bounded, so that a strike's edge through the edge capacitor overruns it, while it still holds
* rc against the rail's slower return at release.
xcq clear_n fire sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrq1 vdd q1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrq2 q1 q2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrq3 q2 q3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrq4 q3 q4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrq5 q4 q5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrq6 q5 clear_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
* node clamps as for hold_rc
xmql clear_n vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.168 as=0.084 pd=1.64 ps=0.82
xmqh clear_n vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.6 as=0.8 pd=8.8 ps=4.4
* The clear inverter draws from reserve, which trails vdd by about 0.5 us (500 kOhm, 0.97 pF),
* so a strike's rise does not reach clear and the guard's pull-down stays what it was at release.
xrv1 vdd v1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrv2 v1 reserve vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xcv reserve vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* threshold near a third of the rail, so that clear rises only once clear_n is well below it
xmqp clear clear_n reserve vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.4 as=0.4 pd=2.8 ps=2.8
xmqn clear clear_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
* clear sits on a diode-connected NMOS that the guard NMOS mirrors 30 to 1, so the guard sinks
* a bounded current set by the inverter's PMOS, and not a current that grows
* with the threshold as a gate capped at two thresholds did (cold corners then hid a second
* strike, restrike bench). A smaller ratio let the coin cell's return re-fire the clamp at
* ff_hot.
xmqd clear clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.4 as=0.4 pd=2.8 ps=2.8
* The guard NMOS also clamps rc to vss. A falling rail drags rc below vss through the edge
* capacitor, and far below vss the bleed resistor's voltage coefficient turns its resistance
* negative. Its drain junction and channel hold rc above -0.9 V at 4 mA (the injection PMOS
* drain clamps rc to vdd the same way). The kit's junction diodes were not used because their
* series resistance, divided by the area, leaves microamps of round-off on a node like rc.
xmclr rc clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=8 as=8 pd=41.6 ps=41.6
.ends rc_detect
