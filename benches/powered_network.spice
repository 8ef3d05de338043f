* Switched 2 kV HBM strike onto the clamp on a live rail, for the powered benches
* HBM network, 100 pF at 2 kV behind a bench switch, 1.5 kOhm and 6.8 uH
* The capacitor is held at 2 kV by a charging source through a closed switch, so the operating
* point sets it on whatever route ngspice takes there. An .ic was lost when the op at -20 C fell
* back to ngspice's transient op (hv came out at 20 to 200 V, and the strike was void). The
* charging switch opens 0.5 us before the strike; with the strike switch open, only its leakage
* reaches the rail before the strike.
vcharge charge 0 2000
scharge charge hv charging 0 hbm_switch
vcharging charging 0 pwl(0 1 {tstrike - 0.5u} 1 {tstrike - 0.5u + 1n} 0)
chbm hv 0 100p
shbm hv hbm_r close 0 hbm_switch
.model hbm_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vclose close 0 pwl(0 0 {tstrike} 0 {tstrike + 1n} 1)
rhbm hbm_r hbm_l 1.5k
lhbm hbm_l vdd 6.8u

* supply at the corner's rail, through 10 Ohm and then through a coin cell's 20 Ohm and 5 nH
vsupply supply 0 {vdd}
lsupply supply feed {lfeed}
rsupply feed vdd {rfeed}

vlogic vccd 0 {vlogic}
rtest test 0 1k
rrst rst_n 0 10k
rclk clk 0 10k
rstart start 0 10k
cstatus status 0 10f

* clamp current apart from the switch's leakage
vclamp vdd clamp 0
xdut clamp 0 vccd test rst_n clk start status esd_clamp
