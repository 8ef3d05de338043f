restrike: a second 2 kV HBM strike on a live rail, landed relative to the first strike's release
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.param tstrike = 2u
.param tsecond = 9u
* feed: 10 Ohm for coin = 0, the coin cell's 20 Ohm and 5 nH for coin = 1
.param rfeed = {coin > 0.5 ? 20 : 10}
.param lfeed = {coin > 0.5 ? 5n : 1p}

.include $ROOT/benches/powered_network.spice

* second HBM network, held at 2 kV by the same charging source behind its own switch, which
* opens with the first
scharge2 charge hv2 charging 0 hbm_switch
chbm2 hv2 0 100p
shbm2 hv2 hbm2_r close2 0 hbm_switch
vclose2 close2 0 pwl(0 0 {tsecond} 0 {tsecond + 1n} 1)
rhbm2 hbm2_r hbm2_l 1.5k
lhbm2 hbm2_l vdd 6.8u

.csparam supply_v = {vdd}
.csparam t_strike = {tstrike}

.option gmin=1e-15 method=gear
* At -20 C the stack's middle and the bias node are reached only through off devices and
* junctions, and the op's stepping failed at some points; ngspice then fell back to its transient
* op, which left them unsettled and lost .ic values. Where the op failed, the middle crept by
* about 1 mV an iteration. The nodeset starts them near their op (the middle at 0.42 to 0.47 of
* the rail and the bias at half of it in the converged runs at -20 C), vntol of 1 mV accepts the
* middle's creep, and itl1 and itl2 allow 1000 iterations for the first try and 500 a step.
* optran with a zero step switches the transient-op fallback off, so that an op that fails stops
* the run with an error.
.option itl1=1000 itl2=500 vntol=1e-3
.nodeset v(xdut.xshunt.xcore.mid)={0.43*vdd} v(xdut.bias)={0.5*vdd}
.control
optran 1 1 1 0 1u 0
save v(vdd) v(hv) v(hv2) v(xdut.gate) v(xdut.xdetect.rc) v(xdut.xdetect.clear) i(vclamp)

* The first run lands the second strike 7 us after the first, well clear of the hold and guard.
* It measures the release and the guard's end, and four more runs land the second strike inside
* the hold, at the release, in the middle of the guard and at its end. Only the mid-guard run
* goes on for the 100 us that the latch figure needs.
* Times are kept in control variables, because a vector made by let lives in the plot of the
* run before and is gone once the next run starts.
let t_value = t_strike + 7u
set t_later = "$&t_value"
let t_value = t_strike - 0.1u
set t_idle = "$&t_value"
let t_value = t_strike + 50n
set t_watch = "$&t_value"
let t_value = t_strike + 14u
set t_first_stop = "$&t_value"
let t_value = t_strike + 14u - 10n
set t_first_end = "$&t_value"
set t_first = "$&t_strike"
set rail_v = "$&supply_v"

* first strike, and a second one 7 us later
alterparam tsecond = $t_later
reset
tran 1n $t_first_stop 0 2n
* the strike must land from a charged HBM capacitor, or the run stops with an error
meas tran m_hv_v find v(hv) at=$t_idle
if m_hv_v < 1990
  echo "error: the HBM capacitor stood at $&m_hv_v V before the strike, not 2 kV"
  quit 1
end
meas tran m_hv2_v find v(hv2) at=$t_idle
if m_hv2_v < 1990
  echo "error: the HBM capacitor stood at $&m_hv2_v V before the strike, not 2 kV"
  quit 1
end
meas tran m_first_v max v(vdd) from=$t_first to=$t_later
meas tran m_later_v max v(vdd) from=$t_later to=$t_first_stop
meas tran m_idle_a find i(vclamp) at=$t_idle
let gate_share = v(xdut.gate) / $rail_v
meas tran m_release_s when gate_share=0.45 fall=1 from=$t_watch
meas tran m_guard_s when v(xdut.xdetect.clear)=0.6 fall=1 from=m_release_s
meas tran m_gate_end find gate_share at=$t_first_end
meas tran m_rc_min min v(xdut.xdetect.rc)
let rc_below = v(vdd) - v(xdut.xdetect.rc)
meas tran m_rc_below min rc_below
set release = "$&m_release_s"
set guard = "$&m_guard_s"
set idle = "$&m_idle_a"
set worst_v = "$&m_later_v"
set gate_end = "$&m_gate_end"
set rc_min = "$&m_rc_min"
set rc_below = "$&m_rc_below"
let release_us = 1e6 * (m_release_s - $t_first)
let guard_ns = 1e9 * (m_guard_s - m_release_s)
let later_after_guard_us = 1e6 * ($t_later - m_guard_s)
echo "first_peak_v = $&m_first_v"
echo "release_us = $&release_us"
echo "guard_ns = $&guard_ns"
echo "later_after_guard_us = $&later_after_guard_us"
echo "peak_later_v = $&m_later_v"

* second strike inside the hold, at the release, mid-guard and at the guard's end
foreach gap 1 2 3 4
  if $gap = 1
    set name = hold
    let t_value = ($t_first + $release) / 2
  end
  if $gap = 2
    set name = release
    let t_value = $release
  end
  if $gap = 3
    set name = mid_guard
    let t_value = ($release + $guard) / 2
  end
  if $gap = 4
    set name = guard_end
    let t_value = $guard
  end
  set t_second = "$&t_value"
  let t_value = $t_second + 7u
  set t_end = "$&t_value"
  let t_value = $t_second + 7u + 10n
  set t_stop = "$&t_value"
  if $gap = 3
    let t_value = $t_second + 100u
    set t_after = "$&t_value"
    let t_value = $t_second + 100u + 10n
    set t_stop = "$&t_value"
  end
  alterparam tsecond = $t_second
  reset
  if $gap = 3
    * on to the latch figure, 100 us after the second strike; a 20 ns step limit moves the peak
    * by under 1 mV against 5 ns, and the rail is at rest long before the current is read
    tran 1n $t_stop 0 20n
    meas tran m_after_a find i(vclamp) at=$t_after
    let excess_na = 1e9 * (m_after_a - 2 * $idle)
    echo "after_excess_na = $&excess_na"
  else
    tran 1n $t_stop 0 5n
  end
  meas tran m_hv2_v find v(hv2) at=$t_idle
  if m_hv2_v < 1990
    echo "error: the HBM capacitor stood at $&m_hv2_v V before the strike, not 2 kV"
    quit 1
  end
  meas tran m_second_v max v(vdd) from=$t_second to=$t_stop
  let gate_share = v(xdut.gate) / $rail_v
  meas tran m_gate_end find gate_share at=$t_end
  meas tran m_rc_min min v(xdut.xdetect.rc)
  let rc_below = v(vdd) - v(xdut.xdetect.rc)
  meas tran m_rc_below min rc_below
  echo "peak_{$name}_v = $&m_second_v"
  if m_second_v > $worst_v
    set worst_v = "$&m_second_v"
  end
  if m_gate_end > $gate_end
    set gate_end = "$&m_gate_end"
  end
  if m_rc_min < $rc_min
    set rc_min = "$&m_rc_min"
  end
  if m_rc_below < $rc_below
    set rc_below = "$&m_rc_below"
  end
end

let gate_end_pct = 100 * $gate_end
echo "second_peak_v = $worst_v"
echo "gate_end_pct = $&gate_end_pct"
echo "rc_min_v = $rc_min"
echo "rc_below_rail_v = $rc_below"
.endc
.end
