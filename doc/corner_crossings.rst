Corner crossings
================

The three sign-off corners pair the passives against the transistors (slow
with short RC, fast with long RC). Before the corners were taken as closed,
the blocks' short benches and the whole-clamp strike, short powered strike and
ramp were run once at the crossings that the ranges allow, outside CI, by
``make crossings`` (``benches/crossings.toml``, one ``signoff sim`` call a
corner, no mismatch samples). All figures below come from that run, with
shunt_core extracted from its layout and every other block schematic.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - Rail
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.6 V
     - 85 C
     - low
   * - ff_cold
     - ff
     - 3.6 V
     - -20 C
     - high
   * - ff_hot_low_rail
     - ff
     - 1.6 V
     - 85 C
     - high
   * - ss_cold_high_rc
     - ss
     - 1.6 V
     - -20 C
     - high
   * - ff_hot_low_rc
     - ff
     - 3.6 V
     - 85 C
     - low
   * - tt_low_rc, tt_high_rc
     - tt
     - 3.3 V
     - 27 C
     - low, high

The rows that hold at every corner run at -20 and 85 C wherever they are
called, so for them the crossings add the passives and the rail. Every row
was met at every crossing.

.. list-table:: Whole-clamp rows at the crossings (worst of -20 and 85 C)
   :header-rows: 1

   * - Corner
     - Unpowered strike peak
     - Ramp current
     - Lowest ``rc``
     - ``status``, rail absent
   * - ss_hot
     - 5.93 V
     - 0.013 mA
     - -0.29 V
     - 35 mV
   * - ff_cold
     - 5.59 V
     - 0.017 mA
     - -0.27 V
     - 31 mV
   * - ff_hot_low_rail
     - 5.59 V
     - 0.017 mA
     - -0.27 V
     - 31 mV
   * - ss_cold_high_rc
     - 5.88 V
     - 0.019 mA
     - -0.26 V
     - 35 mV
   * - ff_hot_low_rc
     - 5.64 V
     - 0.012 mA
     - -0.28 V
     - 31 mV
   * - tt_low_rc
     - 5.79 V
     - 0.015 mA
     - -0.29 V
     - 33 mV
   * - tt_high_rc
     - 5.74 V
     - 0.020 mA
     - -0.26 V
     - 33 mV

The short powered strike (10 Ohm feed) and the blocks ran at each corner's
own rail and temperature.

.. list-table:: Powered strike and blocks at the crossings
   :header-rows: 1

   * - Corner
     - Powered peak
     - ``gate`` edges
     - Hold
     - Idle, shunt_core alone
     - ``bias``
     - Ladder current
     - Lowest ``bias`` share in a strike
   * - ss_hot
     - 5.09 V
     - 2
     - 1.60 us
     - 15.2 nA
     - 51.8%
     - 5.1 pA
     - 45.7%
   * - ff_cold
     - 5.28 V
     - 2
     - 3.57 us
     - 0.15 nA
     - 50.0%
     - 111 pA
     - 46.5%
   * - ff_hot_low_rail
     - 4.82 V
     - 2
     - 3.25 us
     - 44.8 nA
     - 50.5%
     - 15.5 pA
     - 46.6%
   * - ss_cold_high_rc
     - 4.62 V
     - 2
     - 3.28 us
     - 0.006 nA
     - 52.1%
     - 0.0048 pA
     - 46.5%
   * - ff_hot_low_rc
     - 5.33 V
     - 2
     - 2.32 us
     - 55.2 nA
     - 50.0%
     - 3,180 pA
     - 45.8%
   * - tt_low_rc
     - 5.09 V
     - 2
     - 2.04 us
     - 1.03 nA
     - 50.0%
     - 154 pA
     - 45.7%
   * - tt_high_rc
     - 5.09 V
     - 2
     - 3.66 us
     - 1.03 nA
     - 50.0%
     - 154 pA
     - 46.5%

Three results need a word.

- On a 1.6 V rail the ladder carries very little: 0.0048 pA at ss, -20 C,
  only a few times the gmin currents, and 5 pA at ss, 85 C, where the well
  junctions' leakage is of the same size, so the lower rungs carry about
  twice the upper ones and ``bias`` sits at 51.8%. Both cases lie outside the
  bias row's range (2.5 to 3.6 V, 0 to 85 C), and ``bias`` stays within 2.1%
  of half the rail. At such a current the ladder does not move ``bias`` on any
  useful time scale, and the hold pair's division sets it at power-up.
- ``status`` does not rise in the status_sense bench on a 1.6 V rail at any
  process (ss_hot, ff_hot_low_rail, ss_cold_high_rc), as at ss_cold. The
  replica trips only for a stack current well over 20 mA, which a 1.6 V gate
  drive cannot reach. Test mode is specified on the tester's 3.3 V rail.
- The driver_strike block bench loads the driver with a stand-in stack of the
  plan's first sizes (6,000/0.5 um twice, 18 pF a side), so its peak (up to
  6.11 V at ss_hot) is not the clamp's. The whole-clamp strike above is.

One case from outside this run changed the rows. With the slow process on a
3.6 V coin cell at 85 C the coin-cell strike on a live rail peaked at 6.14 V
(one ``signoff sim`` run of the powered bench, shunt_core extracted), over the
6.0 V budget and under the 7.0 V row, so the powered rows now run on 1.6 and
3.6 V rails at every corner in CI.

The strike with silicon's detector RC when hot (ff, 85 C, low passives, every
detector resistor at 0.86 of its length) is a case of its own, ``make low_rc``
(``benches/low_rc.toml``), held by its own rows. Its run released at 955 ns
with 2.1 mA still flowing, with one ``det_n`` edge and a peak of 5.64 V
(shunt_core extracted).
