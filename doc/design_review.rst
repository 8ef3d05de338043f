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
