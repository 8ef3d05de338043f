Design failures and their fixes
===============================

Each entry is a failure met while bringing up the design, with what caused it
and what fixed it. Figures are schematic figures from ``signoff sim`` runs
of the block or whole-clamp benches named in each entry.

Ladder tap at 0% from the p-well diodes
---------------------------------------

The bias bench put ``bias`` at about 0% of the rail, with the first ladder
rung carrying 1.4 uA while the rung below it carried 27 nA. The ladder alone
tapped correctly (3.2 pA, exact sixths of the rail). The cause is the kit's
p-well to deep n-well diode, whose series resistance of 900e-12 Ohm is divided
by the instance area, so a real area of 16 um2 gives about 6e-11 Ohm. At that
conductance, double-precision round-off in the node voltages is already
microamps, and any high-impedance node that carries the diode is lost. KLU,
gmin stepping and nodesets gave the same wrong point. We keep the diodes with
a token area of 1e-9 um2 and put the well bottom into the perimeter at equal
zero-bias capacitance. The leakage left out is under a femtoamp per well at
27 C. The substrate to deep n-well diode keeps its real area, because both of
its pins are stiff nodes.

False operating point of the replica load
-----------------------------------------

The first selftest run took over 12 minutes. Its operating point showed the
replica load of status_sense at +17.7 V and -20.7 V inside a 3.3 V rail. The
load was a res_xhigh_po only 2 um long, so its voltage coefficient saw a steep
field and the model had more than one solution. The load is now drawn 2 um
wide and 14.5 um long for the same 15 kOhm, and the whole run takes under half
a minute. The replica still trips at 89.5 mA of equivalent stack current at tt
(status_sense_trip bench).

Stack too weak at 6,000 um
--------------------------

With both stack devices at 6,000 um the rail reached 6.33 V at 1.33 A at ss,
85 C (shunt_on bench), against a 6.0 V budget. Widening only the top device to
9,000 um gave 5.63 V, for 0.015 nA more idle current at tt, because the bottom
device alone sets the rest current. The replica's top device grew to 15 um to
keep a six-hundredth of the stack. Since the status sense was drawn, the
replica is three top and two bottom fingers of the stack's 25 um, a
hundred-and-twentieth of it.

Hold capacitors too small
-------------------------

With the wider top device, 18 pF and then 23.8 pF a side let its gate pull
``bias`` to 44.9% of the rail at ss_cold, where the capacitors are low. At
28.5 pF a side the lowest share during a strike is 45.4% (strike bench,
ss_cold).

Driver coupling against the power-up ramp
-----------------------------------------

A first driver used coupling capacitors on its inner nodes and a strong
detector pull-down, which cut the lag of ``gate`` behind a 5 V/ns edge to
0.2 V. The same capacitors act on a slow ramp, and at a low rail the devices
that are on at rest cannot charge them, so ``gate`` followed the ramp to
1.0 to 1.4 V and the stack drew up to 2 mA at ff_hot. The capacitors were
removed and the detector pull-down made weak (0.42/1 um), while the devices
that are on at rest were made strong, which costs no leakage. The unpowered
strike shows no peak penalty for this (4.94 V at tt).

Pull-down length out of the model bins
--------------------------------------

A 40 um long pull-down for the tester pins found no nfet_g5v0d10v5 model,
whose bins end at 20.2 um. At 20 um it draws 1.2 uA from a driven pin at
ff_hot and holds an open pin at 4.3 mV against 10 nA (leak bench).

Logic-supply leakage on a low rail
----------------------------------

On a 1.6 V rail with ``vccd`` at 1.98 V, the output PMOS of status_sense sits
with its gate only 0.38 V above its source and leaked 1.9 nA from ``vccd`` at
w = 2, l = 0.5 um. At w = 1, l = 1 um it leaks 0.089 nA, and the status delay
grew from about 3.5 to 6 ns.

Leak transient that never settled
---------------------------------

At tt the leak bench's transient read 0.72 nA after 200 ms with the logic
supply up and -0.63 nA with it off, against 2.19 nA from the operating point.
A negative idle current from a stiff rail is trapezoidal ringing on the large
hold capacitors at 2 ms steps, within the default current tolerance of 1 pA.
With Gear integration and abstol at 1e-15 A the transient settles to 0.09%
and agrees with the operating point to 0.01%. The same bench first read
6e-20 A from its ``.op``, because the PWL supply is 0 V at the operating
point. The supplies now carry a DC value equal to their final level.

Status glitch while the rail comes up
-------------------------------------

The first rail-absent detector of status_sense (0.42/1 um PMOS against a
1/0.5 um NMOS) let go at a rail of about 0.75 V, before ``idle`` had turned the
output PMOS off. With ``vccd`` up and the rail ramping, ``status`` glitched to
1.04 V at ff_hot (0.46 V at tt). The detector is now skewed well above the
output stage (1/1 um against 0.42/4 um), so it lets go between 0.82 and 1.06 V
of rail, and the glitch is 5 mV at most (status_sense_dead_rail bench).

Trapezoidal ringing on the status edge
--------------------------------------

In mismatch samples the status_sense_stack bench read ``status`` at 1.93 V on
a 1.8 V logic supply. The default trapezoidal integration rang on the fast
output edge. With Gear integration the overshoot is gone.

Baseline clamp narrower than 1,900 um
-------------------------------------

