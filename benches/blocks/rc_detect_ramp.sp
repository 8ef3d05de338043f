Detector and driver on the power-up ramp
.include $ROOT/cells/stack_sizes.spice

* rail 0 to {vdd} in 20 us through 10 Ohm
vrail src 0 pwl(0 0 20u {vdd})
rrail src vdd 10
vinj injsrc 0 pwl(0 0 20u {vdd})
rinj injsrc inj_n 200k

xdet vdd 0 inj_n fire on_n det_n rc_detect
xdrv vdd 0 det_n gate fire on_n driver

* shunt bottom device and replica slice
xload 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
xrep 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_replica_bottom_fingers * stack_finger} l={stack_bottom_l} nf={stack_replica_bottom_fingers} ad={stack_replica_bottom_fingers / 2 * stack_stripe_a} as={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_a} pd={stack_replica_bottom_fingers / 2 * stack_stripe_p} ps={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_p}

* second copy on its own rail driving a stand-in stack, to estimate what the
* shunt draws on the ramp
vrail2 src2 0 pwl(0 0 20u {vdd})
rrail2 src2 vdd2 10
xdet2 vdd2 0 inj_n2 fire2 on_n2 det_n2 rc_detect
xdrv2 vdd2 0 det_n2 gate2 fire2 on_n2 driver
vinj2 injsrc2 0 pwl(0 0 20u {vdd})
rinj2 injsrc2 inj_n2 200k
xtop top bias mid 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_top_w} l={stack_top_l} nf={stack_top_fingers} ad={stack_top_ad} as={stack_top_as} pd={stack_top_pd} ps={stack_top_ps}
xbot mid gate2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
* bias pair, ten 30 x 30 um MIM units a side (about 18 pF each)
xcbu1 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu2 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu3 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu4 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu5 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu6 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu7 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu8 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu9 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu10 vdd2 bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl1 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl2 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl3 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl4 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl5 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl6 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl7 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl8 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl9 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbl10 bias 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vstack vdd2 top 0

.control
save v(vdd) v(gate) v(det_n) v(xdet.rc) i(vrail) i(vstack)
* every node starts at 0 V
tran 20n 30u 0 50n uic
meas tran rc_peak max v(xdet.rc)
meas tran gate_peak max v(gate)
meas tran irail_peak min i(vrail)
meas tran istack_peak max i(vstack)
let droop = v(vdd) - v(det_n)
meas tran det_droop_peak max droop
meas tran t_rail_1v5 when v(vdd)=1.5 rise=1
meas tran det_droop_above_1v5 max droop from=$&t_rail_1v5 to=30u
let ramp_ua = -irail_peak*1e6
let stack_ua = istack_peak*1e6
echo "ramp_ua = $&ramp_ua"
echo "stack_ua = $&stack_ua"
.endc
.end
