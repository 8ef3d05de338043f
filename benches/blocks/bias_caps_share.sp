bias_caps_share: bias share of the drawn hold pair on a strike edge
.include $ROOT/cells/stack_sizes.spice
* The pair holds the top stack gate alone here. The bottom device turns on from the rail through
* the driver's output resistance, as on an unpowered strike.

* rail edge through the source resistance
vrail supply 0 pwl(0 0 1.2n 6)
rrail supply vdd 1

xcaps vdd 0 bias bias_caps

* stack as its next stage, with the core's drawn junctions
vsense vdd drain 0
xtop drain bias mid 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_top_w} l={stack_top_l} nf={stack_top_fingers} ad={stack_top_ad} as={stack_top_as} pd={stack_top_pd} ps={stack_top_ps}
xbottom mid gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={stack_bottom_w} l={stack_bottom_l} nf={stack_bottom_fingers} ad={stack_bottom_ad} as={stack_bottom_as} pd={stack_bottom_pd} ps={stack_bottom_ps}
rgate vdd gate 3

.control
save vdd bias mid gate vsense#branch
tran 2p 20n 0 10p uic
let share = v(bias)/(v(vdd)+1e-6)

* the top device conducts once the stack carries well past its displacement current
meas tran t_on_s when i(vsense)=0.1 cross=1
meas tran share_min min share from=t_on_s to=20n
meas tran share_end find share at=20n
meas tran i_end_a find i(vsense) at=20n
meas tran v_end_v find v(vdd) at=20n

let bias_min_pct = 100*share_min
let bias_end_pct = 100*share_end
let t_on_ns = 1e9*t_on_s
echo "bias_min_pct = $&bias_min_pct"
echo "bias_end_pct = $&bias_end_pct"
echo "t_on_ns = $&t_on_ns"
echo "i_end_a = $&i_end_a"
echo "v_end_v = $&v_end_v"
.endc
.end