A single 0.5 um shunt narrower than about 1,900 um lets the rail pass 5.8 V at
ss_cold, 85 C, and ngspice then stops with a timestep too small (seen from
1,500 to 1,800 um). The baseline was sized by single strike runs instead of a
sweep: 1,900 um gives 5.64 V, 1,920 um 5.60 V (the stack's worst), 2,000 um
5.46 V.

Kit junction diodes as rail clamps
----------------------------------

The first clamps of ``rc`` and of the hold and guard nodes were the kit's
pw2nd and pd2nw diodes. With a real area, their series resistance (divided by
the area) gave a false operating point with ``hold_rc`` near 1e15 V. With a
token area of 1e-4 um2 the unpowered strike stalled with ``rc`` near -0.1 V,
and at 1e-9 um2 the forward current was throttled to 0.44 mA at 1 V. Those
nodes are now clamped by the junction and channel of off MOS devices: the
guard NMOS holds ``rc`` above -0.9 V at 4 mA, and the injection PMOS drain
clamps it to the rail.

Release current with a re-fire guard
------------------------------------

With the guard holding ``rc`` at ``vss`` after release, a release at 773 ns
with 7.1 mA still flowing (ss_cold, 85 C) let the rail climb to 9.0 V, because
the HBM capacitor's remaining charge then flows onto a rail that nothing
clamps. The rail after release is about the release voltage plus 1.1 kOhm
times the release current, so the release must come below about 3 mA, not the
25 mA of the first budget. The hold resistor went from 1.5 to 3.75 MOhm, which
releases at 0.96 mA or less.

Guard keyed on the wrong edge
-----------------------------

A guard fired by ``on_n`` rising also saw ``on_n`` follow the rail at the
start of a strike, which lifted ``clear`` to 1.7 V and fought the trigger. A
guard fired by ``gate`` falling engaged only once the rail had started back
up, and the coin-cell feed at tt then gave 6 ``gate`` edges. The guard is now
a falling-edge one-shot from ``fire``, two stages ahead of ``gate``, and the
last driver NMOS is weak so that ``gate`` falls only after the guard holds.
``rc`` peaks at 0.18 V or less at release.

Powered bench step and integration
----------------------------------

At a 50 ns maximum step the powered bench pumped the coin cell's 5 nH into a
false 13 V ringing 5 us after release, and with trapezoidal integration it
read 84 nA from the clamp 100 us after the strike. The supply current also
carried the open HBM switch's 2 nA, so the idle current read negative. The
bench now uses Gear at a 5 ns maximum step and reads the clamp through a 0 V
source.

det_n edges counted at start-up
-------------------------------

The strike bench counted 3 ``det_n`` edges at ff_hot, -20 C. They came from
``det_n`` following a rail below 0.5 V in the first nanosecond, not from a
re-fire. The share of ``det_n`` is now taken against the larger of the rail
and 1 V.

One multi-finger instance overstates the stack
----------------------------------------------

Extracted, the unpowered strike peaks 0.2 to 0.3 V higher than on the
schematic (5.93 V against 5.60 V at ss_cold, 85 C). The kit's model gives each
instance one 50 Ohm body network, which does not scale with ``nf``. In the
schematic's single nf=360 instance the impact-ionisation current lifts that
one body, and the device carries 13% more than 360 separate fingers at 5.5 V
(they agree at 2 V). The extracted netlist has one device a finger, so we
trust it, and the plain baseline clamp is written one instance a finger for
the same reason.

Finger width from the latch-up rule
-----------------------------------

Magic checks that every n-diffusion point lies within 15 um of a contacted
tap (LU.2), so the stack is drawn as 25 um fingers with a tap row at each
end. Longer fingers were ruled out from the rule, not by a run. The ladder's
butted tap first sat 0.29 um from the gate and gave 8 errors against poly.6.
The rung source is now 0.3 um long.

Overflow in the first Newton pass of the bias point
---------------------------------------------------

With the hold and guard chains in the detector, the bias bench voided 14 of
120 mismatch runs at tt (0 C, 2.5 V) with ``out of range for ^`` in the body
expression of a res_xhigh_po in the guard's 1.5 MOhm chain. The first full
Newton step from zero put that high-impedance node near 1e165 V. ngspice then
recovered by gmin stepping and reached the same point, but the run carries
an error. The bias bench now starts with gmin stepping (``noopiter``), which
still ends at gmin 1e-15, and all 120 runs converge.

Re-fire and ringing of the bare detector
----------------------------------------

The first cut had a bare RC detector, and three failures came from it. After
an unpowered strike ``det_n`` fired again once it let go (up to 11 edges at
ss_cold, 85 C), because the HBM capacitor still stood a few volts above the
rail. In test mode the rail's release step lifted ``rc`` back over the
threshold, so ``status`` gave 6 edges. On a live 3.3 V rail the strike peaked
at 8.47 V at tt, because ``rc`` fell with the rail once the clamp pulled it
back, the detector let go with about 0.5 A flowing, and it fired again about
95 ns later.

A six-transistor Schmitt trigger in place of the detector inverter was tried
on a scratch copy of rc_detect, through the whole-clamp benches at every
corner. With a weak feedback on its pull-up side and two 100 fF MIMs on its
inner nodes, it gave one ``det_n`` edge everywhere but ss_cold at 85 C (3),
a ramp peak of 0.014 mA at ff_hot, and a powered-rail peak of 7.11 V. But
``status`` then toggled 26 times at the test-mode release, against 6 with the
inverter, so it was not adopted. A strong pull-up feedback removed the test
chatter (2 edges) but held ``det_n`` low up to about 1.2 V on the power-up
ramp (4.9 mA at ff_hot) and did not release within 3 us at ff_hot, -20 C.
Because the powered-rail peak comes from ``rc`` collapsing with the rail, a
threshold on ``rc`` cannot cure it, with or without hysteresis. It needed a
hold with its own time constant. The one-shot hold and the re-fire guard now
in rc_detect settle all three: one ``det_n`` edge after an unpowered strike
(strike bench, every corner but ff_hot at 85 C, where the drained rail keeps
``det_n`` inside the counting band), two ``status`` edges at the test release
(selftest bench, ss_cold at 3.3 V), and a live-rail peak of 5.33 V worst
(powered bench, ff_hot at 85 C), all from the CI run with shunt_core
extracted.

Mismatch sample stopped in the short powered deck
-------------------------------------------------

Run on the schematics for the datasheet (``signoff sim`` with
``--schematic``), the short powered deck stopped in one of its 30 mismatch
samples (tt, sample 4) with a time step too small at the release, 4.82 us
into the run, on an inner source node of the status sense's rail inverter.
The extracted core had passed all 30 in CI. With a 2 ns maximum step in place
of 5 ns, Gear integration kept, all 30 schematic samples ran, with peaks of
5.079 to 5.084 V and two gate edges each. Trapezoidal integration also ran
all 30, but read the peak about 15 mV lower than Gear, so it was not adopted.

Model: turn-on without the gate charge
--------------------------------------

The model's first cut overshot to 4.95 V at 0.85 ns of the strike, where the
transistors reach 3.78 V. The bottom gate (about 15.7 pF) is charged from the
rail through the driver, and that charge is what turns the rail round before
the stack conducts. The model now draws the gate charge from the rail, and
times the gate's rise from 30% to 90% of the rail, because the unpowered gate
already sits at about a fifth of the rail by coupling.

Model: false re-trigger in the extraction deck
----------------------------------------------

The powered test-pulse deck of the extraction, at a 20 ns maximum step and
default tolerances, crossed the hold's regenerative release in 4 ns steps at
ff_hot. The gate dipped only to 83% of the rail, and the loop through
``on_n`` and the hold fired the hold again, so the clamp stayed on for a
second hold. At a 0.5 or 2 ns step, or with reltol at 1e-4, it lets go
cleanly. The deck now runs at reltol 1e-4, and the extraction fails if the
gate does not stay low after the release. Any bench that crosses the release
with a coarse step can show the same false re-trigger.

Model: re-fire at the test release
----------------------------------

Through the 0.5 Ohm tester feed, the rail steps back up by about 0.16 V when
the clamp lets go. The model's detector node followed that step past its trip
and fired again 3 ns later, so ``status`` rose twice, where the transistors
give one edge each way. The model now carries the circuit's re-fire guard
(``guard_s``, taken from the clear one-shot), which holds the detector node at
``vss`` after each release. The testbench's good-clamp cases check one
``status`` edge each way.

Model: idle operating point at ss_cold
--------------------------------------

At ss, -20 C the whole clamp's operating point gives 9 to 38 pA, not monotonic
from 1.6 to 3.6 V, and with abstol at 1e-16 and reltol at 1e-5 it found a
false point of tens of microamps. The extraction keeps the default tolerances
with gmin at 1e-15 and rejects any point where ``rc``, ``bias`` or ``gate``
lies outside the rails.

With the 1,120-finger core the sweep found false points again at ss_cold
even at those tolerances: at 1.6 V it read 3.5 mA, and from 2.0 or 2.3 V up
``bias`` sat below ``vss`` with currents of tens of microamps that changed
sign from step to step, whether the sweep ran up, down or in 0.1 V steps,
and with gmin stepping forced. With gmin at 1e-14 the sweep is clean at
every rail and both temperatures. That gmin adds some current of its own: at
tt it reads 23 to 52 pA above 1e-15 (0.26 against 0.24 nA at 1.6 V), and at
ss, -20 C, 1.6 V it reads 28 pA where the leak bench's 200 ms transient reads
22 pA. So the extraction uses 1e-14 only below 0 C, where the idle current is
tens of picoamps and no row reads the model's figure.

Sequencer: release passed on one low sample
-------------------------------------------

The first FALL state passed on the first low sample of ``status``. A clamp
whose release fires the detector again, the cycling that the re-fire guard
prevents, shows as ``status`` falling for about a microsecond and rising for
another hold. The testbench's ``refire`` case gave pass 3 cycles after
``test`` dropped. FALL now passes only once ``status`` has stayed low for
three cycles (``QUIET_CYCLES``), and fails if it is high when the 20-cycle
budget has run out.

Testbench traps in Icarus
-------------------------

Icarus 13 compares strings in a ``case`` statement wrongly. It prints
``VVP ERROR: %cmp/u operand width mismatch``, matches no branch, and vvp still
exits 0, so a bench can look clean with none of its cases run. The testbench
chooses its case with an ``if`` chain, and ``tb/seqbench.py`` counts any
``VVP ERROR`` or ``FATAL`` line as a crash. ``$isunknown`` on a concatenation
returned 1 with every bit known, so the first reset test counted 409 unknowns
on clean RTL. It now reduces a declared vector with XOR and compares against
X. A reset driven low at time 0 can race the first evaluation of the flops, so
the reset test drives it low at 1 ns with the clock stopped.

Kit flip-flops in ngspice
-------------------------

The routed sequencer on the kit's transistor-level cells gave a wrong sequence
at ss, -20 C and 1.62 V under default settings. Masters flipped at a sharp
clock edge, the synchronisers passed two stages in one cycle, and ``pass``
read 0. The kit's cell netlists carry no junction or wiring capacitance, and
at the default reltol ngspice steps over their internal edges. A six-flop
chain behind ``clkbuf_8`` showed the same, and Gear alone did not cure it.
The gate-level deck runs at reltol 1e-4 with Gear, which gives the RTL's
sequence cycle for cycle.

Flow report traps
-----------------

OpenSTA's ``check_setup`` returns 1 when it finds nothing wrong, so a test
written as ``if {$problems}`` fires on a clean design. The flow's route DRC
and antenna reports are empty files when clean, so the bench checks each
report's count against the router's last violation count and the last
ANT-0002 line of the route log. At 1.6 V the ss cells are slower for setup at
-40 C than at 100 C (0.36 ns on a 66 ns slack), so the flow's slow corner is
not the slowest one for setup.

Model: stack table above the rail on the schematic
--------------------------------------------------

Run on the schematics for the datasheet, the model's extraction stopped at tt
and ff_hot: the stack table's current fell (tt, 5.5 V rail and 6 V gate) or
flowed backwards (ff_hot, 0 V rail and 3.5 V gate) where the gate sat above
the rail. The schematic draws each stack device as one wide instance, the
extracted core as 600 fingers, and the two part ways only there. The driver
runs from the rail, so the gate never sits far above it. Those points of the
table now take the current at the highest gate step that the rail reaches,
and the checks hold everywhere else. The schematic model bench then gave
peak errors of 0.015 (tt), 0.052 (ss_cold) and 0.020 V (ff_hot).

Second strike blind during the re-fire guard
--------------------------------------------

A second 2 kV strike on a live 3.3 V rail fed through 10 Ohm peaked at
14.65 V at tt, -20 C, and 14.07 V at 85 C, when it landed at the first
strike's release (restrike bench, every leaf but rc_detect extracted). Landed
inside the hold or 7 us after the first strike it peaked at 4.84 to 5.31 V.
The cause was the re-fire guard. Its NMOS held ``rc`` at ``vss`` for about
360 ns after each release, and its gate ``clear`` came from an inverter on
``vdd``, so the pull-down grew with the strike and the detector never saw it.

On a live rail a strike does not slew as fast as on a dead one. The hold pair
and the core put about 60 pF on the rail, so the first nanosecond of a
second strike rises at about 2.5 V/ns and pushes about 2.4 mA through the
edge capacitor, only two to three times the rail's return at release. The
guard therefore needs a pull-down that is bounded as a current, not as a
voltage. Four attempts were run, the first three on scratch copies of the
cells:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Guard
     - Worst second peak
   * - landed
     - 10 um NMOS, gate ``clear`` from an inverter on ``vdd``
     - 14.65 V (tt, -20 C, 10 Ohm, at the release)
   * - 1
     - 20 um NMOS, ``clear`` clamped by two 2/0.5 um diode-connected NMOS
     - 14.94 V (tt, 27 C, 10 Ohm)
   * - 2
     - as 1 with 10/0.5 um diodes, and the ``clear`` inverter fed from a
       node ``reserve`` about 250 ns behind ``vdd`` (500 kOhm of
       res_xhigh_po and a 0.97 pF MIM)
     - 6.72 V at tt, 27 C, but 7.66 V at tt, -20 C and 7.16 V at ff_hot,
       -20 C (10 Ohm, mid-guard)
   * - 3
     - as 2 with the guard NMOS at 6 um
     - 6.28 V (ss_cold, 85 C, 3.6 V, coin feed, mid-guard); the coin
       cell's return lifted ``rc`` to 0.51 V at ff_hot, 85 C
   * - 4 (built)
     - ``clear`` on one 1/0.5 um diode-connected NMOS that the 30 um guard
       NMOS mirrors, inverter on ``reserve``
     - 6.26 V (ss_cold, 85 C, 3.6 V, coin feed, mid-guard), where the first
       strike alone peaks at 6.16 V; the coin cell's return lifts ``rc`` to
       0.31 V at ff_hot, 85 C

With two diodes the gate sits near two thresholds, so the guard's
overdrive is about one threshold and its current rises with the threshold
and the mobility at cold corners, where the detector also trips highest. A
one-diode mirror sets the guard current by the inverter's PMOS instead. A
mirror ratio of 10 let the coin cell's return at release re-fire the clamp at
ff_hot, 85 C (gate back to 58% of the rail), 20 held with ``rc`` at 0.50 V,
and 30 holds it at 0.31 V. A slower gate fall at release (the driver's last
pull-down at 4/1 um in place of 20/0.5 um) was also tried with attempt 2 and
made the release landing worse (8.90 V at tt, -20 C), since the gate was
still half on when the strike came. Attempts 2 to 4 were run with ngspice on
the restrike bench's netlist (shunt_core extracted, the other leaves as
schematics), landing the second strike at the release and in the middle of
the guard only, at the corners and feeds where each was expected to be
worst. The built guard's figures at every corner, rail and feed are those of
the restrike rows in the CI run.

