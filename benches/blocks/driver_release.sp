Detector on-time after a held step and after a strike-shaped rail
.include $ROOT/cells/stack_sizes.spice

* rail stepped to 5 V in 1.2 ns through 1 Ohm and held
vstep srcs 0 pwl(0 0 1.2n 5)
rstep srcs vdds 1
rinjs srcs injs 200k
xdets vdds 0 injs fires on_ns dets rc_detect
xdrvs vdds 0 dets gates fires on_ns driver
xloads 0 gates 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
xreps 0 gates 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_replica_bottom_fingers * stack_finger} l={stack_bottom_l} nf={stack_replica_bottom_fingers} ad={stack_replica_bottom_fingers / 2 * stack_stripe_a} as={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_a} pd={stack_replica_bottom_fingers / 2 * stack_stripe_p} ps={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_p}

* rail shaped as a strike, 6 V in 1.2 ns, then 6 V exp(-t/150 ns) down to 1 V and held
vfall srcf 0 pwl(0 0 1.2n 6 11.2n 5.613 21.2n 5.251 31.2n 4.912 41.2n 4.596 51.2n 4.299
+ 61.2n 4.022 71.2n 3.763 81.2n 3.520 91.2n 3.293 101.2n 3.081 111.2n 2.882 121.2n 2.696
+ 131.2n 2.522 141.2n 2.359 151.2n 2.207 161.2n 2.065 171.2n 1.932 181.2n 1.807 191.2n 1.691
+ 201.2n 1.582 211.2n 1.480 221.2n 1.384 231.2n 1.295 241.2n 1.211 251.2n 1.133 261.2n 1.060 270n 1)
rfall srcf vddf 1
rinjf srcf injf 200k
xdetf vddf 0 injf firef on_nf detf rc_detect
xdrvf vddf 0 detf gatef firef on_nf driver
xloadf 0 gatef 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
xrepf 0 gatef 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_replica_bottom_fingers * stack_finger} l={stack_bottom_l} nf={stack_replica_bottom_fingers} ad={stack_replica_bottom_fingers / 2 * stack_stripe_a} as={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_a} pd={stack_replica_bottom_fingers / 2 * stack_stripe_p} ps={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_p}

.control
save v(vdds) v(dets) v(gates) v(xdets.rc) v(vddf) v(detf) v(gatef) v(xdetf.rc)
* both copies start at 0 V; 0.2 ns maximum step for the 1.2 ns edges
tran 1n 5u 0 0.2n uic
let dets_half = v(dets) - 0.5*v(vdds)
let gates_half = v(gates) - 0.5*v(vdds)
let detf_half = v(detf) - 0.5*v(vddf)
let gatef_half = v(gatef) - 0.5*v(vddf)
meas tran on_step_det when dets_half=0 rise=1 td=20n
meas tran on_step_gate when gates_half=0 fall=1 td=20n
meas tran rc_at_release_step find v(xdets.rc) when dets_half=0 rise=1 td=20n
meas tran on_strike_det when detf_half=0 rise=1 td=20n
meas tran on_strike_gate when gatef_half=0 fall=1 td=20n
meas tran rc_at_release_strike find v(xdetf.rc) when detf_half=0 rise=1 td=20n
meas tran rc_at_270ns find v(xdetf.rc) at=270n
let on_step_ns = on_step_det*1e9
let on_strike_ns = on_strike_det*1e9
echo "on_step_ns = $&on_step_ns"
echo "on_strike_ns = $&on_strike_ns"
.endc
.end
