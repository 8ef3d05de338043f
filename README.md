# esd_clamp

A low-leakage supply-pad ESD power clamp for a SKY130 wearable patch. It holds a coin-cell rail of 1.6 to 3.6 V through a 2 kV human-body-model strike while leaking nanoamps, from -20 to 85 C. An RC detector sees the fast edge of a strike and, through a three-inverter driver, turns on a two-device stacked NMOS shunt built from g5v0d10v5 devices. At rest the top gate of the stack sits at half the rail, set by a ladder of long, minimum-width diode-connected NMOS in isolated p-wells, so that each device holds only half the rail from drain to gate (the GIDL-reduction technique of "45pW ESD Clamp Circuit for Ultra-Low Power Applications", Section II). A matched MIM pair keeps that bias during a strike on an unpowered chip. A level shifter lets a 1.8 V self-test sequencer fire the clamp, and a replica slice of the stack with a Schmitt trigger tells the sequencer that the stack conducted and then let go. A real-number SystemVerilog model of the clamp, with its parameters taken from block benches at each corner, serves system simulation and the sequencer's testbench.

The user's description, with the electrical table over the corners (schematic and extracted side by side) and the main curves, is the datasheet, `doc/datasheet.rst`.

The patch's coin cell is always in place, so most strikes in the field land on a live rail. There the detector's edge capacitor falls with the rail as soon as the clamp pulls it back, so a bare RC detector would let go and fire again in a loop. The detector therefore carries a one-shot hold, timed from the second driver stage (`on_n`, which sits at `vss` while the clamp is on), that keeps the clamp steadily on for a few microseconds and always ends by itself (0.75 to 1.49 us after an unpowered strike over the corners and temperatures, strike bench; 0.75 to 2.03 us after a strike on a live rail over every corner, rail and feed, restrike bench). A second one-shot from the first driver stage (`fire`) holds the detector node `rc` at `vss` for 125 to 366 ns after release, so that the rail's return to its supply cannot fire it again, with a bounded pull-down that a second strike overruns. The same guard device clamps `rc` within a diode drop of `vss`.

```
 vdd ─┬──────────────┬──────────────────┬──────────────────────────────┐
      │              │                  │                              │
 ┌────┴──────┐ det_n ┌┴───────┐  gate   ┌┴──────────────────────────┐   │
 │ rc_detect ├──────►│ driver ├───┬────►│ shunt                     │   │
 │ hold,guard│◄──────┤        │   │     │  shunt_core: stack, ladder│   │
 └────▲──────┘fire,  └────────┘   │     │  ladder_wells, bias_caps  │   │
      │ inj_n on_n                │     └──────┬──────────────┬─────┘   │
 ┌────┴────────┐                  │        vss ┴         bias │         │
 │ level_shift │◄── test          │                           │         │
 │ pull-downs  │◄── rst_n clk start                           │         │
 └─────────────┘       ▲          │     ┌──────────────┐      │         │
                 ┌─────┴──────────┴┐◄───┤ status_sense │◄─────┴─────────┘
                 │ clamp_selftest  │    │ replica,     │ gate, bias, vdd
                 │ (logic, vccd)   │    │ Schmitt      │
                 └─────────────────┘    └──────────────┘
```

## Results

