Driver gate lag from a falling det_n into the bottom stack device
.include $ROOT/cells/stack_sizes.spice

* rail through 1 Ohm
vrail supply 0 {vdd}
rrail supply vdd 1

* detector inverter, input rising at 5 V/ns through 200 Ohm
.param trise={vdd/5}
vrc rcsrc 0 pwl(0 0 2n 0 {2n + trise*1n} {vdd})
rrc rcsrc rc 200
xmn det_n rc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=52.9 ps=52.9
xmp det_n rc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

xdut vdd 0 det_n gate fire on_n driver

* fire load, the re-fire guard's edge capacitor with its clamp and bleed
xcq clear_n fire sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrq vdd clear_n 0 sky130_fd_pr__res_xhigh_po w=0.35 l=34
xmqh clear_n vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmql clear_n 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* on_n load, the hold capacitor with its clamps and bleed
xch hold_rc on_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrh vdd hold_rc 0 sky130_fd_pr__res_xhigh_po w=0.35 l=34
xmhh hold_rc vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmhl hold_rc 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* gate load, the stack's bottom device and the status replica, drains on a stiff rail
vstiff stiff 0 {vdd}
xbottom stiff gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
xrep stiff gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_replica_bottom_fingers * stack_finger} l={stack_bottom_l} nf={stack_replica_bottom_fingers} ad={stack_replica_bottom_fingers / 2 * stack_stripe_a} as={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_a} pd={stack_replica_bottom_fingers / 2 * stack_stripe_p} ps={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_p}

.control
save v(vdd) v(supply) v(rc) v(det_n) v(fire) v(on_n) v(gate) i(vrail)
tran 2p 12n 0 5p
let det_half = v(det_n) - 0.5*v(supply)
let gate_high = v(gate) - 0.9*v(supply)
meas tran t_det when det_half=0 fall=1
meas tran t_gate when gate_high=0 rise=1
let rail_current = -i(vrail)
meas tran rail_peak_a max rail_current from=2n to=12n
meas tran rail_low min v(vdd) from=2n to=12n
let gate_lag_ns = (t_gate - t_det)*1e9
echo "gate_lag_ns = $&gate_lag_ns"
.endc
.end
