esd_clamp datasheet
===================

esd_clamp is a supply-pad ESD power clamp for SKY130 that holds a coin-cell rail of 1.6 to 3.6 V through a 2 kV human-body-model strike while it idles at under half a nanoamp at 27 C, less than half of what the kit's own RC clamp draws. It protects the rail whether the cell is in place or not, and a 1.8 V self-test sequencer lets a production tester fire it and see it conduct and let go.

Function
--------

An RC detector sees the fast edge of a strike and, through a three-stage driver, turns on a stacked pair of nfet_g5v0d10v5 devices from the rail to ground. At rest the top gate of the stack sits at half the rail, set by a ladder of long, narrow diode-connected NMOS in isolated p-wells, so that neither device holds the full rail from drain to gate. A matched MIM pair keeps that bias while the clamp is on, also on an unpowered chip. A one-shot hold keeps the clamp on for 0.75 to 2.03 us once it has fired, so that a strike on a live rail does not make it cycle, and a second one-shot keeps the detector quiet for 125 to 366 ns after the release with a bounded pull-down, which a second strike overruns.

In test mode the sequencer raises ``test``, the level shifter pulls the detector node up and the clamp conducts. A replica slice of the stack drives ``status`` high once the stack carries well over the test-mode limit of 20 mA, and low again after the release.

.. code-block:: text

    vdd ──┬──────────────┬───────────────┬────────────────────────┐
          │              │               │                        │
    ┌─────┴─────┐ det_n ┌┴───────┐ gate ┌┴──────────────────────┐ │
    │ rc_detect ├──────►│ driver ├──┬──►│ shunt: stack, ladder, │ │
    │ hold,guard│◄──────┤        │  │   │ well diodes, MIM pair │ │
    └─────▲─────┘fire,  └────────┘  │   └───┬──────────────┬────┘ │
          │ inj_n on_n              │   vss ┴         bias │      │
    ┌─────┴───────┐                 │                      │      │
    │ level_shift │◄── test         │   ┌──────────────┐   │      │
    │ pull-downs  │◄── rst_n clk start  │ status_sense │◄──┴──────┘
    └─────────────┘        ▲        └──►│ replica,     │
                   ┌───────┴────────┐   │ Schmitt      │
                   │ clamp_selftest │◄──┤              │
                   │ (vccd)         │   └──────────────┘
                   └────────────────┘ status

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``vdd``
     - supply
     - 1.6 to 3.6 V
     - protected rail
   * - ``vss``
     - supply
     - 0 V
     - ground of the rail and of the logic
   * - ``vccd``
     - supply
     - 1.62 to 1.98 V
     - logic supply of the sequencer, level shifter and status output; may be absent while ``vdd`` is up
   * - ``test``
     - in
     - ``vccd``
     - fires the clamp while high
   * - ``rst_n``, ``clk``, ``start``
     - in
     - ``vccd``
     - tester pins of the sequencer, each held low inside the IP by a weak pull-down
   * - ``status``
     - out
     - ``vccd``
     - high while the replica slice conducts; low while ``vdd`` is absent or coming up

The sequencer ``clamp_selftest`` has its own ports ``test``, ``busy``, ``done`` and ``pass`` on the logic side. On a rising ``start`` it checks that ``status`` is low, raises ``test``, waits up to 4 cycles of a 1 MHz clock for ``status`` to rise, holds for 4 cycles, drops ``test`` and passes if ``status`` falls within 20 cycles. The verdict stays on ``done`` and ``pass`` until the next ``start`` or reset, and a ``start`` while ``busy`` is ignored.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Rail ``vdd``
     - 1.6 to 3.6 V (coin cell)
   * - Logic supply ``vccd``
     - 1.62 to 1.98 V, or absent
   * - Temperature
     - -20 to 85 C
   * - Strike
     - 2 kV human-body model (100 pF, 1.5 kOhm), on the unpowered rail or on a live rail fed through 10 Ohm or through a coin cell's 20 Ohm and 5 nH
   * - Test mode
     - 3.3 V tester rail able to give 0.6 A, 1 MHz clock