Bench times lost between runs
-----------------------------

The first restrike deck computed each landing time with ``let`` and read it
after the next ``tran``. A vector made by ``let`` belongs to the plot that is
current at the time, so it was gone once the next run opened its own plot,
and the measures of every run after the first failed. The deck now keeps
every time in a control variable (``set``), which outlives the runs.

Status on a dead rail after the wire loads left
-----------------------------------------------

Once the status sense's estimated wire loads left its schematic, its output
with ``vdd`` absent and ``vccd`` rising rose from 35 to 73 mV on the
schematic, and to 0.139 V on the first drawing, over the 0.1 V row. The
rising ``vccd`` and ``absent`` tracks coupled onto ``status`` while every
device was still off. A 2/2 um NMOS gate from ``status`` to ``vss`` and a
``vss`` track between ``status`` and those tracks bring it to 55.8 mV on the
extracted drawing (ss_cold, -20 C, status_sense_dead_rail bench).

GIDL ratio out of reach in the kit's models
-------------------------------------------

The stretch row asks the clamp to idle at least five times below one plain
shunt of the bottom device's size (6,000/0.8 um) at 3.6 V, 85 C, tt. Three
attempts are on record, each from the gidl bench on that row's conditions:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stack
     - Ratio
     - Kept
   * - 1 (first cut)
     - top 9,000/0.5, bottom 6,000/0.5, schematic
     - 1.74
     - no, the idle current at tt and ff_hot was twice the budget
   * - 2 (landed)
     - top 9,000/0.5, bottom 6,000/0.8, core extracted
     - 1.03
     - yes, for the idle current
   * - 3
     - top 9,000/0.8, bottom 6,000/0.5 (lengths swapped), schematic
     - 0.57 (clamp 63.8 nA against 36.5 nA)
     - no, the strike peaks at 6.04 V at tt (5.42 V landed) because the
       longer top gate pulls ``bias`` to 42.5% of the rail