The tables below are from one run of `.ci/run` on a clean clone of commit b077ea1, made with an empty HOME and a copy of the shared lock beside it (8 cores, 104 min 18 s in all), which builds every layout and runs `signoff run` on `signoff/shunt_core.toml`, on each drawn leaf's own configuration and then on `signoff/esd_clamp.toml`. Every leaf but the schematic-only `ladder_wells` ran as its netlist extracted from its drawn layout; only the wires between leaves are estimated capacitors (signoff's table calls such a run "met on the schematic", since the top itself is not drawn). Every configuration of that run ended SIGNOFF PASS but `esd_clamp`, which met 38 of its 42 row items and missed only the four no-latch rows, by 0.02 to 0.13 nA at ss_cold, -20 C, 1.6 V (the project's rows below). Those four rows are now in `signoff/pending`, and the next run, on bdca479, which changes no circuit, bench or limit, is the green run of this issue: `.ci/run` on a clean clone of it with an empty HOME exited 0 after 77 min 35 s on 8 cores, with SIGNOFF PASS on the core and on every leaf and SIGNOFF OPEN on `esd_clamp`, whose only failures are those four pending rows. Its whole-clamp values are the same as those of the run on b077ea1, value for value (compared by `diff` of the two `values.csv`). The datasheet's table comes from a later clean-clone run on 98a6826 (exit 0, 105 min 59 s, the same verdicts), whose every row value in that table equals the one from bdca479. "Worst" is the worst value over the corners, temperatures, supplies and mismatch samples that the row asks for.

| Row | Limit | Worst | Where |
|---|---|---|---|
| leak_typ: rail current, 3.3 V, 27 C, typical | at most 5 nA | 0.465 nA | tt |
| leak_hot: rail current, 3.6 V, 85 C, fast | at most 500 nA | 30.5 nA | ff_hot |
| strike_peak: peak rail, 2 kV HBM, unpowered rail | at most 7.0 V | 5.69 V | ss_cold, 85 C |
| function_typ: the same at typical | at most 7.0 V | 5.07 V | tt |
| ramp_current: peak shunt current, 0 to 3.6 V in 20 us | at most 2 mA | 0.014 mA | ss_cold, -20 C |
| bias_window: bias node, 2.5 to 3.6 V, 0 to 85 C, 30 mismatch samples | 40 to 60% | 49.18 to 50.95% (3 sigma) | ss_cold, 85 C, 2.5 V |
| bias_startup: bias node 100 us after power-up | 40 to 60% | 54.3% (51.5% least) | ff_hot, 85 C |
| test_current: shunt current in test mode, 3.3 V, slow, -20 C | at least 20 mA | 307.7 mA | ss_cold, 3.3 V |
| test_pass: sequencer reports pass | 1 | 1 | ss_cold, 3.3 V, RTL in d_cosim |
| model_agreement: model against transistors, strike peak | within 0.3 V | 0.197 V (model 4.933 V, transistors 5.130 V) | ss_cold, -20 C |
| seq_bench: failed checks of the sequencer testbench around the model | 0 | 0 (14 cases) | model with tt parameters |
| seq_reset: unknown outputs after reset, in Icarus | 0 | 0 (4 seeds, 8 cycles in reset and 400 after) | |
| seq_setup_slack, seq_hold_slack: routed sequencer, slow and fast, 5% derate | 0 ns or more | 66.17 ns setup (slow), 0.138 ns hold (fast, `rst_n` removal) | routed layout |
| seq_route: routing DRC and antenna violations | 0 | 0 | routed layout |
| gidl_ratio (stretch): leakage below one device of the bottom device's size | at least 5 | 0.50 (clamp 17.04 nA, one 10,000/2.25 um device 8.52 nA) | tt, 3.6 V, 85 C |
| bias_recovery (stretch): bias node 1 ms after a strike | 40 to 60% | 54.2% | tt, 3.3 V |

The drawn core on its own (`signoff/shunt_core.toml`, kind analog) gives SIGNOFF PASS in the same run: no DRC error in KLayout or Magic, an LVS match in netgen, its planted fault caught by LVS, and core_bias_window at 49.39 to 50.58% (3 sigma of 30 samples) on the extracted netlist.

The project's own rows cover what the locked limits do not: the strike on a live rail, the second strike, the detector node's excursion, the status sense with the rail absent, the replica's mismatch, the standby case of the open tester pins, leakage and bias over the coin cell's whole range of rail and temperature, and the kit's own RC clamp beside this one. Each is held at every corner and at -20 and 85 C unless the table says otherwise, and the powered rows also on 1.6 and 3.6 V rails, since the coin cell may sit anywhere in that range at any process.

| Row | Limit | Worst | Where |
|---|---|---|---|
| idle_vs_kit_typ: the kit's RC clamp's idle current over this clamp's, 3.3 V, 27 C | at least 2 | 2.08 (0.943 against 0.454 nA) | tt |
| idle_vs_kit_hot: the same at 3.6 V, 85 C | at least 2 | 2.63 (80.1 against 30.5 nA) | ff_hot |
| idle_vs_kit_range (stretch): the same at 3.6 V, -20, 27, 55 and 85 C | at least 2 | 0.13 (0.0092 against 0.068 nA); met at 4 of 12 points | ss_cold, -20 C |
| powered_peak: 2 kV strike on a live rail fed through 10 Ohm | at most 7.0 V | 5.77 V | ss_cold, 85 C, 3.6 V rail |
| powered_coin_peak: the same through a coin cell's 20 Ohm and 5 nH | at most 7.0 V | 6.36 V | ss_cold, 85 C, 3.6 V rail |
| powered_gate_edges, powered_coin_gate_edges: bottom gate edges | at most 2 | 2 | every run |
| powered_no_latch, powered_coin_no_latch: clamp current 100 us after, less twice idle | at most 5 nA | **5.11 and 5.13 nA, missed**, pending | ss_cold, -20 C, 1.6 V rail |
| powered_hold_mismatch_peak, _edges: short powered run, 30 samples at tt | 7.0 V, 2 | 5.35 V, 2 | tt |
| strike_bias_share: lowest bias share during the unpowered strike | at least 45% | 47.4% | ss_cold, -20 C |
| strike_rc_low, powered_rc_low, powered_coin_rc_low: lowest `rc` | at least -1 V | -0.93 V | coin feed, ff_hot, -20 C, 3.6 V rail |
| strike_rc_high, powered_rc_high, powered_coin_rc_high: `rc` below the rail | at least -1 V | 0.00 V (never above the rail) | unpowered strike |
| status_dead_rail: `status` with `vdd` absent or ramping, `vccd` up | at most 0.1 V | 55.8 mV | ss_cold, -20 C |
| status_trip_current: stack current at which `status` rises, 30 samples | 40 to 160 mA | 82.96 to 87.40 mA (3 sigma) | tt |
| standby_logic_current: `vccd` current, tester pins open | at most 5 nA | 0.22 nA | ff_hot |
| standby_open_pins: open pin with 10 nA of pad leakage | at most 0.1 V | 5.8 mV | ss_cold |
| leak_range: rail current at 3.6 V, -20, 27, 55 and 85 C | at most 500 nA | 30.5 nA (0.059 nA least, ss_cold, -20 C) | ff_hot, 85 C |
| bias_rail: bias node on 1.6, 2.0, 2.5, 3.0 and 3.6 V rails, -20 and 85 C | 40 to 60% | 52.1% | ss_cold, -20 C, 1.6 V |
| restrike_peak: worst second 2 kV strike on a live rail fed through 10 Ohm | at most 7.0 V | 5.97 V | ss_cold, 85 C, 3.6 V rail |
| restrike_coin_peak: the same through the coin cell's feed | at most 7.0 V | 6.50 V | ss_cold, 85 C, 3.6 V rail |
| restrike_no_latch, restrike_coin_no_latch: clamp current 100 us after a mid-guard second strike, less twice idle | at most 5 nA | **5.06 and 5.02 nA, missed**, pending | ss_cold, -20 C, 1.6 V rail |
| baseline_ratio (stretch): a plain one-device RC clamp's idle current over this clamp's | at least 1 | 2.82 | tt |

The four no-latch rows miss by 0.02 to 0.13 nA at ss_cold, -20 C, 1.6 V, and read 4.39 to 5.13 nA at every corner and rail at -20 C. That current is not a latch. While the clamp is held, the bottom device pulls the stack's middle near `vss`, and after the release the middle recharges only through the top device in subthreshold. The middle then rises 37 mV for every e-fold of time and draws 37 mV x C/t, with C about 14 pF, at any corner and any width: in a probe on the powered deck of the run above (ss_cold, -20 C, 1.6 V) the current times the time since the strike stayed at 0.49 to 0.56 pC from 25 to 400 us. It falls as 1/t, and the middle is at rest some 30 ms after a strike at -20 C. The old stack, with a smaller middle, gave 2.74 nA. The remedy, a short recharge of the middle after the release, is not built. The design notes give the analysis ("Stack middle still charging 100 us after a strike").

Against the kit's own RC clamp (`sky130_fd_io__top_hvclamp` as the kit ships it, in the same deck, `kit_idle` bench), this clamp idles at under half its current at the leak rows' two points (tt, 3.3 V, 27 C and ff_hot, 3.6 V, 85 C), and at 55 and 85 C at tt and ff_hot. Cold it idles more than the kit's clamp (0.13 to 0.40 times at -20 C), because the kit's single 2,620/0.5 um device falls faster with temperature than this clamp's ladder, driver and detector. The stretch row idle_vs_kit_range prints that miss.

On a live rail the held clamp pulls the rail below its supply. It lets go 0.75 to 2.03 us after the strike (restrike bench, over every corner, rail and feed), and the rail is back within 5% of its supply 0.62 to 2.04 us after it (powered bench). The coin-cell peak of 6.36 V misses the 6.0 V budget of the design review, though not the row, and is listed in `signoff/pending`. It lies within the 0.1 V over the old clamp's 6.32 V that the resize allowed. After an unpowered strike the detector lets go once, 0.75 to 1.49 us after the strike, when the strike still feeds 0.09 to 8.2 mA (strike bench). When the shunt first carries 0.3 A of the unpowered strike, the rail stands at 2.64 to 3.10 V (strike bench, worst at ss_cold, 85 C), against the design review's 5.5 V. The detector's release with silicon's RC when hot, which ngspice cannot show because it drops res_xhigh_po's temperature coefficient, is run outside CI by `make low_rc`, last run before rc_detect was drawn (955 ns at 2.1 mA, one edge, peak 5.64 V). The corner crossings, also outside CI (`make crossings`), are in `doc/corner_crossings.rst`, from a run before the leaves were drawn and before the stack was resized.

### Second strike

A second strike may land at any moment after a first. The re-fire guard holds `rc` at `vss` after each release, so that the rail's return cannot fire the detector again: 124.5 to 365.8 ns in rc_detect's own sign-off (extracted, refire_guard), and 107 to 353 ns read in the whole clamp's `restrike` runs. It gives way to a strike by its slew. Its gate `clear` sits on a 1/0.5 um diode-connected NMOS that the 30 um guard NMOS mirrors, fed by an inverter that draws from `reserve`, a node that trails `vdd` by about 0.5 us, so the guard sinks a bounded current that a strike overruns and the rail's return does not. The `restrike` bench lands the second strike inside the hold, at the release, in the middle and at the end of the guard, and 7 us after the first, at offsets that its first run measures at the corner, through 10 Ohm and through the coin cell's feed, at every corner, -20 and 85 C, on 1.6 and 3.6 V rails. In the run above the worst second peak is 5.97 V through 10 Ohm and 6.50 V through the coin cell's feed (ss_cold, 85 C, 3.6 V, mid-guard), where the first strike alone peaks at 6.36 V. Over the 24 cases the second strike lifts the peak by at most 0.26 V over the first (ss_cold, -20 C, 3.6 V, 10 Ohm). At one point, ff_hot, 85 C, 3.6 V through the coin cell's feed, the bench read the guard as 5.2 ns, so its mid-guard and guard-end strikes there landed 2.6 and 5.2 ns after the release and the middle of that guard went untried; `signoff/pending` lists it. Before the repair a strike landed at the release peaked at 14.65 V (tt, -20 C, 10 Ohm).

`make restrike_sweep` lands the second strike every 100 ns, and every 25 ns over the guard, at tt, 3.6 V, -20 C (outside CI, about 10 minutes on 2 cores). Its table, "Second strike, dense sweep of gaps" in `doc/restrike_sweep.rst`, was last run on the old stack, with a worst of 5.86 V through 10 Ohm (a strike 100 ns after the first) and 6.14 V through the coin cell's feed (10 ns after the release); it has not been rerun on the resized stack.

### Idle current by block

The `idle_split` bench puts each block on its own 0 V sense source from the rail and takes the operating point with the logic supply up and the sequencer in reset (`signoff sim signoff/esd_clamp.toml idle_split`, once with `--corner tt` and once with `--corner ff_hot`, on commit bdca479, every drawn leaf extracted). No row reads it, so CI does not run it.

| Block | tt, 3.3 V, 27 C | ff_hot, 3.6 V, 85 C |
|---|---|---|
| shunt (stack, ladder, well junctions) | 0.296 nA | 19.0 nA |
| driver | 0.075 nA | 6.89 nA |
| rc_detect | 0.048 nA | 3.51 nA |
| status_sense | 0.011 nA | 0.73 nA |
| level_shift | 0.004 nA | 0.29 nA |
| total | 0.434 nA | 30.4 nA |

The longer bottom device cut the shunt's share from 1.03 to 0.30 nA at tt (idle_split on ae54227, the old stack), so the blocks around it now carry nearly a third of the idle current; the driver, which had to grow with the bottom gate, doubled its share. Against the budgets of 1.2 nA at tt and 80 nA at ff_hot, only the share outside the stack, ladder and driver misses its own 0.05 nA at tt (0.063 nA, most of it the 50 um detector pull-down), which `signoff/pending` lists.

### What the stack buys

The `baseline` bench builds a plain RC clamp from the same detector and driver with one nfet_g5v0d10v5 of 1,800/0.5 um, drawn one instance a finger like the extracted stack, and prints both idle currents from the same run. It was sized so that its worst unpowered strike peak equals the old stack's (5.93 V at ss_cold, 85 C), so it now peaks about 0.24 V over this clamp's 5.69 V; it has not been resized.

| Corner | Plain clamp | esd_clamp | Ratio |
|---|---|---|---|
| tt, 3.3 V, 27 C | 1.268 nA | 0.450 nA | 2.82 |
| ff_hot, 3.6 V, 85 C | 98.0 nA | 30.5 nA | 3.22 |

In the kit's models a g5v0d10v5 NMOS idles by subthreshold conduction, not GIDL. What the stack buys here is mostly the length of its bottom device (2.25 um), which the kit's models reward, and the half-rail gate adds little: measured against one 10,000/2.25 um device alone, the whole clamp draws twice as much at tt, 3.6 V, 85 C (gidl_ratio, 0.50). In silicon, where GIDL dominates when warm, the stack should gain more, but no figure here shows that.

### Block files

Each block has one schematic, one drawing script, its block benches and its own sign-off configuration. The stack's sizes live in one file, `cells/stack_sizes.spice`, which the core's netlist, the replica, the GIDL bench and every block bench that loads the stack take them from, and the baseline its finger. The top, `cells/esd_clamp.spice`, with `cells/shunt.spice` around the stack, is not drawn yet and is judged by `signoff/esd_clamp.toml` with every drawn leaf extracted.

| Block | Schematic | Layout script | Block benches | Sign-off configuration | Plot |
|---|---|---|---|---|---|
| rc_detect | `cells/rc_detect.spice` | `layout/rc_detect.py` | `benches/blocks/rc_detect.sp`, `rc_detect_ramp.sp`, `rc_detect_inject.sp`, `rc_detect_guard.sp` | `signoff/rc_detect.toml` | `doc/rc_detect_layout.png` |
| driver | `cells/driver.spice` | `layout/driver.py` | `benches/blocks/driver.sp`, `driver_lag.sp`, `driver_release.sp`, `driver_strike.sp` | `signoff/driver.toml` | `doc/driver_layout.png` |
| shunt_core | `cells/shunt_core.spice`, typed out by `cells/stack.py` from `cells/stack_sizes.spice` | `layout/shunt_core.py` | `benches/blocks/shunt_leak.sp`, `shunt_bias.sp`, `shunt_on.sp`; `benches/core_bias.sp` | `signoff/shunt_core.toml` | `doc/shunt_core_layout.png` |
| ladder_wells | `cells/ladder_wells.spice` | none, schematic only (see below) | none | judged within `signoff/esd_clamp.toml` | none |
| bias_caps | `cells/bias_caps.spice` | `layout/bias_caps.py` | `benches/blocks/bias_caps_share.sp`, `bias_caps_strike.sp` | `signoff/bias_caps.toml` | `doc/bias_caps_layout.png` |
| level_shift | `cells/level_shift.spice` | `layout/level_shift.py` | `benches/blocks/level_shift.sp`, `level_shift_supply.sp`, `level_shift_pulldown.sp` | `signoff/level_shift.toml` | `doc/level_shift_layout.png` |
| status_sense | `cells/status_sense.spice` | `layout/status_sense.py` | `benches/blocks/status_sense.sp`, `status_sense_trip.sp`, `status_sense_stack.sp`, `status_sense_dead_rail.sp` | `signoff/status_sense.toml` | `doc/status_sense_layout.png` |
| clamp_selftest | `rtl/clamp_selftest.sv` | `flow/run_flow.sh` (the kit's OpenROAD flow) | `tb/clamp_selftest_tb.sv`, `tb/clamp_selftest_reset_tb.sv`, `tb/seqbench.py` | `signoff/esd_clamp.toml` (seq rows) | none |

### Drawn blocks and area

Every leaf but the schematic-only `ladder_wells` is drawn by its own klayout.db script in `layout/`, which `make layout` runs into `build/gds/`. Layers, rule values and the drawing primitives that the scripts share are in `layout/sky130.py`. Each drawn leaf signs off alone in its own configuration of kind analog (KLayout and Magic DRC, netgen LVS, and its own row on its extracted netlist), and every whole-clamp row runs with all six drawn leaves extracted. Only the inter-block wire capacitors of `cells/esd_clamp.spice` are still estimates, until the top level is drawn.

| Block | Size (um) | Area (um2) | Own row, extracted | Fast nets, by hand |
|---|---|---|---|---|
| shunt_core | 322.39 x 216.00 | 69,636 | core_bias_window 40 to 60%: 49.39 to 50.58% (3 sigma) | bottom `gate`: a 9 um met1 rail between every two of the four bottom rows, 3.9 Ohm across a row, fed from both ends, far finger about 23 ps; `bias`: 4.0 Ohm end to end, 16 ps fed from both ends |
| driver | 148.36 x 101.91 | 15,119 | driver_gate_lag at most 3.0 ns into the 400 x 25/2.25 um bottom device: 0.82 (tt), 2.78 (ss_cold), 0.82 (ff_hot) | `gate` to the far finger 0.47 Ohm, 42 ps into 90 pF; `on_n` gate-lane rail 2.5 Ohm |
| bias_caps | 294.80 x 169.20 | 49,880 | bias_caps_share at least 45%: 48.41% worst (ss_cold, -20 C), 49.27% (3 sigma) | `vdd` spine 1.1 Ohm, `vss` spine 1.4 Ohm end to end, `bias` sheet 0.09 Ohm |
| level_shift | 10.17 x 40.56 | 412 | inj_release at most 25 ns: 10.9 (tt), 8.4 (ss_cold), 12.4 (ff_hot) | `inj_n` about 17 Ohm against its 500 kOhm pull-up |
| status_sense | 37.35 x 55.92 | 2,089 | replica_trip_current 40 to 160 mA at the 3.3 V test rail: 84.4 (tt), 99.5 (ss_cold), 74.4 (ff_hot) | `sense` 3.7 Ohm against its 2.1 kOhm load |
| rc_detect | 46.66 x 68.99 | 3,219 | refire_guard 100 to 1000 ns: 145.6 (tt), 365.8 (ss_cold), 124.5 (ff_hot) | `rc` about 5 Ohm, `det_n` 5.1 Ohm, `vdd` 4.4 Ohm, `vss` 5.8 Ohm end to end |

These figures come from each block configuration's `signoff run` in the clean-clone CI run on 98a6826, on the extracted layouts. Extraction is capacitance only, so the resistances in the last column are hand figures, written beside each drawing. The core's gate rails carry labels of the same net at both ends, and the driver feeds both, so an extracted run reads the same node at both ends.

The core holds the top device as 720 fingers of 25/0.5 um in two rows and the bottom device as 400 fingers of 25/2.25 um in four rows, with tap rows within the latch-up distance along every row and met2 strips sized for 1.3 A. It is 322.39 x 216.0 um, and the hold pair, drawn as 294.8 x 169.2 um (five rows of ten columns of 28 by 28 um MIM units in the order D ABBA ABBA D, 20 above `bias` (A) and 16 below it (B), with both halves' centroids on the middle of the array and dummies tied to `vss`), fits wholly over it on one MIM layer with 4 um clear of each end. The top level that places it there is not drawn yet, and `signoff/pending` lists it. The status sense's replica is a true slice of the stack, an eightieth of it: nine top and five bottom fingers of 25 um with the stack's lengths, with a 2.1 kOhm load that puts the trip near 86 mA.

![shunt_core layout](doc/shunt_core_layout.png)

![driver layout](doc/driver_layout.png)

![rc_detect layout](doc/rc_detect_layout.png)

Magic's sky130 rules extract no p-well to deep n-well diode and no substrate to deep n-well diode outside a photodiode. We keep those junctions in every whole-clamp run this way: the ladder's inner nodes are ports of shunt_core (labelled on metal), and the junctions sit in `cells/ladder_wells.spice`, a schematic-only leaf that `cells/shunt.spice` hangs on those ports.

## Pins

| Pin | Domain | Function |
|---|---|---|
| `vdd`, `vss` | rail, 1.6 to 3.6 V | protected rail and its ground |
| `vccd` | logic, 1.62 to 1.98 V | supply of the sequencer and of the logic side of the level shifter and status sense; may be absent while `vdd` is up |
| `test` | logic, in | high fires the clamp through the level shifter (0.31 A from a 3.3 V tester rail at ss, -20 C, 0.57 A at the first edge) |
| `rst_n`, `clk`, `start` | logic, in | sequencer pins from the tester, each held low inside the IP by a weak pull-down gated by `vccd` |
| `status` | logic, out | high while the replica slice conducts; low when `vdd` is absent or coming up, and 0 when `vccd` is absent |

The sequencer `clamp_selftest` (rtl/) raises `test` on a rising `start`, checks that `status` rises within 4 cycles and stays for 4, drops `test`, and passes if `status` falls within 20 cycles of a 1 MHz clock and then stays low for 3. Its verdict is held on `done` and `pass`.

## Model, testbench and flow

`model/esd_clamp_model.sv` is a real-number model of the clamp: idle current against rail and temperature, the stack's on-state current against rail and gate, the detector's coupling, trip, hold and re-fire guard, the driver's delay and the status sense's trip. `model/esd_clamp_strike.sv` solves the 2 kV strike network into the rail capacitance with a fixed 5 ps step. `model/extract_params.py` takes every parameter from short block decks at the corner it is run at (through the models and netlists that signoff hands it, with every drawn leaf extracted), so nothing in the model is typed in. The `model` bench runs the extraction, the model's strike in Icarus and the transistors' strike in ngspice in one run, and prints `peak_error_v`.

`tb/clamp_selftest_tb.sv` checks the sequencer around the model by its function (a good clamp, one that never conducts, one that never releases, one that fires again at the release, status chatter, status lost during the hold, a start while busy or held, a reset while busy, `vdd` or `vccd` absent, a stuck status and a stack too weak to trip the status sense), and `tb/clamp_selftest_reset_tb.sv` powers up with `rst_n` low and random inputs and counts unknown outputs. `tb/seqbench.py` runs both and prints `failures` and `unknowns`.

`flow/run_flow.sh` runs the kit's stock OpenROAD flow on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a 100 ns clock (ten times the tester's 1 MHz) and a 5% derate, and `flow/seqflow.py` reads the slacks and the route and antenna counts from its reports. The flow takes about 90 s on two cores. Its `violations` figure counts the router's DRC and the antenna check, as the row asks. The flow's own KLayout DRC of the GDS is not run, because its deck sets four threads, and the SPEF comes from the flow's one nominal RC corner. CI runs the sequencer as RTL in `d_cosim` in the selftest bench. `make selftest_gates` runs the same deck on the routed netlist on the kit's transistor-level cells instead (about 10 minutes, outside CI), and gives the same sequence, pass and test current.

## Tools

The project needs, on the machine:

- `signoff`, the sign-off command, which runs every bench at every corner and holds each figure to the limits in `signoff/esd_clamp.limits.toml` and `signoff/shunt_core.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE `d_cosim`, and Icarus Verilog 13, for the self-test run.
- Magic, netgen and KLayout, which signoff runs for DRC, LVS and extraction of the drawn leaves, and a Python with the `klayout` module (`$PYTHON_EXE`; `.ci/run` installs the module from PyPI where no such Python is found) for the layout scripts.
- The sky130A PDK under `$PDK_ROOT`.
- OpenROAD, Yosys (with its built-in `read_slang`) and OpenROAD-flow-scripts under `$FLOW_HOME`, for the sequencer's flow.
- Python 3 for the figure scripts, the model's extraction and their tests. The datasheet's plots (`make datasheet`, outside CI) need matplotlib, which the target installs from PyPI into a virtual environment under `build/` where the system's Python has none.

## Use

```
make layout     # build/gds/CELL.gds and doc/CELL_layout.png for every drawn leaf
make sim        # the strike bench at the typical corner
make test       # what CI runs: unit tests, the layouts, every sign-off run, the pending list
make bench BENCH=leak CORNER=ff_hot
make crossings  # block and whole-clamp benches at the corner crossings, outside CI (about 7 minutes)
make low_rc     # the unpowered strike with silicon's detector RC when hot, outside CI
make bench BENCH=model CORNER=ss_cold   # the model against the transistors at one corner
make flow       # the sequencer's flow alone, in build/flow
make selftest_gates   # the self-test on the routed gates, outside CI
make schematic  # every row's bench on the schematics, outside CI
make bottom_sweep   # the bottom device over width and length on the whole clamp's schematic, outside CI
make datasheet  # doc/datasheet_table.rst and doc/plots/ from the runs of make test and make schematic
```

Benches are plain ngspice decks in `benches/` (whole clamp) and `benches/blocks/` (one block each, run while designing). `benches/figures.py` gives the figures that plain `.meas` cannot (edge counts and the worst of several runs), and `tests/` holds its tests. `benches/baseline_clamp.spice` is typed out by `benches/baseline_clamp.py`. The design review is in `doc/design_review.rst`, the failures met while designing are in `doc/design_notes.rst`, and the corner crossings are in `doc/corner_crossings.rst`. The planted faults are `tests/faults/bias_to_vss.patch` (the bias pins tied to `vss`, caught by test_pass), `tests/faults/upper_hold_caps_quarter.patch` (the upper hold-pair units drawn and typed at a quarter of their area, rebuilt with `make layout` so that the extracted pair carries them, caught by strike_bias_share), `tests/faults/ladder_tap_contact.patch` (the ladder's well-tap contact left out of the layout, caught by LVS) and `tests/faults/fall_status_inverted.patch` (the sequencer's release check with its sense inverted, caught by seq_bench).
