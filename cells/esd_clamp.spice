* esd_clamp: supply-pad power clamp with self-test hooks
.subckt esd_clamp vdd vss vccd test rst_n clk start status
xdetect vdd vss inj_n fire on_n det_n rc_detect
xdriver vdd vss det_n gate fire on_n driver
xshunt vdd vss gate bias shunt
xshift vdd vss vccd test rst_n clk start inj_n level_shift
xsense vdd vss vccd gate bias status status_sense

* inter-block wiring, estimated at 0.1 fF/um of met2 over field
cwire_det det_n vss 10f
cwire_inj inj_n vss 15f
cwire_gate gate vss 60f
cwire_fire fire vss 5f
cwire_on on_n vss 5f
cwire_bias bias vss 30f
.ends esd_clamp