The cause is that in the kit's models a g5v0d10v5 NMOS idles by
subthreshold conduction, not by GIDL. The BSIM4 GIDL term with the tt model
card of the bin that a 25 um by 0.8 um finger uses (AGIDL = 5.06e-11,
BGIDL = 1.058e9 V/m, CGIDL = 4000 V^3, EGIDL = 0.8 V, TOXE = 11.6 nm) gives

  I_GIDL = AGIDL W (V_DS - EGIDL) / (3 TOXE) exp(-3 TOXE BGIDL / (V_DS - EGIDL)) V_DB^3 / (CGIDL + V_DB^3)

or 0.547 pA for the 5,990 um of effective width at V_DS = 3.6 V, and about
1e-19 pA at the 1.51 V that the bottom device holds inside the stack. The
term has no temperature dependence. One op of the plain device in the gidl
bench (tt, 3.6 V, 85 C, schematic, ``@m...[igidl]``) gives 0.548 pA, against
36.5 nA of drain current, so GIDL is about 15 parts per million of the idle
current. The stack then saves only what drain-induced barrier lowering gives
between 3.6 V and the 1.51 V of ``mid``: the stack itself draws 29.6 nA
against the plain device's 36.5 nA (shunt_leak bench, same conditions), and
the ladder, driver, detector and status sense bring the clamp to 35.5 nA.
The longer bottom device that keeps the idle current within budget has the
weaker barrier lowering, which is why the ratio fell from 1.74 to 1.03. The
row stays printed as missed.

