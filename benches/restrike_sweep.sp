restrike_sweep: a second 2 kV HBM strike on a live rail, swept over its gap from the first
.include $ROOT/cells/shunt.spice
.include $ROOT/cells/esd_clamp.spice
.param tstrike = 2u
* the first run has no second strike; each landing run moves it with alterparam
.param tsecond = 1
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
save v(vdd) v(hv) v(hv2) v(xdut.gate) v(xdut.xdetect.clear) i(vclamp)

* Times are kept in control variables, because a vector made by let lives in the plot of the
* run before and is gone once the next run starts.
let t_value = t_strike + 50n
set t_watch = "$&t_value"
let t_value = t_strike + 8u
set t_first_stop = "$&t_value"
set t_first = "$&t_strike"
let t_value = t_strike - 0.1u
set t_idle = "$&t_value"
set rail_v = "$&supply_v"

* first strike alone: release and guard end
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
meas tran m_first_v max v(vdd) from=$t_first to=$t_first_stop
let gate_share = v(xdut.gate) / $rail_v
meas tran m_release_s when gate_share=0.45 fall=1 from=$t_watch
meas tran m_guard_s when v(xdut.xdetect.clear)=0.6 fall=1 from=m_release_s
let release_ns = 1e9 * (m_release_s - $t_first)
let guard_end_ns = 1e9 * (m_guard_s - $t_first)
let guard_ns = 1e9 * (m_guard_s - m_release_s)
echo "first_peak_v = $&m_first_v"
echo "release_ns = $&release_ns"
echo "guard_end_ns = $&guard_end_ns"
echo "guard_ns = $&guard_ns"
set release_gap = "$&release_ns"
set guard_gap = "$&guard_end_ns"

* landings
* The 100 ns grid runs from the first strike's start to 1 us past the guard's end, and the
* 25 ns grid from the release to the guard's end. Both are walked together in order of gap
* (pick 1 takes the next coarse gap, pick 2 the next fine one, pick 0 ends the sweep).
set coarse_step = 1
set fine_step = 0
let t_value = $guard_gap + 1000
set coarse_last = "$&t_value"
set landing = 0
set worst_v = 0
set worst_gap = 0
set pick = 1
dowhile $pick > 0
  let t_value = 100 * $coarse_step
  set coarse_gap = "$&t_value"
  let t_value = $release_gap + 25 * $fine_step
  set fine_gap = "$&t_value"
  set pick = 0
  if $coarse_gap <= $coarse_last
    set pick = 1
  end
  if $fine_gap <= $guard_gap
    if $pick = 0
      set pick = 2
    else
      if $fine_gap < $coarse_gap
        set pick = 2
      end
    end
  end
  if $pick = 1
    set gap = $coarse_gap
    let t_value = $coarse_step + 1
    set coarse_step = "$&t_value"
    * a fine gap on the coarse grid is not landed twice
    if $fine_gap = $coarse_gap
      let t_value = $fine_step + 1
      set fine_step = "$&t_value"
    end
  end
  if $pick = 2
    set gap = $fine_gap
    let t_value = $fine_step + 1
    set fine_step = "$&t_value"
  end

  * one run a landing, ended 0.5 us after it since the peak comes within a few ns
  if $pick > 0
    let t_value = $landing + 1
    set landing = "$&t_value"
    let t_value = $t_first + 1e-9 * $gap
    set t_second = "$&t_value"
    let t_value = $t_second + 0.5u
    set t_stop = "$&t_value"
    alterparam tsecond = $t_second
    reset
    tran 1n $t_stop 0 5n
    meas tran m_hv2_v find v(hv2) at=$t_idle
    if m_hv2_v < 1990
      echo "error: the HBM capacitor stood at $&m_hv2_v V before the strike, not 2 kV"
      quit 1
    end
    meas tran m_second_v max v(vdd) from=$t_second to=$t_stop
    echo "gap_{$landing}_ns = $gap"
    echo "gap_{$landing}_peak_v = $&m_second_v"
    if m_second_v > $worst_v
      set worst_v = "$&m_second_v"
      set worst_gap = $gap
    end
  end
end

echo "landings = $landing"
echo "worst_peak_v = $worst_v"
echo "worst_gap_ns = $worst_gap"
.endc
.end