Corners are tt (3.3 V, 27 C), ss_cold (ss, 1.6 V, -20 C, low resistors and capacitors) and ff_hot (ff, 3.6 V, 85 C, high resistors and capacitors). Rows that hold at every corner also run at -20 and 85 C, and the powered-rail rows on 1.6 and 3.6 V rails.

Electrical characteristics
--------------------------

Every row of the specification and of the project, over the corners, temperatures, supplies and mismatch samples that the row asks for. The extracted columns come from the sign-off run, in which every drawn leaf (shunt core, detector, driver, hold pair, level shifter and status sense) is its netlist extracted from its layout, the ladder's well diodes stay a schematic, and only the wires between blocks are estimates. The schematic columns come from the same benches with every block as its schematic. A sampled row gives its 3 sigma range about the mean of 30 samples. The model and logic rows have no transistor netlist of their own to swap, and the model row's schematic column is the model against the schematic clamp. The generator is ``doc/datasheet.py`` (``make datasheet``), which writes this table and the plots below from the run folders. This table's extracted columns and the plots come from the ``.ci/run`` on a clean clone of commit 98a6826 (105 min 59 s on 8 cores, SIGNOFF PASS on the core and every leaf, SIGNOFF OPEN on esd_clamp), and its schematic columns from ``make schematic`` on the same commit. That target stops when its whole-clamp command reports a miss, so the core's bias bench on the schematic was run by its own ``signoff sim --schematic`` command. Some schematic cells read "not measured": make schematic does not run the second-strike bench, and on the schematic netlist three bias runs and the powered run at tt, -20 C, 3.6 V stopped in the operating point with an overflow in a detector resistor's model (listed in the project's pending list), so bias_window, bias_rail and the powered rows have no schematic column. In that run every row is met but the four no-latch rows, which miss by 0.02 to 0.13 nA at ss_cold, -20 C, 1.6 V (see Strike below) and stand in the project's pending list. The stretch rows are aims beyond the specification: gidl_ratio and idle_vs_kit_range are missed.

.. include:: datasheet_table.rst

Strike
------

The unpowered strike peaks within 20 ns, while the HBM current is at its height, and the clamp then holds until the hold runs out. The worst peak is at ss, 85 C, where the stack is weakest.

.. image:: plots/strike.png

On a live rail the held clamp pulls the rail below its supply, and the rail comes back within 5% of its supply at most 2.04 us after the strike (ff_hot, 85 C, 3.6 V, 10 Ohm feed). The bottom gate rises once and falls once in every powered run. 100 us after the strike the clamp draws less than twice its idle current at 85 C, but at -20 C it still draws 4.4 to 5.1 nA at every corner and rail, against the 5 nA that the no-latch rows allow over twice idle. That is no latch: while the clamp is held its bottom device pulls the stack's middle near ``vss``, and after the release the middle recharges through the top device in subthreshold, which draws 37 mV x C/t (C about 14 pF of junctions and overlaps) and falls as 1/t until the middle is at rest, some 30 ms after the strike at -20 C. A second strike during the re-fire guard peaks at most 0.26 V over the first (6.50 V through the coin cell's feed at ss, 85 C, 3.6 V).

Idle current and bias
---------------------

The idle current is the subthreshold current of the stack, the ladder, the driver and the detector, which rises 23 to 28 times from 27 to 85 C at 3.6 V. The plot carries the kit's own RC clamp, ``sky130_fd_io__top_hvclamp`` as the kit ships it (junction areas left at zero), beside this clamp at the same points (``kit_idle`` bench, same run). It idles 2.08 times this clamp's current at tt, 3.3 V, 27 C and 2.63 times at ff, 3.6 V, 85 C, the two points of the leakage rows, and 2.10 to 2.68 times at 55 and 85 C at tt and ff. At 27 C on a 3.6 V rail it idles 1.2 to 2.0 times this clamp's current, and at -20 C only 0.13 to 0.40 times, because its single 0.5 um device falls faster with temperature than this clamp's ladder, driver and detector. The bias node stays near half the rail over the whole coin-cell range.

.. image:: plots/idle_current.png

.. image:: plots/bias.png

