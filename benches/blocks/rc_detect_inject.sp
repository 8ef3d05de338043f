Test injection through the detector on a powered rail
.include $ROOT/cells/stack_sizes.spice

vrail src 0 {vdd}
rrail src vdd 10

* inj_n from a bench source through 200 kOhm, low from 1 us to 3 us
vinj injsrc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 3u 0 3.01u {vdd})
rinj injsrc inj_n 200k

xdet vdd 0 inj_n fire on_n det_n rc_detect
xdrv vdd 0 det_n gate fire on_n driver

* shunt bottom device and replica slice
xload 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
xrep 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_replica_bottom_fingers * stack_finger} l={stack_bottom_l} nf={stack_replica_bottom_fingers} ad={stack_replica_bottom_fingers / 2 * stack_stripe_a} as={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_a} pd={stack_replica_bottom_fingers / 2 * stack_stripe_p} ps={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_p}

.option gmin=1e-15

.control
save v(vdd) v(inj_n) v(det_n) v(gate) v(xdet.rc) i(vrail)
op
let rc_op = v(xdet.rc)
let gate_op = v(gate)
echo "rc_op = $&rc_op"
echo "gate_op = $&gate_op"
tran 1n 7u 0 2n
let half = v(vdd)[0]/2
let rail90 = 0.9*v(vdd)[0]
meas tran t_inj when v(inj_n)=$&half fall=1
meas tran t_rc when v(xdet.rc)=$&rail90 rise=1
meas tran t_det when v(det_n)=$&half fall=1
meas tran t_gate when v(gate)=$&half rise=1
meas tran t_inj_off when v(inj_n)=$&half rise=1
meas tran t_gate_off when v(gate)=$&half fall=1
meas tran i_hold avg i(vrail) from=2u to=3u
let rc_ns = (t_rc - 1u)*1e9
let det_fall_ns = (t_det - 1u)*1e9
let gate_rise_ns = (t_gate - 1u)*1e9
let gate_release_ns = (t_gate_off - 3u)*1e9
let hold_ua = -i_hold*1e6
echo "rc_ns = $&rc_ns"
echo "det_fall_ns = $&det_fall_ns"
echo "gate_rise_ns = $&gate_rise_ns"
echo "gate_release_ns = $&gate_release_ns"
echo "hold_ua = $&hold_ua"
.endc
.end
