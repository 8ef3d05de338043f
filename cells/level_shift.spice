* Test level shifter and logic-input pull-downs
.subckt level_shift vdd vss vccd test rst_n clk start inj_n

* inj_n pull-up, two 34 um segments (about 500 kOhm)
* inj_n back above 90% 4 to 7 ns after test falls (8 to 12 ns extracted), 7 uA from the rail while test is high
xrup1 vdd up1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34
xrup2 up1 inj_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=34

* inj_n pull-down on test
* 2 um pulls inj_n to a few percent of the rail at ss with test at 1.62 V, and leaks 2 pA at tt
xmtest inj_n test vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic-input pull-downs gated by vccd
* minimum width at the longest binned length: about 1.2 uA with the pin at 1.98 V (ff, 85 C), under 10 mV for 10 nA
xmrst rst_n vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclk clk vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstart start vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends level_shift