The electrical table is followed by the clamp's idle current against a plain one-device RC clamp built from the same detector and driver, with a 1,800/0.5 um shunt sized for the old stack's worst strike peak of 5.93 V, about 0.24 V over this clamp's (the ``baseline`` bench, in the same run). In the kit's models a g5v0d10v5 NMOS idles by subthreshold conduction rather than GIDL, so the stack buys less here than it should in silicon, where GIDL dominates when warm.

Test mode
---------

On a 3.3 V tester rail at ss, -20 C the clamp carries 0.31 A while ``test`` is high, with 0.57 A at the first edge, so the tester's rail must give 0.6 A. ``status`` rises 11 ns after ``test`` and falls 0.75 us after it, and the sequencer raises ``done`` and ``pass`` 4.25 us after that, once ``status`` has stayed low for three cycles of its 1 MHz clock.

.. image:: plots/selftest.png

Area
----

The drawn shunt core is below, with every drawn leaf's area in the last table above. The core holds the top device as 720 fingers of 25/0.5 um in two rows and the bottom device as 400 fingers of 25/2.25 um in four rows. The MIM hold pair, drawn as 294.8 x 169.2 um, fits wholly over the 322.39 x 216.0 um core on met3 and met4 with 4 um clear of each end, but the top level that places it there is not drawn yet.

.. image:: shunt_core_layout.png

Model
-----

``model/esd_clamp_model.sv`` is a real-number model of the clamp for system simulation, with the ports ``vdd`` and ``vccd`` (reals, in volts), ``test`` in, and ``current`` (real, in amperes, drawn from the rail) and ``status`` out. It reads its parameters from the file named by ``+clamp_params=FILE``. Its equations follow the circuit: the idle current is an exponential in rail and temperature, the stack's on-state current is a table over rail and bottom gate with ``bias`` at its strike share, the driver charges the gate from a table of its last stage's current, and the detector node is the rail high-passed by its RC, with its trip, the one-shot hold, the re-fire guard and the level shifter's injection. ``model/esd_clamp_strike.sv`` solves the 2 kV network into the rail capacitance with a fixed 5 ps step.

Every parameter comes from short block decks that ``model/extract_params.py`` runs at the corner, on the same netlists as the rows (every drawn leaf extracted). The ``model`` bench then runs the model's strike in Icarus and the transistors' strike in ngspice in the same run, and prints the peak of each. In the sign-off run the peaks agree within 0.051 V at tt and 0.049 V at ff_hot. At ss_cold, -20 C the hold lets go while the strike still feeds a few milliamps, and the transistors' highest rail is the climb after the release, 5.13 V at 1.29 us, which the model does not follow; the peak error there is 0.197 V, inside the 0.3 V of model_agreement. On the schematics the same climb reaches 5.43 V and the error 0.47 V (the table's schematic column), over the row's 0.3 V; the row is judged on the extracted leaves, and the model's release after the rail climbs again is not yet modelled. The bench also prints the first edge of the rail, where the driver is still charging the bottom gate, and the release after the strike. These agree within 0.19 V and 0.002 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak, model / transistors (V)
     - First edge (V)
     - Release (us)
   * - tt, 27 C
     - 5.121 / 5.070
     - 3.270 / 3.381
     - 0.800 / 0.801
   * - ss_cold, -20 C
     - 4.933 / 5.130
     - 3.250 / 3.439
     - 0.645 / 0.645
   * - ff_hot, 85 C
     - 5.398 / 5.349
     - 3.184 / 3.329
     - 0.923 / 0.925

These come from the ``model`` bench of the sign-off run named under the electrical table, against the extracted leaves.

Two checks of the model against changes of the circuit were run on copies of the tree, at tt with the ``model`` bench, before the leaves other than the core were drawn and before the stack was resized, and have not been rerun. With the upper half of the hold pair at a quarter of its area (the planted fault, which strike_bias_share catches since the top device was widened), the extracted ``bias`` share falls from 0.46 to 0.22 and the rail capacitance from 20.4 to 12.2 pF, and the model peaks at 7.27 V against the transistors' 7.28 V. With the driver's last pull-up drawn at 300 um instead of 3,000 um, the model peaks at 5.42 V against the transistors' 5.42 V, and its first edge is 4.79 V against 5.04 V.