Driver lengths for idle current
-------------------------------

Once the bottom device grew to tens of picofarads of gate, a driver wide
enough to charge it in time idled at several times the stack's own current,
nearly all of it in the two devices that sit off with the whole rail across
them: the stage-2 NMOS and the stage-3 PMOS. We first lengthened those two,
since off current per micrometre falls fast with length (at ff, 85 C, 3.6 V,
per 20 um: NMOS 756 pA at 0.5 um, 105 pA at 1 um, 42 pA at 2 um; PMOS 25.8 pA
at 0.5 um, 5.3 pA at 0.6 um, 2.2 pA at 0.8 um). Drive falls as fast at ss,
-20 C, 1.6 V (NMOS 610 uA at 1 um and 283 uA at 2 um; PMOS 241 uA at 0.5 um
and 126 uA at 0.8 um), and the lost drive had to be won back in width, whose
gate then loaded the stage before. Into a 480 x 25/2.5 um bottom device
(driver_lag block bench at ss_cold, schematic, against the 3.0 ns row) the
driver missed at every scale tried:

.. list-table::
   :header-rows: 1

   * - Stage-2 NMOS L
     - Stage-3 PMOS L
     - Lag (ns)
   * - 2 um
     - 0.8 um
     - 4.89
   * - 1.5 um
     - 0.7 um
     - 3.71
   * - 2 um
     - 0.5 um
     - 3.3 to 3.6
   * - 1 um
     - 0.6 um
     - 2.86 to 2.96, under 3.0 ns by too little to survive the layout

A five-stage chain with the long devices reached 2.76 ns but idled 83 to
134 nA at ff_hot. What worked was to keep the built lengths (1 um and 0.5 um)
and put more of the gain in stage 1, whose PMOS leaks about a hundredth of
the stage-2 NMOS per micrometre at tt. The driver is now twice a turn-on
sizing of 262.5 um at 1 um (stage-2 NMOS) and 3,000 um (stage-3 PMOS), with a
500 um stage-1 PMOS. Into the 400 x 25/2.25 um bottom device it gives 2.78 ns
at ss_cold (signoff run of driver on b542ce9, extracted). With a 600 um
stage 1 it idled at 0.075 nA at tt, 3.3 V, 27 C (idle_split bench on
fa2f4e5, every drawn leaf extracted), and at 2.33 times the sizing it gave
2.66 ns and 0.090 nA.

Hold pair share with the wider top device
-----------------------------------------

Doubling the top device to 720 fingers doubled its gate, which couples
``bias`` down at the strike's edge, and the 18-over-18 hold pair then let
``bias`` fall to 43.96% of the rail at ss_cold (bias_caps_share block bench,
schematic), under the 45% row. Moving two units from below ``bias`` to above
it (20 upper and 16 lower 28 x 28 um units, the same total area) restored
48.2% on the schematic and gives a worst of 47.93% at ss_cold, -20 C
extracted (signoff run of bias_caps on 739dae1). With only 360 top fingers
the same pair gives 50.58%.

