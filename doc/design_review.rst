Design review
=============

The plan was worked through by readers who had no part in it, with the
requirements and the plan alone, by hand calculation and a few single-device
and ladder DC runs of the kit models. Each finding below was fixed in the plan
before design work, and no requirement was eased. The last column names the
row or bench figure that watches for the failure now. A second reading of the
plan added SR1, which one ngspice run of a kit cell confirmed. Its fix adds two
pins to the top cell.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - fatal
     - Ladder bodies on ``vss``. Body effect hands the upper devices more of
       the rail, so ``bias`` sits at 27 to 43% of the rail, and a six-device
       ladder carries about 1 fA at ss, 0 C, 2.5 V, which is no more than
       gmin. A top gate near 1 V at ss_cold then also loses the test current.
     - Every ladder device sits in its own isolated p-well in a deep n-well at
       ``vdd``, with its body on its own source. The p-well to deep n-well
       diodes are in the netlist.
     - bias_window, bias_startup; the bias block bench prints the ladder
       current
   * - DR2
     - serious
     - The kit models carry almost no GIDL at these voltages. The idle current
       of a g5v0d10v5 NMOS is subthreshold conduction, which the stack cuts
       only about 2.5 times, so a leakage budget built on a fivefold GIDL cut
       does not close.
     - The leakage budget rests on the bottom device's subthreshold current at
       its drain voltage near 1 V. The stack width is set from the strike and
       leak_typ together. gidl_ratio is expected near 2.5.
     - leak_typ, leak_hot; the gidl bench prints both currents
   * - DR3
     - serious
     - With the top device on, its gate capacitance (about 10 pF) pulls
       ``bias`` to 42% of the rail when the hold capacitors are 10 pF, and the
       strike peak lands at 6.8 to 7.6 V.
     - A matched MIM pair of about 18 pF each holds ``bias`` at 45% of the
       rail or more.
     - strike_peak; the strike bench prints the lowest ``bias`` share
   * - DR4
     - serious
     - The strike current rises at 0.3 A/ns into 20 to 30 pF of rail, which
       passes 7 V about 1.1 ns after the start. A driver that reaches 90% in
       10 ns is far too slow.
     - The shunt must carry 0.3 A within 1 ns of the strike's start at every
       corner.
     - strike_peak; the strike bench prints the turn-on time
   * - DR5
     - serious
     - An RC of 1 us lets the detector go after 350 to 400 ns while 40 to
       140 mA still flows. The rail then slews back up, the detector
       capacitor re-triggers the clamp, and the loop can chatter past 7 V.
     - RC near 2 us, release below 25 mA, one ``det_n`` edge. The ramp still
       closes with ``rc`` at 0.46 V against a 0.65 V threshold at ff_hot.
     - strike_peak; the strike bench prints the release current and the
       ``det_n`` edges
   * - DR6
     - serious
     - A status sense on ``gate`` reads high whatever the top device does, so
       a stack with ``bias`` at 30%, a shorted lower capacitor or an open top
       strap still reports pass.
     - The status comes from a replica slice of the stack, with its top gate
       on ``bias`` and its bottom gate on ``gate``, which only trips when the
       full stack would carry well over 20 mA.
     - test_pass; the planted fault that ties ``bias`` to ``vss`` must turn
       it into a fail
   * - DR7
     - serious
     - With ``vccd`` up and no tester, a flop can power up with ``test`` high
       and hold the clamp on, draining the coin cell.
     - A weak pull-down of ``rst_n`` inside the IP, ``test`` from a flop with
       asynchronous reset, and a ramp run with ``vccd`` up before the rail.
     - seq_reset; ramp_current over both supply orders
   * - DR8
     - serious
     - The shunt is weakest slow and hot (396 uA/um at ss, 85 C against 497 at
       ss, -20 C), and no corner ran ss at 85 C.
     - strike_peak, ramp_current and bias_startup also run at -20 C and
       85 C at every corner.
     - strike_peak at ss_cold, 85 C
   * - DR9
     - minor
     - A recovery run with ``uic`` strikes a rail that is still charging and a
       ladder that never settled. Without ``uic`` an ``.ic`` forces 1.3 A
       into the rail at the operating point.
     - The HBM capacitor is charged from a bench source through a large
       resistor and switched onto a settled 3.3 V rail at 10 us, with a
       stated maximum step.
     - bias_recovery
   * - DR10
     - minor
     - Test mode draws 0.4 to 0.6 A, and the release step can re-trigger the
       detector, so ``status`` may toggle.
     - The tester current goes into the datasheet's test conditions, and the
       selftest bench prints the ``status`` edges and the peak rail current.
     - test_pass, test_current
   * - DR11
     - minor
     - ``bias`` settles with a time constant near 50 ms at tt, so a leak bench
       that waits for every node wastes minutes.
     - Settling is judged by the rail current, with a ``.op`` cross-check.
     - leak_typ, leak_hot
   * - SR1
     - serious
     - In standby with ``vccd`` up and no tester, ``clk`` and ``start`` float
       as well as ``rst_n``. A sky130_fd_sc_hd input that drifts to mid-supply
       draws crowbar current (one clkbuf_1 at tt, 1.8 V: 3.2 uA with its input
       at 0.9 V, 5 pA with it low, in a single ngspice run of the kit cell),
       against a standby budget of tens of nanowatts, and the leak bench
       measured only the ``vdd`` current.
     - ``clk`` and ``start`` get the same weak pull-down as ``rst_n`` in
       level_shift, and the top cell carries both pins. The leak bench loads
       the open tester pins with kit input gates on ``vccd`` and prints the
       ``vccd`` current.
     - leak bench figures vccd_na and open_pin_max_v

