# esd_clamp

A low-leakage supply-pad ESD power clamp for a SKY130 wearable patch. It holds a coin-cell rail of 1.6 to 3.6 V through a 2 kV human-body-model strike while leaking nanoamps, from -20 to 85 C. An RC detector sees the fast edge of a strike and, through a three-inverter driver, turns on a two-device stacked NMOS shunt built from g5v0d10v5 devices. At rest the top gate of the stack sits at half the rail, set by a ladder of long, minimum-width diode-connected NMOS in isolated p-wells, so that each device holds only half the rail from drain to gate (the GIDL-reduction technique of "45pW ESD Clamp Circuit for Ultra-Low Power Applications", Section II). A matched MIM pair keeps that bias during a strike on an unpowered chip. A level shifter lets a 1.8 V self-test sequencer fire the clamp, and a replica slice of the stack with a Schmitt trigger tells the sequencer that the stack conducted and then let go.

```
 vdd ─┬──────────────┬──────────────────┬──────────────────────────────┐
      │              │                  │                              │
 ┌────┴──────┐ det_n ┌┴───────┐  gate   ┌┴──────────────────────────┐   │
 │ rc_detect ├──────►│ driver ├───┬────►│ shunt                     │   │
 └────▲──────┘       └────────┘   │     │  shunt_core: stack, ladder│   │
      │ inj_n                     │     │  bias_caps: MIM pair      │   │
 ┌────┴────────┐                  │     └──────┬──────────────┬─────┘   │
 │ level_shift │◄── test          │        vss ┴         bias │         │
 │ pull-downs  │◄── rst_n clk start                           │         │
 └─────────────┘       ▲          │     ┌──────────────┐      │         │
                 ┌─────┴──────────┴┐◄───┤ status_sense │◄─────┴─────────┘
                 │ clamp_selftest  │    │ replica,     │ gate, bias, vdd
                 │ (logic, vccd)   │    │ Schmitt      │
                 └─────────────────┘    └──────────────┘
```

## Results

Figures from `signoff run signoff/esd_clamp.toml` (the run that `make test` makes), on the schematic netlists with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. "Worst" is the worst value over the corners, temperatures, supplies and mismatch samples that the row asks for.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| leak_typ: rail current, 3.3 V, 27 C, typical | at most 5 nA | 2.19 nA | tt | schematic |
| leak_hot: rail current, 3.6 V, 85 C, fast | at most 500 nA | 162 nA | ff_hot | schematic |
| strike_peak: peak rail, 2 kV HBM, unpowered rail | at most 7.0 V | 5.30 V | ss_cold, 85 C | schematic |
| function_typ: the same at typical | at most 7.0 V | 4.94 V | tt | schematic |
| ramp_current: peak shunt current, 0 to 3.6 V in 20 us | at most 2 mA | 0.30 mA | ff_hot, 85 C | schematic |
| bias_window: bias node, 2.5 to 3.6 V, 0 to 85 C, 30 mismatch samples | 40 to 60% | 49.27 to 50.75% (3 sigma) | ss_cold, 85 C, 2.5 V | schematic |
| bias_startup: bias node 100 us after power-up | 40 to 60% | 47.9% | ss_cold, -20 C | schematic |
| test_current: shunt current in test mode, 3.3 V, slow, -20 C | at least 20 mA | 357 mA | ss_cold, 3.3 V | schematic |
| test_pass: sequencer reports pass | 1 | 1 | ss_cold, 3.3 V | schematic, RTL in d_cosim |
| model_agreement: model against transistors, strike peak | within 0.3 V | no bench yet | | |
| seq_bench, seq_reset: sequencer testbench and reset test | 0 | no bench yet | | |
| seq_setup_slack, seq_hold_slack, seq_route: sequencer flow | 0 or more, 0 | no bench yet | | |
| gidl_ratio (stretch): leakage below one plain shunt | at least 5 | 1.74 | tt, 3.6 V, 85 C | schematic |
| bias_recovery (stretch): bias node 1 ms after a strike | 40 to 60% | 49.99% | tt, 3.3 V | schematic |
| standby_logic_current (own): `vccd` current, tester pins open | at most 5 nA | 0.22 nA | ff_hot | schematic |
| standby_open_pins (own): open pin with 10 nA of pad leakage | at most 0.1 V | 5.8 mV | ss_cold | schematic |

The figures come from one run of `.ci/run` on a clean clone of this checkout, 8 cores, 33 s in all. The gidl_ratio lands near the 2.5 that the kit models allow, because their idle current is subthreshold conduction and not GIDL. The last two rows belong to this project and guard the standby case of the open tester pins.

The rows without a figure have no bench yet. They, the missed stretch row and the review budgets that are still missed are listed in `signoff/pending` with their reasons. CI prints that list.

## Pins

| Pin | Domain | Function |
|---|---|---|
| `vdd`, `vss` | rail, 1.6 to 3.6 V | protected rail and its ground |
| `vccd` | logic, 1.62 to 1.98 V | supply of the sequencer and of the logic side of the level shifter and status sense; may be absent while `vdd` is up |
| `test` | logic, in | high fires the clamp through the level shifter (0.36 A from a 3.3 V tester rail at ss, -20 C) |
| `rst_n`, `clk`, `start` | logic, in | sequencer pins from the tester, each held low inside the IP by a weak pull-down gated by `vccd` |
| `status` | logic, out | high while the replica slice conducts, 0 when `vccd` is absent |

The sequencer `clamp_selftest` (rtl/) raises `test` on a rising `start`, checks that `status` rises within 4 cycles and stays for 4, drops `test`, and passes if `status` falls within 20 cycles of a 1 MHz clock. Its verdict is held on `done` and `pass`.

## Tools

The project needs, on the machine:

- `signoff`, the sign-off command, which runs every bench at every corner and holds each figure to the limits in `signoff/esd_clamp.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE `d_cosim`, and Icarus Verilog 13, for the self-test run.
- The sky130A PDK under `$PDK_ROOT`.
- Python 3 for the figure script and its tests.

## Use

```
make sim     # the strike bench at the typical corner
make test    # what CI runs: unit tests, the whole sign-off run, the pending list
make bench BENCH=leak CORNER=ff_hot
```

Benches are plain ngspice decks in `benches/` (whole clamp) and `benches/blocks/` (one block each, run while designing). `benches/figures.py` gives the figures that plain `.meas` cannot (edge counts and the worst of several runs), and `tests/` holds its tests. The design review is in `doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.rst`.