Bottom device sweep
-------------------

The clamp idled above the kit's own RC clamp (1.14 nA against 0.94 nA at tt,
63.6 against 80.1 nA at ff_hot), because the bottom device, which sets the
rest current by subthreshold conduction, was only 0.8 um long. ``make
bottom_sweep`` runs the whole clamp's schematic, written one instance a
finger, over the bottom device's width and length, with the top device at
720 fingers and the driver sized at each point as above. It was run on
6e4eb01, and the table below is its ``table.rst``. Every figure is from the
schematic. The area columns are the sweep's estimates, scaled from the drawn
core and driver of the time; drawn, the chosen core is 322.39 x 216.0 um
(69,636 um2) and its driver, with the stage-1 PMOS later cut from 600 to
500 um ("Coin-cell strike peak before the gate is up"), 148.36 x 101.91 um
(15,119 um2, ``make layout`` on b077ea1). The strike runs
of the sweep used the detector's old thirteen-segment hold, which did not
release at tt and ff_hot (see "Strike hold outlasting the rail"), but each
peak comes before the release.

============================ ===== ============ ============== ========== ============== ============================ ====================== ====== ======== ======== ==========
Bottom (top)                 Rows  Driver scale Lag ss_cold ns Idle tt nA Idle ff_hot nA Strike peak V, worst (where) Rail at 0.3 A V, worst Coin V Second V Core um2 Driver um2
============================ ===== ============ ============== ========== ============== ============================ ====================== ====== ======== ======== ==========
6,000 / 0.8 (9,000 / 0.5)    1 + 1 built        2.33           1.14       63.5           5.616 (ss_cold_85)           3.90                   6.18   6.26     30,137   8,909
9,000 / 2 (18,000 / 0.5)     2 + 3 1.50         2.48           0.573      33.3           5.689 (ss_cold_85)           3.01                   6.27   6.38     59,789   13,837
10,000 / 2 (18,000 / 0.5)    2 + 4 2.00         2.38           0.6        37             5.513 (ss_cold_85)           2.86                   6.33   6.41     62,995   18,270
10,000 / 2.25 (18,000 / 0.5) 2 + 4 2.00         2.49           0.446      30.6           5.701 (ss_cold_85)           2.92                   6.33   6.41     66,495   18,318
9,000 / 2.5 (18,000 / 0.5)   2 + 4 2.00         2.48           0.387      24.9           6.077 (ss_cold_85)           3.06                   6.33   6.42     66,089   18,318
10,000 / 2.5 (18,000 / 0.5)  2 + 4 2.33         2.48           0.391      27.1           5.879 (ss_cold_85)           2.88                   6.36   6.43     69,995   21,336
11,000 / 2.5 (18,000 / 0.5)  2 + 4 2.67         2.51           0.407      29.1           5.710 (ss_cold_85)           2.74                   6.38   6.43     73,901   24,323
10,000 / 3 (18,000 / 0.5)    2 + 5 3.00         2.52           0.358      24.3           6.211 (ss_cold_85)           2.79                   6.41   6.45     76,995   27,262
============================ ===== ============ ============== ========== ============== ============================ ====================== ====== ======== ======== ==========

The chosen point is 400 fingers of 25/2.25 um in four rows under 720 top
fingers in two rows. It is the least area whose idle current is at most half
the kit clamp's at both points and whose unpowered peak stays under 6.0 V
with margin. The drawn core is 322.39 x 216.0 um at both 2.25 and 2.5 um,
because the top rows set its width, so a longer bottom device costs only
driver area. We did not take 2.5 um because it lifts the unpowered peak by
about 0.18 V on the schematic. The aim of a third of the kit clamp's idle
current is not reached at tt. There the stack is no longer the main term:
of 0.434 nA (idle_split at tt, 3.3 V, 27 C, ``signoff sim`` on bdca479,
every drawn leaf extracted) the ladder and stack carry 0.296 nA, the driver
0.075 nA and the detector 0.048 nA. The ladder cannot be made weaker: it carries 1.41 pA at ss, 0 C,
2.5 V (bias bench, schematic), against the 1 pA that it must carry there to
stay a thousand times above the simulator's gmin currents.

The wider top device is what buys back the peak that the longer bottom
device costs. On the schematic at ss_cold, 85 C, with the old bottom device,
540 top fingers gave 5.57 V against 5.94 V with 360, and with 480 x 25/2.5 um
below, 720 fingers gave 5.84 V against 6.31 V with 360. Written one instance
a finger, the schematic now reads like the extraction (5.936 V on the
fingered schematic against 5.94 V extracted, strike at ss_cold, 85 C, on the
old core).

Strike hold outlasting the rail
-------------------------------

With 720 top fingers the stack drains an unpowered rail much faster once the
strike's charge is spent. At ff_hot, 85 C the rail fell to 1.0 V by 1.2 us and
to 0.58 V by 3 us, while ``hold_rc`` crossed the hold inverter's threshold
only near 1.4 us. By then the detector's 0.42 um pull-up could no longer lift
``det_n``, so the strike bench found no release and its runs at tt (27 and
85 C) and at ff_hot (-20 and 85 C) were void. The clamp was not latched, since
the rail simply bled away, but nothing showed that. The hold resistor is now
seven segments (1.75 MOhm) in place of thirteen, with six dummies in the
array so that the other chains keep their pads. Extracted, the strike now
releases at every corner and temperature run, from 0.82 us (ss_cold, 85 C, at
5.1 mA of strike current) to 1.59 us (ff_hot, -20 C), with three ``det_n``
edges each. Six segments released at ss_cold while the strike still carried
10 mA, and the clamp fired again (five edges). These are ``signoff sim`` runs
of the strike bench on the commit that shortens the hold.

