* Matched MIM pair that holds the top gate of the shunt near half the rail
.subckt bias_caps vdd vss bias

* upper half, vdd to bias
* Twenty 28 x 28 um units above bias and sixteen below (31.8 and 25.4 pF typical). On a strike
* the top stack gate pulls bias down, and the top device at 720 fingers doubles that load. With
* it, schematic runs of bias_caps_share (signoff sim, ss_cold, -20 C) gave 43.6% for eighteen
* units a side and 47.7% for this split, against 45%, and the extracted layout 47.9% in signoff
* run. At rest the ladder holds bias at half the rail whatever the split. Both halves put bias
* on the top plate, so the met3 plate parasitic lands on the rails and not on bias.
xupper1 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper2 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper3 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper4 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper5 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper6 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper7 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper8 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper9 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper10 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper11 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper12 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper13 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper14 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper15 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper16 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper17 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper18 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper19 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xupper20 bias vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* lower half, bias to vss
xlower1 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower2 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower3 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower4 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower5 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower6 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower7 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower8 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower9 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower10 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower11 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower12 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower13 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower14 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower15 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xlower16 bias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends bias_caps
