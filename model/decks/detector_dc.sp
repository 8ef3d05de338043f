detector trip and level shifter threshold, static
.include @HEADER@
.include @NETLIST@

vrail vdd 0 {vdd}
vlogic vccd 0 {vlogic}

* detector and driver with rc forced from a bench source
rinj vdd inj_n 200k
xdetect vdd 0 inj_n fire on_n det_n rc_detect
xdriver vdd 0 det_n gate fire on_n driver
vforce xdetect.rc 0 0

* level shifter with test swept
vtest test 0 0
rrst rst_n 0 10k
rclk clk 0 10k
rstart start 0 10k
xshift vdd 0 vccd test rst_n clk start shift_out level_shift
cshift shift_out 0 15f

.option gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
dc vforce 0 @VDD@ 10m
wrdata detector_dc.txt v(vdd) v(det_n)
dc vtest 0 @VLOGIC@ 5m
wrdata shift_dc.txt v(vdd) v(shift_out)
.endc
.end