Coin-cell strike peak before the gate is up
-------------------------------------------

On a live 3.6 V rail fed through the coin cell's 20 Ohm and 5 nH, the strike
peaks 1.5 to 1.8 ns after it lands, while the bottom gate is still rising
(67% of the rail at 1.96 ns). Until the gate is up the rail's own capacitance
takes the strike's charge, and the rail starts from 3.6 V rather than from
zero, so this peak is the one that the 64.5 pF bottom gate costs. Extracted,
at ss_cold, 85 C (powered bench, every drawn leaf extracted), it was 6.452 V
with the driver at 2.33 times its turn-on sizing and 6.426 V at twice,
against the review's window of 6.42 V (0.1 V over the 6.32 V of the old
clamp). A wider driver made it worse, because each stage then loads the one
before, and the first load is ``det_n``, which the detector's 50 um NMOS
pulls down at the strike's edge. A short deck of the coin-cell case alone
(gear integration, extracted leaves, the driver re-extracted at each size)
gave 6.426, 6.360 and 6.327 V with the stage-1 PMOS at 600, 500 and 400 um.
The driver now has 500 um there, and the powered bench gives 6.359 V on
b542ce9, for 0.02 ns more lag (2.78 ns).

The deck's figure depends on the integration method more than on the step.
Under gear, as the powered bench runs, the default steps and a 0.05 ns
limit agree within 0.01 V (6.426 and 6.416 V). Trapezoidal integration read
6.336 V at the default steps and 6.435 V at 0.05 ns, so a coarse
trapezoidal run reads this peak about 0.09 V low.

Model: release after the rail climbs again
------------------------------------------

With the seven-segment hold the clamp lets go at ss while the strike still
feeds a few milliamps, so the released rail climbs again, and in the model's
extraction deck at ss_cold it rose to 5.8 V by 1.8 us, above the strike's own
peak. The extraction looked for the hold's fall after the run's highest rail
and found none. It now looks after the strike's first peak. The driver's fit
also ran off its grid, since the 64.5 pF gate puts the driver's start 0.45 to
0.5 ns after the detector fires, against a grid that ended at 0.5 ns, so the
grid now reaches 1 ns. In the model bench at ss_cold (``signoff sim`` on the
commit that makes these changes) the transistors' highest rail is that
climb, 5.13 V at 1.29 us, which the model does not follow, and the peak
error of 0.197 V there is mostly that difference. At tt and ff_hot the
error is 0.051 and 0.049 V.

Operating point at -20 C: void strikes and an unsettled bias
------------------------------------------------------------

The clean-clone CI run on cb97ce3 met 27 of the esd_clamp configuration's 42
rows, and every miss was at -20 C. At -20 C the stack's middle and the bias
node are reached only through off devices and junctions (the bias node is near
1e14 Ohm at ss_cold, 1.6 V), and the op's gmin and source stepping failed at
some points. ngspice then fell back without an error to its transient op (10 us
from zero), which left those nodes unsettled (bias 63% at ff_hot, 1.6 V) and
lost every ``.ic``, so the HBM capacitor started at 20 to 200 V in place of
2 kV. In that run 13 of 390 bias runs, 4 of 13 kit_idle runs, 4 of 16 leak
runs, 5 of 12 powered runs and 9 of 24 restrike runs fell back, all at -20 C,
counted by reading each run's log. The powered and restrike figures of those
runs were void, the ones that met their rows as well (the coin-cell strike at
ff_hot, -20 C, 1.6 V ran from 203 V).

Fix. The HBM capacitors of the powered, second-strike and recovery benches
are held at 2 kV by a charging source through a switch that opens 0.5 us
before the strike, so that the op itself sets them, and each run stops with
an error if the capacitor stands below 1990 V just before the strike. Every
whole-clamp bench switches the transient-op fallback off (optran with a zero
step), so that an op that fails stops the run. Where the op failed, the
stack's middle crept by 0.1 to 1 mV an iteration at the end of source
stepping, and the tolerances decided the rest:

* The bias bench sets the middle and the bias node near their op by
  ``.nodeset`` (0.43 and 0.5 of the rail), allows 1000 first and 500
  stepping iterations, and accepts 0.1 mV of change (vntol). All 390 bias
  runs converged (``signoff sim`` of the bias bench on the commit that makes
  this change), where the default stepping had fallen back in 13.
* The powered and second-strike benches do the same with 1 mV (vntol), and
  each of their 12 ops at -20 C, through both feeds, converged in op-only
  decks made from the powered runs at -20 C. At 0.1 mV the coin-cell op at
  ss_cold, -20 C, 3.6 V failed.
* The leak and kit_idle benches no longer run an ``.op`` cross-check of
  their 200 ms transient, which starts from a dead rail. With their abstol
  of 1 fA the op at -20 C failed at most points; with 1 pA and 1 mV it
  converged at most, and then our idle current at tt, -20 C, 3.6 V read
  0.046, 0.048, 0.060, 0.102 and 0.103 nA with the solver's settings, while
  the kit's read 0.0208 to 0.0209 nA. Such an op cannot check the transient.
* The other whole-clamp benches keep their options, under which none fell
  back in that CI run, and only have the fallback switched off.

