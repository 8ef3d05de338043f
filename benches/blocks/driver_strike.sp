Detector and driver in a 2 kV HBM strike on a stand-in stack
.include $ROOT/cells/stack_sizes.spice

* HBM network: 100 pF at 2 kV, 1.5 kOhm, 6.8 uH
chbm hbm 0 100p
rhbm hbm hl 1.5k
lhbm hl vdd 6.8u
.ic v(hbm)=2000

* rail capacitance of the unpowered chip
.param crail=25p
crail vdd 0 {crail}

* inj_n held at the rail through 200 kOhm
rinj vdd inj_n 200k

xdet vdd 0 inj_n fire on_n det_n rc_detect
xdrv vdd 0 det_n gate fire on_n driver

* stand-in stack with its bias pair and the replica slice
vstack vdd top 0
xtop top bias mid 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_top_w} l={stack_top_l} nf={stack_top_fingers} ad={stack_top_ad} as={stack_top_as} pd={stack_top_pd} ps={stack_top_ps}
xbot mid gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
xrep 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_replica_bottom_fingers * stack_finger} l={stack_bottom_l} nf={stack_replica_bottom_fingers} ad={stack_replica_bottom_fingers / 2 * stack_stripe_a} as={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_a} pd={stack_replica_bottom_fingers / 2 * stack_stripe_p} ps={(stack_replica_bottom_fingers / 2 + 1) * stack_stripe_p}
* bias pair, ten 30 x 30 um MIM units a side (about 18 pF each)
xcbu1 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu2 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu3 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu4 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu5 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu6 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu7 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu8 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu9 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbu10 vdd bias sky130_fd_pr__cap_mim_m3_1 w=30 l=30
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

.control
save v(vdd) v(gate) v(det_n) i(lhbm) i(vstack)
* every node starts at 0 V; 50 ps maximum step for the 10 ns edge
tran 10p 4u 0 50p uic
meas tran peak_v max v(vdd)
meas tran t_03a when i(lhbm)=0.3 cross=1
meas tran g_at_03a find v(gate) when i(lhbm)=0.3 cross=1
meas tran t_shunt_03a when i(vstack)=0.3 cross=1
meas tran v_at_03a find v(vdd) when i(vstack)=0.3 cross=1
meas tran det_peak max v(det_n) from=0 to=40n
let det_half = v(det_n) - 0.5*v(vdd)
meas tran t_release when det_half=0 rise=1 td=20n
meas tran i_release find i(lhbm) when det_half=0 rise=1 td=20n
meas tran v_release find v(vdd) when det_half=0 rise=1 td=20n
let gate_half = v(gate) - 0.5*v(vdd)
meas tran t_gate_fall1 when gate_half=0 fall=1 td=20n
meas tran t_gate_fall2 when gate_half=0 fall=2 td=20n
let i_release_ma = i_release*1e3
echo "i_release_ma = $&i_release_ma"
.endc
.end
