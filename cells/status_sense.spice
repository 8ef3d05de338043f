* Replica-slice status sense with Schmitt trigger
.subckt status_sense vdd vss vccd gate bias status

* replica slice, an eightieth of a stack of 720 top and 400 bottom fingers
* Nine top fingers over five bottom ones, with the stack's own finger and lengths, drawn as the
* stack's rows, so the current scales with finger count alone. The benches take the ratio from
* cells/stack_sizes.spice. One instance a finger, as extracted, so each draws its own mismatch.
* Junction areas here and below are the drawn ones, shared stripes split between their fingers.
xmt1 sense bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=7.25 as=3.625 pd=50.58 ps=25.29
xmt2 mid bias sense vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmt3 sense bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmt4 mid bias sense vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmt5 sense bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmt6 mid bias sense vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmt7 sense bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmt8 mid bias sense vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmt9 sense bias mid vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmb1 mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2.25 nf=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmb2 mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2.25 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmb3 mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2.25 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmb4 mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2.25 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
xmb5 mid gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2.25 nf=1 ad=7.25 as=3.625 pd=50.58 ps=25.29

* replica load, seven 2/14.5 segments in parallel, about 2.1 kOhm
* 3.3 V less the 1.07 V falling threshold over 2.1 kOhm is 1.07 mA, or 86 mA of stack at 80 to 1.
* Seven segments trip at 84 mA of stack at tt, 100 mA at ss_cold and 74 mA at ff_hot (signoff run
* of status_sense, extracted, over 400 x 25 / 2.25 um); eight would trip near 99 mA at tt.
* Each segment keeps the old 15 kOhm body, because a 2 um long body gave a false
* operating point of tens of volts.
xrload1 vdd sense vss sky130_fd_pr__res_xhigh_po w=2 l=14.5
xrload2 vdd sense vss sky130_fd_pr__res_xhigh_po w=2 l=14.5
xrload3 vdd sense vss sky130_fd_pr__res_xhigh_po w=2 l=14.5
xrload4 vdd sense vss sky130_fd_pr__res_xhigh_po w=2 l=14.5
xrload5 vdd sense vss sky130_fd_pr__res_xhigh_po w=2 l=14.5
xrload6 vdd sense vss sky130_fd_pr__res_xhigh_po w=2 l=14.5
xrload7 vdd sense vss sky130_fd_pr__res_xhigh_po w=2 l=14.5

* Schmitt trigger on the replica drain
* unit devices put the thresholds near 1.07 V and 2.08 V at a 3.3 V rail, steady over process
xmp1 pstack sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.2 as=0.2 pd=1.4 ps=1.4
xmp2 conduct sense pstack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.4 as=0.2 pd=2.8 ps=1.4
xmp3 vss conduct pstack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.4 as=0.4 pd=2.8 ps=2.8
xmn2 conduct sense nstack vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.4 as=0.2 pd=2.8 ps=1.4
xmn1 nstack sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.2 as=0.2 pd=1.4 ps=1.4
xmn3 vdd conduct nstack vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.4 as=0.4 pd=2.8 ps=2.8

* rail inverter
* unit devices, only the output gates to drive
xmpi idle conduct vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.4 as=0.2 pd=2.8 ps=1.4
xmni idle conduct vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.4 as=0.2 pd=2.8 ps=1.4

* rail-absent detector on vccd
* With the rail dead, idle sits at 0 V and would turn the output PMOS on, so absent gates status low.
* It is skewed well above the output stage (pull-up as strong, pull-down 20 times weaker), so absent
* falls only after idle, which follows the rail up, has turned the output PMOS off.
xmpa absent vdd vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.4 as=0.2 pd=2.8 ps=1.4
xmna absent vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.168 as=0.168 pd=1.64 ps=1.64

* output NOR on vccd
* thick oxide because idle swings to the rail. The idle PMOS is long because on a 1.6 V rail
* with vccd at 1.98 V its gate sits only 0.38 V above its source, and L = 1 um cuts that leak twentyfold
xmpr pull absent vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.2 as=0.2 pd=1.4 ps=1.4
xmpo status idle pull vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.4 as=0.2 pd=2.8 ps=1.4
xmno status idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.2 as=0.4 pd=1.4 ps=2.8
xmnr status absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.2 as=0.4 pd=1.4 ps=2.8

* status hold capacitor
* While vccd comes up on a dead rail every device is still off, so status sits where its coupling
* to vccd and to vss divides the ramp. This gate (about 4 um2) holds that under 50 mV (73 mV without).
xmcap vss status vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.8 as=0.8 pd=4.8 ps=4.8
.ends status_sense
