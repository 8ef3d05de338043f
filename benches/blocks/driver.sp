Detector and driver on a fast edge into an unpowered rail
.include $ROOT/cells/stack_sizes.spice

* rail, 0 to 6 V in 1.2 ns through 1 Ohm
vrail src 0 pwl(0 0 1.2n 6)
rrail src vdd 1
vinj injsrc 0 pwl(0 0 1.2n 6)
rinj injsrc inj_n 200k

xdet vdd 0 inj_n fire on_n det_n rc_detect
xdrv vdd 0 det_n gate fire on_n driver

* shunt bottom device and replica slice
xload 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
xrep 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_replica_bottom_fingers * stack_finger} l={stack_bottom_l} nf={stack_replica_bottom_fingers} ad={stack_replica_bottom_fingers / 2 * stack_stripe_a} as={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_a} pd={stack_replica_bottom_fingers / 2 * stack_stripe_p} ps={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_p}

.control
save v(vdd) v(gate) v(det_n) v(xdet.rc) v(fire) v(on_n) i(vrail)
* every node starts at 0 V; 5 ps maximum step on the 1.2 ns edge
tran 2p 30n 0 5p uic
meas tran g2 find v(gate) when v(vdd)=2 cross=1
meas tran g3 find v(gate) when v(vdd)=3 cross=1
meas tran g5 find v(gate) when v(vdd)=5 cross=1
meas tran t5 when v(vdd)=5 cross=1
meas tran det_peak max v(det_n)
meas tran on_n_peak max v(on_n)
meas tran gate_1ns find v(gate) at=1n
meas tran gate_end find v(gate) at=30n
let lag_2v = 2 - g2
let lag_3v = 3 - g3
let lag_5v = 5 - g5
echo "lag_2v = $&lag_2v"
echo "lag_3v = $&lag_3v"
echo "lag_5v = $&lag_5v"
.endc
.end