Second round: the first cut, read and re-run
--------------------------------------------

The first cut's netlists and waveforms were read, and a few of its benches run
again with ``signoff sim`` on the schematic. The findings below changed the
detector, the driver, the status sense and the stack, and the revised plan was
read once more for limits, errors and mode changes by hand calculation. No
requirement was eased. Rows named here are the project's own unless they are
the specification's.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR12
     - serious
     - Strike on a live rail. ``det_n`` starts at the rail, so the detector
       PMOS keeps the full resting rail on its gate, and the 0.42/1 um
       pull-down trips only once the rail has about doubled. The loop
       ``rc``, ``det_n``, driver, shunt then rings with a period of a few ns,
       and the rail peaks at 8.47 V at tt (8.53 V at ff_hot).
     - The detector pull-down is 50/0.5 um against a 0.42/1 um pull-up, so it
       trips a few hundred mV above the NMOS threshold at any rail. A
       one-shot hold, coupled from the second driver stage (``on_n``, which
       sits at ``vss`` while the clamp is on) through 0.97 pF into a node
       returned to the rail through 3.75 MOhm, holds ``det_n`` low and always
       ends by itself.
     - powered bench: rows powered_peak, powered_coin_peak,
       powered_gate_edges, powered_coin_gate_edges, powered_no_latch,
       powered_coin_no_latch at every corner, at -20 and 85 C and on 1.6
       and 3.6 V rails;
       powered_hold bench: the mismatch rows powered_hold_mismatch_peak and
       powered_hold_mismatch_edges (30 samples at tt)
   * - DR13
     - serious
     - Release on a live rail. The held clamp pulls the rail under its
       supply, and a snap release lets it rise about 0.9 V in 2 ns, so
       ``rc`` follows and the detector fires again.
     - A re-fire guard: a falling-edge one-shot from the first driver stage
       (``fire``, 0.5 pF and 1.5 MOhm) turns on a 10 um NMOS that holds
       ``rc`` at ``vss`` for a few hundred ns after release. The last driver
       NMOS is weak, so ``gate`` falls only after the guard holds.
     - powered_gate_edges and powered_coin_gate_edges (one rise, one fall);
       the selftest bench's ``status`` edges (2)
   * - DR14
     - serious
     - ngspice drops res_xhigh_po's temperature coefficient, so at 85 C with
       low passives the silicon RC is about 0.65 of nominal and the bare
       detector would let go at 390 to 490 ns with 51 to 98 mA flowing.
     - The hold, not the bleed RC, sets the release. With a re-fire guard the
       release must also come below about 3 mA (see the design notes), which
       is tighter than the first budget of 25 mA.
     - ``make low_rc``: the unpowered strike at ff, 85 C, low passives, every
       detector resistor at 0.86 of its length, held by its own rows (release
       at least 600 ns, below 3 mA, one ``det_n`` edge), outside CI
   * - DR15
     - serious
     - A longer top device needs far larger hold capacitors (about 114 pF a
       side at L = 1.0 um).
     - Only the bottom device is lengthened (6,000/0.8 um, chosen from a
       sweep of idle current against the rail at 1.33 A). The top stays
       9,000/0.5 um and the pair stays at 28.5 pF a side.
     - strike_peak; the strike bench's lowest ``bias`` share; leak_typ,
       leak_hot
   * - DR16
     - serious
     - A falling rail pulls ``rc`` below ``vss`` through its capacitor. At
       ss_cold with a coin cell's 20 Ohm and 5 nH the bleed resistor's body
       then sees hundreds of volts, its resistance turns negative, and the run
       settles with ``rc`` near -1,700 V.
     - The guard NMOS's drain junction and channel hold ``rc`` above about
       -0.9 V, and the injection PMOS drain clamps it to the rail.
     - strike_rc_low, strike_rc_high, powered_rc_low, powered_rc_high,
       powered_coin_rc_low, powered_coin_rc_high
   * - DR17
     - minor
     - Device probes do not survive extraction, and the pad current reaches
       0.3 A at 1 ns by construction. The ladder's well junctions cannot be
       reached from a leaf on the core's four ports.
     - A 0 V source on the core's ``vss`` pin in ``shunt.spice`` carries the
       turn-on figure. The ladder's inner nodes are ports of shunt_core, and
       their junctions sit in the schematic-only leaf ladder_wells.
     - the strike bench's ``on_ns``; LVS of shunt_core
   * - DR18
     - minor
     - ``status`` reads high with ``vdd`` absent and ``vccd`` up, because the
       unpowered rail inverter leaves the output PMOS gate at 0 V (1.8 V at
       tt in the new block bench, before the fix).
     - A rail-absent detector on ``vccd`` gates a NOR output stage low. It is
       skewed well above the output stage so that ``status`` does not glitch
       while the rail comes up.
     - status_dead_rail at every corner and at -20 and 85 C
   * - DR19
     - minor
     - The recovery bench fed 20 uA into the rail after its switch closed,
       because the HBM capacitor stayed tied to its 2 kV source.
     - The capacitor is charged by ``.ic`` behind the open switch.
     - recovery and powered benches
   * - FC4
     - serious
     - Idle current was set by sizes chosen for the strike alone: at tt the
       stack drew 1.75 of 2.19 nA and the driver's 400 um stage-2 NMOS
       0.26 nA.
     - Bottom device at L = 0.8 um; the stage-2 NMOS at 300/1.0 um and the
       last PMOS at 3,000 um, so each stage drives a fan-out of a few. The
       ``baseline`` bench prints the idle current of a plain one-device clamp
       sized for the same worst strike next to the clamp's.
     - leak_typ, leak_hot; the stretch row baseline_ratio at tt and ff_hot
   * - FC5
     - minor
     - The hold pair (28.5 pF a side, 28,200 um2 of MIM) does not fit over
       the drawn core.
     - The core's straps stay on met1 and met2, so the pair can later sit
       over it on met3 and met4. Both areas are stated in the README.
     - listed in ``signoff/pending`` until the floorplan
   * - FC8
     - minor
     - Review budgets missed by the first cut: 11 ``det_n`` edges after an
       unpowered strike, 6 ``status`` edges at the test release, turn-on
       1.36 ns. The hold must not stop the test release.
     - Settled by the hold and guard.
     - the strike bench's ``det_n`` edges and ``on_ns``; test_pass and the
       selftest bench's ``status`` edges

