Detector and driver idle current
.include $ROOT/cells/stack_sizes.spice

* rail through 10 Ohm, powered up from 0 V in 20 us
vrail src 0 dc {vdd} pwl(0 0 20u {vdd})
rrail src vdd 10
vinj injsrc 0 dc {vdd} pwl(0 0 20u {vdd})
rinj injsrc inj_n 200k

xdet vdd 0 inj_n fire on_n det_n rc_detect
xdrv vdd 0 det_n gate fire on_n driver

* shunt bottom device and replica slice
xload 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
xrep 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_replica_bottom_fingers * stack_finger} l={stack_bottom_l} nf={stack_replica_bottom_fingers} ad={stack_replica_bottom_fingers / 2 * stack_stripe_a} as={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_a} pd={stack_replica_bottom_fingers / 2 * stack_stripe_p} ps={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_p}

.option gmin=1e-15 abstol=1e-16

.control
save v(xdet.rc) v(det_n) v(gate) i(vrail)
* rc decays with RC near 2.5 us at ff_hot, so the rail current is read 50 us after the ramp ends
tran 100n 80u 0 100n uic
meas tran itran avg i(vrail) from=70u to=80u
meas tran rc_tran find v(xdet.rc) at=80u
meas tran gate_tran find v(gate) at=80u
let leak_tran_na = -itran*1e9
echo "leak_tran_na = $&leak_tran_na"
op
let leak_op_na = -i(vrail)*1e9
let rc_op = v(xdet.rc)
let det_op = v(det_n)
let gate_op = v(gate)
echo "leak_op_na = $&leak_op_na"
echo "rc_op = $&rc_op"
echo "det_op = $&det_op"
echo "gate_op = $&gate_op"
.endc
.end