Tried on the failing points and dropped, each run by ngspice on decks that
``signoff sim`` wrote, with signoff's start-up file: spice3 gmin stepping in
100 steps (failed at tt, -20 C, 1.6 and 2.0 V), KLU (failed 3 of 195 bias runs
at -20 C), ``rshunt`` (1e15 Ohm a node pulled the bias node at ss_cold,
-20 C, 1.6 V from 52% to 41%, and 1e14 Ohm to 30%), a temperature
continuation (``dc temp`` from 27 C, which failed within a few steps), and a
retry of other stepping in the deck (signoff fails a run whose log holds an
aborted op, as it should). A first round of these trials ran ngspice without
signoff's start-up file (no HSPICE compatibility) and gave other answers; only
the rounds with it are counted here. The convergence is chaotic: each setting
that failed somewhere converged at points where others failed, so the settings
above rest on the points tried, and a point that fails stops CI.

Stack middle still charging 100 us after a strike
-------------------------------------------------

The four no-latch rows (powered_no_latch, powered_coin_no_latch,
restrike_no_latch and restrike_coin_no_latch) read the clamp's current
100 us after a strike on a live rail, less twice its idle current before the
strike, against 5 nA. In the clean-clone CI run on b077ea1 (every drawn leaf
extracted) they read 4.39 to 5.13 nA at every corner and rail at -20 C, and
miss at ss_cold, -20 C, 1.6 V: 5.106, 5.130, 5.059 and 5.018 nA. At 85 C the
current 100 us after is under twice the idle current. The old stack (360 top
fingers, 6,000/0.8 um below) gave at most 2.74 nA.

Cause. While the clamp is held, the bottom device pulls the stack's middle
near ``vss``. After the release the middle recharges only through the top
device, whose gate sits at ``bias`` and whose source is the middle, and it
does so in subthreshold. That current is exponential in the middle's
voltage, so the middle rises by a fixed step for every e-fold of time, and
the current falls as S C/t, where S is that step and C the middle's
capacitance, whatever the device's width or threshold. A probe measured it:
ngspice on a copy of the powered deck that ``signoff sim`` wrote in the CI
run on b077ea1 (ss_cold, -20 C, 1.6 V, 10 Ohm feed, every drawn leaf
extracted), run on to 400 us after the strike with the middle saved. The
current times the time since the strike stayed at 0.56, 0.53, 0.51, 0.50
and 0.49 pC at 25, 50, 100, 200 and 400 us (5.14 nA at 100 us, 1.22 nA at
400 us). Over the same span the middle rose from 0.37 to 0.47 V, 25.5 mV a
doubling, so S is 37 mV (about 1.7 Ut at -20 C) and C is about 14 pF, the
junctions and overlaps of 720 top and 400 bottom fingers. At rest the middle
sits at 0.67 V. The CI figures bear this out: at -20 C they lie within
0.7 nA of each other at every corner and rail, while the idle current there
runs from 0.012 to 0.16 nA. It is not a latch. The current falls as 1/t,
and the middle comes to rest when that current meets the idle current,
about 0.5 pC / 16 pA = 30 ms after the strike at ss_cold, -20 C, 1.6 V. At
85 C the idle current is some 500 times larger, and the middle is at rest
well within the 100 us.

Not yet mended. A wider or longer top device does not change S C/t, and a
smaller middle means a smaller stack. The remedy is to recharge the middle
after the release: a device from ``bias`` or ``vdd`` to the middle, switched
on for a few microseconds at the end of the hold and off during any strike,
so that the middle starts near its rest point. It needs a device and a
switch in the core and the driver, and their layout. Until then the four
rows stay in ``signoff/pending`` with these figures.

Trial 1, block level, not built. ngspice on the core's schematic alone
(``cells/shunt_core.spice`` with the middle brought out as a port, ss, ideal
``bias`` at half the rail, the bottom gate held up for 2 us and then
released, no strike). It compared the bare core with a 5/0.5 um
nfet_g5v0d10v5 from the rail to the middle whose gate is driven to the rail
for 2 us after the release. The current 100 us after the release was:

.. list-table::
   :header-rows: 1

   * - Point
     - Bare core
     - With the recharge
     - Middle at 100 us, with the recharge
   * - -20 C, 1.6 V
     - 4.61 nA
     - 0.003 nA
     - 0.66 V
   * - -20 C, 3.6 V
     - 4.34 nA
     - 0.015 nA
     - 2.41 V
   * - 85 C, 1.6 V
     - 9.90 nA
     - 3.47 nA
     - 0.75 V

The recharge brings the middle to within a threshold of the rail in the
2 us. On a 3.6 V rail that leaves it 0.9 V over its rest, with 1.2 V on the
top device and 2.4 V on the bottom one, both within their rating, and it
then drains through the bottom device's leakage. What the trial leaves out:
``bias`` was ideal, so the charge that the recharge couples into it through
the top gate is not seen; nothing here makes the 2 us pulse; and nothing
shows a strike landing while the recharge is on, or the device's own idle
current. These runs ran on one thread each. Their decks are not kept in the
tree.

Thick-oxide marker flush with the tap ring
------------------------------------------

The kit asks for 0.18 um of hvi beyond any diff or tap that it covers
(hvdifftap.22 in its KLayout deck). In level_shift, rc_detect and
status_sense the hvi box was drawn on the outer edge of the vss tap ring,
so the ring had no enclosure on any side. Sign-off did not report it,
because the kit's KLayout deck ships with its FEOL group switched off, and
Magic's rules did not flag it either. The fix is ``HVI_OVER`` in
``layout/sky130.py``: the marker reaches 0.18 um past the ring on every
side, which adds 0.11 um to each cell each way. A copy of the kit's deck with
FEOL switched on, run by hand on every drawn leaf of commit fa5c456, reports
no hvdifftap.22. That run is not part of CI.