Third round: the model, the testbench and the flow
--------------------------------------------------

The model, its extraction, the sequencer's testbench and reset test, the flow
and the planted faults were read by a reader who had no part in them, with
the requirements and the plan, and broken by runs: the model bench on copies
of the tree with a circuit slip, 23 mutants of the sequencer's RTL against the
testbench, strike runs of the model at five solver steps, extractions from
broken decks, and timing probes of the routed sequencer. MR3 came from the
testbench's own first runs. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MR1
     - serious
     - The model read its on-state table, taken with the gate at the rail, at
       the gate voltage, so a lagging gate counted as a low rail. With the
       driver's last pull-up drawn at 300 um in place of 3,000 um (a copy of
       the tree, tt), the transistors peaked at 5.417 V and the model at
       5.884 V, an error of 0.467 V. With the nominal driver the gate tracks
       the rail, so the agreement only checked the DC table.
     - The stack table runs over rail and gate (a nested DC sweep, 561
       points), and the gate is charged by the driver's last-stage current,
       itself a table. The bench prints the first edge of both
       (``edge_error_v``). The slow-driver copy now agrees to 0.3 mV on the
       peak and 0.26 V on the first edge.
     - model_agreement; the model bench's ``edge_error_v``
   * - MR2
     - minor
     - The model's strike held the clamp for the powered test pulse's hold
       (3.61 us at tt), where the transistors let go after an unpowered
       strike at 2.09 us (1.45 us against 2.27 us at ss_cold).
     - The unpowered hold comes from the edge deck, read on the hold
       inverter's output, and the strike uses it when the rail was down
       before the edge. The bench prints both release times.
     - the model bench's ``model_release_us`` and ``spice_release_us``
   * - MR3
     - serious
     - The sequencer passed on the first low sample of ``status`` after
       ``test`` dropped, so a clamp whose release fires the detector again
       (DR13's cycling) was reported good: pass 3 cycles after ``test``
       dropped in the testbench's ``refire`` case.
     - FALL passes only once ``status`` has stayed low for three cycles and
       fails if it is high when the release budget has run out.
     - seq_bench (the ``refire`` case); the fault fall_status_inverted
   * - MR4
     - minor
     - After MR3 the header of the planted logic fault named the wrong
       branch as the one it copies.
     - Header corrected to the HOLD branch.
     - the fault fall_status_inverted, run by ``signoff run``
   * - MR5
     - minor
     - At 1.6 V the ss cells are slower for setup at -40 C than at 100 C, by
       0.36 ns, so the flow's slow corner is not the slowest for setup.
     - None needed: the setup slack is 66 ns at a 100 ns clock, ten times
       faster than the tester's.
     - seq_setup_slack

Fourth round: the second strike and every block drawn
-----------------------------------------------------

The landed clamp was run against a second strike on a live rail, and the plan
for drawing every leaf was read by hand. Findings DR20 to DR25 come from that
reading. Findings FR1 to FR6 came up while the repair was built and the
leaves were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR20
     - fatal
     - A second 2 kV strike on a live rail fed through 10 Ohm lands while
       the re-fire guard holds ``rc`` at ``vss`` and is not seen: 11.3 to
       13.7 V at tt (3.3 V rail, gap 2.8 to 3.0 us), 12.7 V at ss_cold.
     - The guard gives way to a strike by its slew. Its gate ``clear`` sits
       on a diode-connected 1/0.5 um NMOS that the 30 um guard NMOS mirrors,
       and the inverter that drives it draws from ``reserve``, a node that
       trails ``vdd`` by about 0.5 us. The second peak is 4.41 to 6.35 V
       over every corner, temperature, rail and feed, at most 0.19 V over
       the first strike's (restrike bench, rc_detect and shunt_core
       extracted).
     - the restrike bench and the rows restrike_peak and
       restrike_coin_peak, at every corner, both temperatures and both ends
       of the supply range
   * - DR21
     - serious
     - A level trigger from the rail (a string of diode drops) cannot sit
       between the 3.6 V rail and 6.0 V over the corners, and one that idles
       within budget is far too slow for a strike.
     - No level trigger.
     - restrike rows; powered_no_latch
   * - DR22
     - serious
     - A guard that yields above a rail level adds that level to the
       detector's trip, and its pull-down is strongest when it should yield,
       since ``clear`` is driven from ``vdd``.
     - The guard's current is bounded by its mirror and not by its gate
       voltage, and the guard device is 30 um wide, so it stays the clamp
       of ``rc`` below ``vss`` (-0.87 V at worst in the restrike runs).
     - restrike rows; strike_rc_low, powered_rc_low
   * - DR23
     - serious
     - The drawn core's ``gate`` and ``bias`` rails were 1.2 um of met1 fed
       from one end, about 29 Ohm over 278 um, or about 0.2 ns at the far
       end of the 15 pF bottom gate.
     - Both rails are 9 um of met1, 3.9 and 4.0 Ohm end to end (about
       30 ps at the far end), stated beside the drawing and labelled at
       both ends. Extraction is capacitance only, so the far-end label reads
       the same node as the near one and the hand figure stands for the
       resistance. The driver's ``on_n`` (2.4 Ohm) and ``gate`` (0.6 Ohm)
       straps are stated the same way.
     - strike bench turn-on; signoff run of the core and the driver
   * - DR24
     - serious
     - A flat extraction of the drawn top has no core sense source and
       renames inner nets, so inner-net rows cannot run on it.
     - The top configuration will hold only rows read at pins and bench
       sources.
     - the top configuration, with the top level
   * - DR25
     - serious
     - A fixed grid of second-strike gaps fine enough for the guard's window
       is about 40 runs a case, hours of CI on the extracted core.
     - The restrike bench measures the release and the guard's end at its
       corner in a first run (which also lands a second strike 7 us after
       the first) and lands four more at offsets from them. Only the
       mid-guard run goes on 100 us for the latch figure. Each run takes one
       feed, so the 24 cases of a sign-off spread over the cores.
     - restrike bench; ``make restrike_sweep``, the dense sweep of gaps
       outside CI
   * - FR1
     - minor
     - Once its wire loads left the schematic, the status sense's output on
       a dead rail rose from 35 to 73 mV on the schematic and to 0.139 V on
       the first drawing, over the 0.1 V row, by coupling from the rising
       ``vccd`` and ``absent`` tracks while every device is off.
     - A 2/2 um NMOS gate from ``status`` to ``vss`` and a ``vss`` track
       between ``status`` and those tracks: 55.8 mV extracted at ss_cold,
       -20 C.
     - status_dead_rail
   * - FR2
     - minor
     - The replica slice drawn as a true slice of the stack (25 um fingers)
       cannot be a six-hundredth of it.
     - Three top and two bottom fingers, a hundred-and-twentieth of the
       stack, with a 2.9 kOhm load that keeps the trip near 90 mA. The
       status sense idles 6 pA more at tt.
     - status_trip_current; replica_trip_current on the drawn status sense
   * - FR3
     - minor
     - The driver's own gate-lag row is set by the 1.6 V rail at ss_cold
       (2.67 ns extracted), so at 3.0 ns it would pass a driver four times
       slower at tt and ff_hot.
     - None in the row. The strike bench's turn-on (within 1 ns of the
       strike's start) watches the fast corners.
     - driver_gate_lag; the strike bench's ``on_ns``
   * - FR4
     - serious
     - On a live rail the hold pair and the core put about 60 pF on ``vdd``,
       so a second strike's first nanosecond slews only about 2.5 V/ns and
       pushes about 2.4 mA through the edge capacitor, two to three times
       the rail's return at release. A guard gate capped at two thresholds
       grew with the threshold at cold corners: 7.66 V at tt, -20 C.
     - The guard current is set by a one-diode mirror (30 to 1) from the
       inverter's PMOS on ``reserve``; a ratio of 10 let the coin cell's
       return re-fire the clamp at ff_hot, 85 C.
     - restrike rows; the refire_guard row of rc_detect alone;
       ``make restrike_sweep``
   * - FR5
     - serious
     - Drawn, the strike hold ran about 25% longer than the schematic, and
       at ff_hot, 85 C the unpowered strike's rail fell to 0.5 V before the
       hold ended, so ``det_n`` never released within the strike bench.
     - The hold resistor is 13 segments (3.25 MOhm) in place of 15; the
       unpowered release at ff_hot, 85 C is 2.27 us.
     - strike_peak, function_typ and strike_rc_low, whose strike runs are
       void without a release
   * - FR6
     - minor
     - Magic counts met4 over a MIM's capm as met3 to met4 coupling, which
       adds 4 to 5% to each drawn MIM (47 fF on the edge capacitor).
     - None. The detector and hold are sized with that in their extracted
       rows, and the hold pair's share row holds on the extracted netlist.
     - rc_detect and bias_caps configurations
   * - FR7
     - serious
     - With every leaf extracted the model's idle extraction at ss_cold read
       a rail current that swung in sign from step to step, and the planted
       hold-pair fault, typed in the schematic only, no longer reached the
       extracted netlist.
     - The idle current is read at the clamp's ground return, less the
       logic feed, and both readings are checked against each other. The
       fault now draws and types the quarter-size units together, and its
       entry rebuilds the layout.
     - model_agreement; the fault upper_hold_caps_quarter

