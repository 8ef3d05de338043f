import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import extract_params as extract  # noqa: E402
import model_bench  # noqa: E402


def write_wrdata(folder, name, columns):
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + k * step for k in range(count + 1)]


def clip(value):
    return min(max(value, 0.0), 1.0)


class FakeCorner:
    """Stands in for a corner: decks are not run, waveforms come from the test."""

    def __init__(self, folder, vdd=3.3, vlogic=1.8, temp=27.0):
        self.folder = folder
        self.vdd = vdd
        self.vlogic = vlogic
        self.temp = temp
        self.decks = []

    def run(self, deck, **values):
        self.decks.append((deck, values))

    def columns(self, name, *vectors, ordered=True):
        return extract.read_columns(os.path.join(self.folder, name), vectors, ordered)


class Readers(unittest.TestCase):
    def test_case_file(self):
        data = extract.read_columns(os.path.join(CASES, "model_wrdata.txt"), ["v(xdut.gate)", "v(vdd)"])
        self.assertEqual(data["time"], [0.0, 1e-9, 2e-9, 3e-9])
        self.assertEqual(data["v(xdut.gate)"], [0.0, 0.2, 1.4, 2.9])

    def test_garbled_files_fail(self):
        for name in ("model_wrdata_garbled.txt", "model_wrdata_short_row.txt", "model_wrdata_nan.txt",
                     "model_absent.txt"):
            with self.subTest(name=name), self.assertRaises(extract.ExtractionError):
                extract.read_columns(os.path.join(CASES, name), ["v(vdd)"])

    def test_missing_column_fails(self):
        with self.assertRaises(extract.ExtractionError):
            extract.read_columns(os.path.join(CASES, "model_wrdata.txt"), ["v(xdut.bias)"])

    def test_scale_running_backwards_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(folder, "back.txt", {"time": [0, 2e-9, 1e-9], "v(vdd)": [0, 1, 2]})
            with self.assertRaises(extract.ExtractionError):
                extract.read_columns(os.path.join(folder, "back.txt"), ["v(vdd)"])

    def test_nested_sweep_restarts_its_scale(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(folder, "nested.txt", {"v-sweep": [0, 1, 0, 1], "v(gate)": [0, 0, 2, 2]})
            data = extract.read_columns(os.path.join(folder, "nested.txt"), ["v(gate)"], ordered=False)
            self.assertEqual(data["v-sweep"], [0, 1, 0, 1])
            self.assertEqual(data["v(gate)"], [0, 0, 2, 2])

    def test_ngspice_logs(self):
        for name, failed in (("model_ngspice_error.log", True), ("model_ngspice_timestep.log", True),
                             ("model_ngspice_clean.log", False)):
            with open(os.path.join(CASES, name)) as handle:
                failures = extract.simulation_failures(handle.read())
            self.assertEqual(bool(failures), failed, name)

    def test_strike_figures(self):
        # first edge of 4 V at 1 ns, dip to 3 V, main peak of 5.4 V at 17 ns, hold
        # falling through half the rail at 2 us
        times = sorted(set(grid(0, 3e-9, 1e-12) + grid(3e-9, 3e-6, 1e-9)))

        def rail(t):
            if t <= 1e-9:
                return 4e9 * t
            if t <= 2e-9:
                return 4 - 1e9 * (t - 1e-9)
            if t <= 17e-9:
                return 3 + 2.4 * (t - 2e-9) / 15e-9
            return 5.4 * math.exp(-(t - 17e-9) / 1e-6)

        hold = [rail(t) * (1 - clip((t - 2e-6) / 10e-9)) for t in times]
        values = model_bench.strike_figures(times, [rail(t) for t in times], hold)
        self.assertAlmostEqual(values["spice_edge_v"], 4.0, places=6)
        self.assertAlmostEqual(values["spice_edge_ns"], 1.0, places=3)
        self.assertAlmostEqual(values["spice_peak_v"], 5.4, places=6)
        self.assertAlmostEqual(values["spice_peak_ns"], 17.0, places=3)
        self.assertAlmostEqual(values["spice_release_us"], 2.005, places=4)
        with self.assertRaises(extract.ExtractionError):
            model_bench.strike_figures(times, [rail(t) for t in times], [rail(t) for t in times])

    def test_bench_figures(self):
        values = model_bench.figures("model_peak_v = 5.4159\n$finish called\nmodel_peak_ns = 16.59\n", "vvp")
        self.assertEqual(values, {"model_peak_v": 5.4159, "model_peak_ns": 16.59})
        with self.assertRaises(extract.ExtractionError):
            model_bench.figures("model_peak_v = 5.4.1\n", "vvp")


class Measures(unittest.TestCase):
    times = [k * 1e-9 for k in range(11)]
    pulse = [0, 0, 1, 2, 3, 3, 3, 2, 1, 0, 0]

    def test_crossing_edges(self):
        self.assertAlmostEqual(extract.crossing(self.times, self.pulse, 1.5, rising=True), 2.5e-9)
        self.assertAlmostEqual(extract.crossing(self.times, self.pulse, 1.5, rising=False), 7.5e-9)
        with self.assertRaises(extract.ExtractionError):
            extract.crossing(self.times, self.pulse, 0.5, rising=True, after=3e-9)
        with self.assertRaises(extract.ExtractionError):
            extract.crossing(self.times, self.pulse, 4.0, rising=True)

    def test_value_at(self):
        self.assertAlmostEqual(extract.value_at(self.times, self.pulse, 2.25e-9), 1.25)
        with self.assertRaises(extract.ExtractionError):
            extract.value_at(self.times, self.pulse, 20e-9)

    def test_integral_of_ramp(self):
        times = grid(0, 4e-9, 1e-11)
        current = [0.294e9 * t for t in times]
        self.assertAlmostEqual(extract.integral(times, current, 2e-9) / (0.147e9 * 4e-18), 1.0, places=6)

    def test_decay_time_constant(self):
        times = grid(0, 3e-6, 2e-9)
        for tau in (0.5e-6, 0.25e-6):
            values = [0.24 * math.exp(-(t - 0.3e-6) / tau) if t >= 0.3e-6 else 0 for t in times]
            self.assertAlmostEqual(extract.decay_time_constant(times, values, 0.2e-6, 2.9e-6) / tau, 1, places=2)

    def test_decay_follows_the_larger_bump_in_either_order(self):
        times = grid(0, 4e-6, 2e-9)

        def bump(t, start, height, tau):
            return height * math.exp(-(t - start) / tau) if t >= start else 0.0
        first = [bump(t, 0.2e-6, 0.1, 0.1e-6) + bump(t, 1.5e-6, 0.3, 0.5e-6) for t in times]
        second = [bump(t, 0.2e-6, 0.3, 0.5e-6) + bump(t, 2.5e-6, 0.1, 0.1e-6) for t in times]
        for values in (first, second):
            self.assertAlmostEqual(extract.decay_time_constant(times, values, 0, 4e-6) / 0.5e-6, 1, places=2)

    def test_first_maximum_in_either_order(self):
        times = grid(0, 10e-9, 1e-10)

        def bumps(first, second):
            return [first * math.exp(-((t - 2e-9) / 0.5e-9) ** 2) + second * math.exp(-((t - 6e-9) / 0.5e-9) ** 2)
                    for t in times]
        for first, second in ((4.0, 5.0), (5.0, 4.0)):
            time, value = extract.first_maximum(times, bumps(first, second), 0.1)
            self.assertAlmostEqual(time, 2e-9, places=12)
            self.assertAlmostEqual(value, first, places=6)

        # a dip smaller than asked for does not end the edge
        shallow = [min(t * 1e9, 4.0) - (0.05 if 4.5e-9 < t < 5e-9 else 0.0) for t in times]
        with self.assertRaises(extract.ExtractionError):
            extract.first_maximum(times, shallow, 0.1)

    def test_hold_end(self):
        times = grid(0, 3e-6, 1e-9)
        rail = [min(t / 10e-9, 1.0) * 5.0 * math.exp(-t / 1e-6) for t in times]
        hold = [value * (1 - clip((t - 1.5e-6) / 20e-9)) for value, t in zip(rail, times)]
        self.assertAlmostEqual(extract.hold_end(times, rail, hold), 1.51e-6, delta=1e-10)
        with self.assertRaises(extract.ExtractionError):
            extract.hold_end(times, rail, rail)

    def test_no_decay_fails(self):
        times = grid(0, 1e-6, 1e-8)
        with self.assertRaises(extract.ExtractionError):
            extract.decay_time_constant(times, [0.2] * len(times), 0, 1e-6)


class Fits(unittest.TestCase):
    @staticmethod
    def idle(rail, temp, scale=1.0):
        return scale * 1e-9 * math.exp((rail - 3.3) / 5.0 + (temp - 27) / 16.0)

    def points(self, scale=1.0):
        return [(rail, temp, self.idle(rail, temp, scale)) for rail in extract.IDLE_RAILS for temp in (27, 57)]

    def test_idle_fit_known_answer(self):
        current, volt_slope, temp_slope = extract.fit_idle(self.points(), 3.3, 27)
        self.assertAlmostEqual(current / 1e-9, 1, places=6)
        self.assertAlmostEqual(volt_slope, 5.0, places=4)
        self.assertAlmostEqual(temp_slope, 16.0, places=4)
        doubled, _, _ = extract.fit_idle(self.points(2.0), 3.3, 27)
        self.assertAlmostEqual(doubled / current, 2, places=6)

    def test_idle_falling_with_rail_fails(self):
        points = [(rail, temp, self.idle(6.6 - rail, temp)) for rail, temp, _ in self.points()]
        with self.assertRaises(extract.ExtractionError):
            extract.fit_idle(points, 3.3, 27)

    def test_idle_negative_current_fails(self):
        points = self.points()
        points[3] = (points[3][0], points[3][1], -1e-12)
        with self.assertRaises(extract.ExtractionError):
            extract.fit_idle(points, 3.3, 27)

    @staticmethod
    def stack_grid(current):
        rails, gates, currents = [], [], []
        for gate_index in range(extract.table_points(extract.TABLE_GATE_STEP_V)):
            for rail_index in range(extract.table_points(extract.TABLE_RAIL_STEP_V)):
                rail = rail_index * extract.TABLE_RAIL_STEP_V
                gate = gate_index * extract.TABLE_GATE_STEP_V
                rails.append(rail)
                gates.append(gate)
                currents.append(current(rail, gate))
        return rails, gates, currents

    @staticmethod
    def square_law(rail, gate):
        return 0.05 * max(0.0, min(gate, rail) - 0.8) ** 2 * (1 + 0.05 * rail)

    def test_stack_table(self):
        rails, gates, currents = self.stack_grid(self.square_law)
        table = extract.stack_table(rails, gates, currents)
        self.assertEqual(len(table), len(currents))
        self.assertTrue(all(abs(got - expected) < 1e-12 for got, expected in zip(table, currents)))

        # rail sweeps fastest: entry 1 is the second rail step at gate 0
        self.assertEqual(rails[1], extract.TABLE_RAIL_STEP_V)
        self.assertEqual(gates[1], 0.0)

    def test_stack_table_gate_above_rail_takes_the_rail(self):
        # above the rail the sweep falls and flows backwards, and the table holds the gate at the rail
        def wild(rail, gate):
            return -1.0 if gate > rail else self.square_law(rail, gate)
        rails, gates, currents = self.stack_grid(wild)
        table = extract.stack_table(rails, gates, currents)
        points = extract.table_points(extract.TABLE_RAIL_STEP_V)
        rail_index = 6
        rail = rail_index * extract.TABLE_RAIL_STEP_V
        at_rail = table[int(rail / extract.TABLE_GATE_STEP_V) * points + rail_index]
        self.assertAlmostEqual(at_rail, self.square_law(rail, rail))
        self.assertEqual(table[-points + rail_index], at_rail)

    def test_stack_table_off_grid_fails(self):
        rails, gates, currents = self.stack_grid(self.square_law)
        for broken in ((rails[:-1], gates[:-1], currents[:-1]), (gates, rails, currents),
                       ([rail + 0.1 for rail in rails], gates, currents)):
            with self.subTest(), self.assertRaises(extract.ExtractionError):
                extract.stack_table(*broken)

    def test_stack_table_bad_currents_fail(self):
        rails, gates, currents = self.stack_grid(self.square_law)
        points = extract.table_points(extract.TABLE_RAIL_STEP_V)
        middle = 20 * points + 10
        for index, value in ((middle, currents[middle - 1] - 0.01),
                             (middle, currents[middle - points] - 0.01),
                             (5, -0.01)):
            broken = list(currents)
            broken[index] = value
            with self.subTest(index=index, value=value), self.assertRaises(extract.ExtractionError):
                extract.stack_table(rails, gates, broken)
        with self.assertRaises(extract.ExtractionError):
            extract.stack_table(rails, gates, [0.01 * current for current in currents])


    @staticmethod
    def pull_up(rail, gate):
        return 0.08 * rail - 0.06 * gate

    def test_table_value(self):
        # a bilinear function is read back exactly, off the grid and beyond it
        rails, gates, currents = self.stack_grid(lambda rail, gate: 0.02 * rail + 0.03 * gate + 0.01 * rail * gate)
        for rail, gate in ((5.2, 1.1), (1.1, 5.2), (8.6, 3.3)):
            with self.subTest(rail=rail, gate=gate):
                self.assertAlmostEqual(extract.table_value(currents, rail, gate),
                                       0.02 * rail + 0.03 * gate + 0.01 * rail * gate, places=9)

    def test_driver_table(self):
        rails, gates, currents = self.stack_grid(self.pull_up)
        self.assertEqual(extract.driver_table(rails, gates, currents), currents)
        for broken in ([-current for current in currents], [0.001 * current for current in currents]):
            with self.subTest(), self.assertRaises(extract.ExtractionError):
                extract.driver_table(rails, gates, broken)
        with self.assertRaises(extract.ExtractionError):
            extract.driver_table(rails[1:], gates[1:], currents[1:])


class Driver(unittest.TestCase):
    step = 5e-12

    def test_resample(self):
        times = [0.0, 1e-9, 3e-9]
        values = [0.0, 1.0, 5.0]
        samples = extract.resample(times, values, 0.5e-9, 1e-9, 3)
        for sample, expected in zip(samples, (0.5, 2.0, 4.0)):
            self.assertAlmostEqual(sample, expected, places=9)
        with self.assertRaises(extract.ExtractionError):
            extract.resample(times, values, 0.5e-9, 1e-9, 4)

    def test_driver_gate_known_answer(self):
        # 0.15 A into 15 pF on a steady 4 V rail: 10 V/ns at full strength, so
        # the gate gains 10 V/ns x (t - tau (1 - exp(-t/tau))) after the delay
        table = [0.15] * (extract.table_points(extract.TABLE_RAIL_STEP_V)
                          * extract.table_points(extract.TABLE_GATE_STEP_V))
        delay, on_time = 0.2e-9, 0.1e-9
        gate = extract.driver_gate([4.0] * 200, table, 15e-12, 0.0, delay, on_time, self.step)
        self.assertEqual(gate[39], 0.0)
        elapsed = 0.2e-9
        expected = 10e9 * (elapsed - on_time * (1 - math.exp(-elapsed / on_time)))
        self.assertAlmostEqual(gate[round((delay + elapsed) / self.step)], expected, delta=0.06)
        self.assertEqual(gate[-1], 4.0)

        # coupling alone: the gate follows a fifth of a rising rail
        rail = [0.01 * k for k in range(100)]
        gate = extract.driver_gate(rail, table, 15e-12, 0.2, 1e-6, on_time, self.step)
        self.assertAlmostEqual(gate[-1], 0.2 * rail[-1], places=9)

    def transistors(self, delay, on_time):
        """A transistors' edge made by the model itself, for a fit with a known answer."""
        rails, gates, _ = Fits.stack_grid(Fits.pull_up)
        table = [Fits.pull_up(rail, gate) for rail, gate in zip(rails, gates)]
        fire = 0.3e-9
        times = [k * 1e-12 for k in range(4001)]
        rail = [min(t / 1e-9, 1.0) * 4.0 for t in times]
        start = int(fire / self.step) * 5
        samples = [rail[k] for k in range(start, len(times), 5)]
        model = extract.driver_gate(samples, table, 15e-12, 0.2, delay, on_time, self.step)
        gate = [0.2 * rail[k] for k in range(start)]
        for k in range(start, len(times)):
            index = min((k - start) // 5, len(model) - 1)
            gate.append(model[index])
        return times, rail, gate, fire, table

    def test_fit_recovers_a_known_driver(self):
        for delay, on_time in ((0.3e-9, 0.15e-9), (0.15e-9, 0.3e-9)):
            with self.subTest(delay=delay, on_time=on_time):
                times, rail, gate, fire, table = self.transistors(delay, on_time)
                coupling, fitted_delay, fitted_on = extract.fit_driver(times, rail, gate, fire, table, 15e-12)
                self.assertAlmostEqual(coupling, 0.2, places=3)
                self.assertAlmostEqual(fitted_delay / delay, 1, delta=0.05)
                self.assertAlmostEqual(fitted_on / on_time, 1, delta=0.1)

    def test_fit_at_the_edge_of_its_grid_fails(self):
        times, rail, gate, fire, table = self.transistors(1.2e-9, 0.15e-9)
        with self.assertRaises(extract.ExtractionError):
            extract.fit_driver(times, rail, gate, fire, table, 15e-12)


class Strike(unittest.TestCase):
    def test_short_circuit_current(self):
        amplitude, fast, slow = extract.hbm_short_circuit()

        # 2 kV over 6.8 uH at first, and the whole 200 nC of the capacitor
        self.assertAlmostEqual(amplitude * (1 / fast - 1 / slow) / 0.294e9, 1, places=2)
        self.assertAlmostEqual(amplitude * (slow - fast) / 200e-9, 1, places=6)
        self.assertAlmostEqual(slow / 145e-9, 1, places=2)
        self.assertAlmostEqual(fast / 4.68e-9, 1, places=2)

    def test_pace_times(self):
        times = extract.pace_times(((1e-9, 2e-9, 0.5e-9), (2e-9, 6e-9, 2e-9)))
        self.assertEqual(len(times), 6)
        for time, expected in zip(times, (0, 1e-9, 1.5e-9, 2e-9, 4e-9, 6e-9)):
            self.assertAlmostEqual(time, expected, places=15)
        source = extract.pace_source(((1e-9, 2e-9, 0.5e-9),))
        self.assertTrue(source.startswith("vpace pace 0 pwl(0 0 1e-09 1 1.5e-09 0 2e-09 1)"), source)


class Steps(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = self.temporary.name
        self.corner = FakeCorner(self.folder)

    def tearDown(self):
        self.temporary.cleanup()

    def write_idle(self, rail_current, logic=-2e-12, ground=None):
        """Idle sweeps whose ground return carries the clamp's idle current and the logic feed."""
        rails = list(extract.IDLE_RAILS)
        for name, temp in (("idle_corner.txt", 27), ("idle_second.txt", 57)):
            write_wrdata(self.folder, name, {
                "v-sweep": rails,
                "i(vground)": [ground(rail, temp) if ground else Fits.idle(rail, temp) - logic
                               for rail in rails],
                "i(vlogic)": [logic] * len(rails),
                "i(vrail)": [rail_current(rail, temp) for rail in rails],
                "v(xdut.bias)": [rail / 2 for rail in rails],
                "v(xdut.xdetect.rc)": [0.0] * len(rails),
                "v(xdut.gate)": [0.0] * len(rails)})
        return rails

    def test_idle_step(self):
        rails = self.write_idle(lambda rail, temp: -Fits.idle(rail, temp))
        values = extract.idle_fit(self.corner)
        self.assertEqual(self.corner.decks, [("idle.sp", {"TEMP2": "57", "GMIN": "1e-15"})])
        self.assertAlmostEqual(values["idle_ref_a"] / 1e-9, 1, places=6)
        self.assertAlmostEqual(values["idle_volt_slope_v"], 5.0, places=4)
        self.assertAlmostEqual(values["idle_temp_slope_c"], 16.0, places=4)

        # a node far outside the rails is a false operating point
        write_wrdata(self.folder, "idle_second.txt", {
            "v-sweep": rails, "i(vground)": [1e-9] * len(rails), "i(vlogic)": [0.0] * len(rails),
            "i(vrail)": [-1e-9] * len(rails),
            "v(xdut.bias)": [rail / 2 for rail in rails],
            "v(xdut.xdetect.rc)": [0.0, 0.0, -40.0, 0.0, 0.0, 0.0],
            "v(xdut.gate)": [0.0] * len(rails)})
        with self.assertRaises(extract.ExtractionError):
            extract.idle_fit(self.corner)

    def test_idle_step_reads_the_ground_return(self):
        # rounding of 30 pA in the rail reading, as at ss_cold, leaves the fit alone
        self.write_idle(lambda rail, temp: -Fits.idle(rail, temp) + 30e-12 * (-1) ** round(rail / 0.4))
        values = extract.idle_fit(self.corner)
        self.assertAlmostEqual(values["idle_ref_a"] / 1e-9, 1, places=6)
        self.assertAlmostEqual(values["idle_volt_slope_v"], 5.0, places=4)

    def test_idle_step_path_around_the_return_fails(self):
        self.write_idle(lambda rail, temp: -Fits.idle(rail, temp) - 0.5e-9)
        with self.assertRaises(extract.ExtractionError):
            extract.idle_fit(self.corner)

    def test_idle_step_negative_return_fails(self):
        # the check on the sign stays: a return below the logic feed is no idle current
        self.write_idle(lambda rail, temp: -Fits.idle(rail, temp), logic=-2e-9,
                        ground=lambda rail, temp: 1e-9)
        with self.assertRaises(extract.ExtractionError):
            extract.idle_fit(self.corner)

    def test_turn_on_step(self):
        # 0.1 A into 20 pF up to a 5 V peak at 1 us; the gate leaves its coupled
        # fifth of the rail at 0.8 ns and rises with 80 ps towards the rail, and
        # the hold lets go at 2 us
        cap, slew, start, tau, trip, release = 20e-12, 5e9, 0.8e-9, 80e-12, 0.75, 2e-6
        times = sorted(set(grid(0, 5e-9, 1e-12) + grid(5e-9, 3.5e-6, 1e-9)))

        def rail(t):
            return slew * t if t < 1e-9 else 5.0 * math.exp(-(t - 1e-9) / 2e-6)

        share = [max(0.2, 1 - math.exp(-(t - start) / tau)) if t > start else 0.2 for t in times]
        write_wrdata(self.folder, "turn_on.txt", {
            "time": times, "v(vdd)": [rail(t) for t in times],
            "i(vsense)": [cap * slew if t < 1e-9 else 0.0 for t in times],
            "v(xdut.gate)": [s * rail(t) for s, t in zip(share, times)],
            "v(xdut.bias)": [0.46 * rail(t) for t in times],
            "v(xdut.xdetect.rc)": [0.95 * rail(t) for t in times],
            "v(xdut.xdetect.hold)": [rail(t) * (1 - clip((t - release) / 10e-9)) for t in times]})
        values, bias_share, turn_on_rail, edge = extract.turn_on(self.corner, trip)
        fire = trip / 0.95 / slew
        self.assertAlmostEqual(values["rail_cap_f"] / cap, 1, places=3)
        self.assertAlmostEqual(values["strike_hold_s"] / (release + 5e-9 - fire), 1, places=4)
        self.assertAlmostEqual(bias_share, 0.46, places=6)
        self.assertAlmostEqual(turn_on_rail, slew * (start + tau * math.log(1 / 0.7)), places=2)
        self.assertAlmostEqual(edge["fire"], fire, delta=1e-12)
        self.assertEqual(len(edge["gate"]), len(times))

        # the strike's current and pacing reach the deck
        (deck, placeholders), = self.corner.decks
        self.assertEqual(deck, "turn_on.sp")
        self.assertAlmostEqual(float(placeholders["SLOW"]) / 145e-9, 1, places=2)
        self.assertIn("vpace", placeholders["PACE"])

    def test_stack_step(self):
        rails, gates, currents = Fits.stack_grid(Fits.square_law)
        write_wrdata(self.folder, "stack.txt", {"v-sweep": rails, "v(vdd)": rails, "v(gate)": gates,
                                                "i(vsense)": currents})
        values = extract.stack_on(self.corner, 0.46)
        (deck, placeholders), = self.corner.decks
        self.assertEqual((deck, placeholders["SHARE"]), ("stack.sp", "0.46000"))
        grid = extract.table_grid()
        rail_points = grid["table_rail_points"]
        self.assertEqual((rail_points - 1) * grid["table_rail_step_v"], 8.0)
        self.assertEqual((grid["table_gate_points"] - 1) * grid["table_gate_step_v"], 8.0)

        # 5 V rail and 2 V gate
        index = round(2 / grid["table_gate_step_v"]) * rail_points + round(5 / grid["table_rail_step_v"])
        self.assertAlmostEqual(values[f"stack_a_{index}"], Fits.square_law(5.0, 2.0), places=12)
        self.assertEqual(len(values), len(currents))

        # a bias share far from half the rail is refused before any run
        with self.assertRaises(extract.ExtractionError):
            extract.stack_on(self.corner, 0.02)

    def test_driver_step(self):
        rails, gates, currents = Fits.stack_grid(Fits.pull_up)
        write_wrdata(self.folder, "driver_dc.txt", {"v-sweep": rails, "v(vdd)": rails, "v(gate)": gates,
                                                    "i(vgate)": currents})
        table = extract.driver_on(self.corner)
        self.assertEqual(self.corner.decks[0][0], "driver_dc.sp")
        self.assertEqual(len(table), len(currents))
        self.assertTrue(all(abs(got - expected) < 1e-12 for got, expected in zip(table, currents)))

    def test_detector_step(self):
        coupling, tau, trip, hold, fall, guard = 0.95, 0.5e-6, 0.75, 3.6e-6, 6.4e-9, 0.34e-6
        times = sorted(set(grid(0, 12e-6, 5e-9) + grid(2.99e-6, 3.02e-6, 0.1e-9)
                           + grid(6.6e-6, 6.7e-6, 0.1e-9) + grid(0.299e-6, 0.302e-6, 0.05e-9)))
        inject = 3.001e-6
        fire = inject + 10e-9 * trip / 3.3
        release = fire + hold

        def rail(t):
            return 3.3 + 0.25 * clip((t - 0.3e-6) / 1e-9) - 0.25 * clip((t - 2.3e-6) / 0.5e-6)

        def rc(t):
            if t < 3e-6:
                return coupling * 0.25 * clip((t - 0.3e-6) / 1e-9) * math.exp(-max(t - 0.301e-6, 0) / tau)
            if t < 3.101e-6:
                return 3.3 * clip((t - inject) / 10e-9)
            return 3.3 * math.exp(-(t - 3.101e-6) / tau)

        def gate(t):
            if t < release:
                return clip((t - fire - 2e-9) / 2e-9)
            return math.exp(-(t - release) / fall)

        def clear(t):
            return clip((t - release) / 1e-9) - clip((t - release - guard) / 1e-9)

        test = [1.8 * (clip((t - 3e-6) / 1e-9) - clip((t - 3.1e-6) / 1e-9)) for t in times]
        gate_share = [gate(t) for t in times]
        write_wrdata(self.folder, "detect.txt", {
            "time": times, "v(vdd)": [rail(t) for t in times],
            "i(vsupply)": [-0.36 if share > 0.5 else -1e-9 for share in gate_share],
            "v(test)": test, "v(xdut.xdetect.rc)": [rc(t) for t in times],
            "v(xdut.gate)": [share * rail(t) for share, t in zip(gate_share, times)],
            "v(xdut.xdetect.clear)": [clear(t) * rail(t) for t in times]})
        values, checks = extract.detector_dynamics(self.corner, trip)
        self.assertAlmostEqual(values["detector_coupling"], coupling, places=2)
        self.assertAlmostEqual(values["detector_tau_s"] / tau, 1, places=2)
        self.assertAlmostEqual(values["hold_s"] / hold, 1, places=3)
        self.assertAlmostEqual(values["gate_fall_s"] / fall, 1, places=2)
        self.assertAlmostEqual(values["guard_s"] / guard, 1, places=2)
        self.assertAlmostEqual(values["shift_delay_s"] / (fire - 3.0005e-6), 1, places=2)
        self.assertAlmostEqual(checks["test_current_a"], 0.36, places=6)

    def test_status_step(self):
        times = sorted(set(grid(0, 26e-6, 10e-9) + grid(21.99e-6, 22.02e-6, 0.1e-9)
                           + grid(23.99e-6, 24.02e-6, 0.1e-9)))
        trip_time = 10e-6 * math.sqrt(0.09 / 0.4)
        release_time = 20e-6 - 10e-6 * math.sqrt(0.05 / 0.4)

        def gate(t):
            if t < 20e-6:
                return 3.3 * (t / 10e-6 if t < 10e-6 else (20e-6 - t) / 10e-6)
            return 3.3 * (clip((t - 22e-6) / 10e-9) - clip((t - 24e-6) / 10e-9))

        def status(t):
            if t < 21e-6:
                return clip((t - trip_time) / 1e-9 + 0.5) - clip((t - release_time) / 1e-9 + 0.5)
            return clip((t - 22.007e-6) / 0.2e-9 + 0.5) - clip((t - 24.008e-6) / 0.2e-9 + 0.5)

        ramp = [3.3 * t / 20e-6 for t in times]
        present_time = 0.9 / 3.3 * 20e-6
        write_wrdata(self.folder, "status.txt", {
            "time": times, "v(vdd)": [3.3] * len(times), "v(vccd)": [1.8] * len(times),
            "v(gate)": [gate(t) for t in times], "v(status)": [1.8 * status(t) for t in times],
            "i(v.xshunt.vcore)": [0.4 * (gate(t) / 3.3) ** 2 for t in times],
            "v(ramp)": ramp,
            "v(xpresent.absent)": [1.8 * (1 - clip((t - present_time) / 10e-9 + 0.5)) for t in times]})
        values = extract.status_sense(self.corner)
        self.assertAlmostEqual(values["status_trip_s"] * 3.3, 0.09, places=3)
        self.assertAlmostEqual(values["status_release_s"] * 3.3, 0.05, places=3)
        self.assertAlmostEqual(values["status_rise_delay_s"], 2e-9, delta=0.05e-9)
        self.assertAlmostEqual(values["status_fall_delay_s"], 3e-9, delta=0.05e-9)
        self.assertAlmostEqual(values["rail_present_v"], 0.9, places=3)


class Script(unittest.TestCase):
    def test_missing_environment_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, os.path.join(HERE, "..", "model", "extract_params.py"),
                                     os.path.join(folder, "params.txt")],
                                    env=environment, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "params.txt")))

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="3.3", SIGNOFF_VLOGIC="1.8",
                               SIGNOFF_TEMP="27", SIGNOFF_HEADER=os.path.join(folder, "absent.spice"),
                               SIGNOFF_NETLIST=os.path.join(folder, "absent.spice"))
            result = subprocess.run([sys.executable, os.path.join(HERE, "..", "model", "extract_params.py"),
                                     os.path.join(folder, "params.txt")],
                                    env=environment, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no such file", result.stderr)


if __name__ == "__main__":
    unittest.main()