Fifth round: a longer bottom device against the kit's own clamp
---------------------------------------------------------------

The clamp idled above the kit's RC clamp (``sky130_fd_io__top_hvclamp``),
so the plan to lengthen the stack's bottom device was read before the
resize. Findings DR31 to DR35 come from that reading. FR8 and FR9 came up
while the chosen point was built, and FR10 to FR12 in its clean-clone CI
runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR31
     - serious
     - The stack's schematic wrote each device as one nf instance, whose
       single body network read the strike peak 0.34 V under the extracted
       core, so a sweep on it would pick a core that misses 6.0 V drawn.
     - ``cells/shunt_core.spice`` is typed out by ``cells/stack.py`` from
       ``cells/stack_sizes.spice``, one instance a finger as drawn. On the
       old core it gave 5.936 V against 5.94 V extracted (strike,
       ss_cold, 85 C).
     - strike_peak, powered_coin_peak and restrike_coin_peak on the
       extracted leaves; the unit test that the generated core matches
       the committed one
   * - DR32
     - serious
     - A 90 pF gate cannot be up within 1 ns, so the turn-on time no
       longer says what it protects.
     - The strike bench prints the rail when the shunt first carries
       0.3 A (``on_rail_v``), 2.6 to 3.1 V over the corners against the
       5.5 V budget.
     - strike bench, every corner and temperature
   * - DR33
     - serious
     - Nine block benches and the GIDL bench kept their own stack devices,
       several of the first cut's size, so the driver's lag and the pair's
       share were judged on loads that no longer existed.
     - Every bench that loads or copies the stack includes
       ``cells/stack_sizes.spice``, and the replica is checked against it.
       The driver was resized on the true 400 x 25/2.25 um load.
     - driver_gate_lag (2.78 ns at ss_cold, extracted); bias_caps_share;
       the unit test that no bench writes a stack device of its own
   * - DR34
     - serious
     - A driver six times wider idles as much as the longer bottom device
       saves.
     - Lengthening the driver's two off devices missed the lag at every
       scale ("Driver lengths for idle current" in the design notes). The
       driver keeps its lengths and puts more gain in the stage-1 PMOS; it
       idles 0.075 nA at tt.
     - leak_typ, leak_hot, idle_vs_kit_typ and idle_vs_kit_hot
   * - DR35
     - serious
     - The core and driver could outgrow the top, and the netlist CI time.
     - ``make bottom_sweep`` counts both areas and the choice is the least
       that meets the idle and peak budgets. Drawn, the core is 69,636 um2
       and the driver 15,119 um2, with the hold pair over the core.
     - the bottom sweep's table in the design notes; the CI time in the
       issue's closing note
   * - FR8
     - serious
     - With 720 top fingers an unpowered strike drained the rail below 1 V
       before the thirteen-segment hold ended at tt and ff_hot, so the
       detector never released and the strike runs were void.
     - The hold is seven segments (1.75 MOhm); the strike releases at
       0.75 to 1.49 us over the corners and temperatures (clean-clone
       CI run on b077ea1).
     - strike_peak, function_typ and strike_rc_low, whose runs are void
       without a release
   * - FR9
     - serious
     - With the wider top device the planted quarter-size upper hold half
       no longer lifts the typical strike over 7.0 V (6.65 V at tt, 6.99 V
       at ss_cold, 85 C), though it pulls ``bias`` to 27% of the rail.
     - A whole-clamp row, strike_bias_share, holds the lowest bias share
       during the strike to the pair's own 45%; the normal clamp gives
       47.4 to 49.4%.
     - strike_bias_share; the fault upper_hold_caps_quarter
   * - FR10
     - serious
     - At -20 C the operating point failed at some points and ngspice fell
       back without an error to a transient op, which left the stack's
       middle and ``bias`` unsettled and lost every ``.ic``: HBM
       capacitors started at 20 to 200 V, and bias read 63% at ff_hot,
       1.6 V (CI run on cb97ce3).
     - HBM capacitors charged by a source through a switch, with a guard
       that stops the run below 1990 V; the fallback switched off in every
       whole-clamp bench; op settings for -20 C in the bias, powered and
       second-strike benches (design notes, "Operating point at -20 C").
     - every whole-clamp row at -20 C; the guard lines in the powered,
       recovery and restrike benches
   * - FR11
     - serious
     - 100 us after a strike on a live rail at -20 C the clamp still
       draws 4.4 to 5.1 nA, and the four no-latch rows miss by 0.02 to
       0.13 nA at ss_cold, 1.6 V: the stack's middle recharges through the
       top device in subthreshold, as 37 mV x C/t with C about 14 pF, a
       larger middle than the old stack's. Not a latch.
     - Open: a short recharge of the middle after the release is the
       remedy, not built; the rows stay in the pending list (design
       notes, "Stack middle still charging 100 us after a strike").
     - powered_no_latch, powered_coin_no_latch, restrike_no_latch,
       restrike_coin_no_latch
   * - FR12
     - minor
     - The second-strike bench read the re-fire guard as 5.2 ns at
       ff_hot, 85 C, 3.6 V through the coin cell's feed (107 to 353 ns
       elsewhere), so the strike meant for the middle of that guard landed
       2.6 ns after the release.
     - Open: the bench's reading of ``clear`` there is not examined; listed
       in the pending list.
     - restrike_coin_peak at that point
