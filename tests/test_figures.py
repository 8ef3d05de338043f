import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "figures.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import figures  # noqa: E402


def run(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT, *args], env=environment,
                          capture_output=True, text=True)


class EdgeCount(unittest.TestCase):
    def test_known_pulse_train(self):
        # low, high, low, high, low: four edges
        values = [0, 0.1, 0.9, 1, 0.05, 0.95, 0.9, 0]
        self.assertEqual(figures.count_edges(values, 0.4, 0.6), 4)

    def test_noise_inside_band_is_not_an_edge(self):
        values = [0, 0.45, 0.55, 0.45, 0.55, 0]
        self.assertEqual(figures.count_edges(values, 0.4, 0.6), 0)

    def test_starting_high(self):
        self.assertEqual(figures.count_edges([1, 1, 0, 0, 1], 0.4, 0.6), 2)

    def test_signal_stuck_in_band_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.count_edges([0.5, 0.5], 0.4, 0.6)

    def test_empty_band_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.count_edges([0, 1], 0.6, 0.4)

    def test_case_file(self):
        # det_n of a clean strike: low, one release edge, then at the rail
        folder = os.path.join(HERE, "cases")
        result = run(folder, "edges", "one_release.txt", "det_edges", "0.4", "0.6")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(), "det_edges = 1")

    def test_garbled_file_fails(self):
        folder = os.path.join(HERE, "cases")
        result = run(folder, "edges", "garbled_samples.txt", "det_edges", "0.4", "0.6")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder, "edges", "absent.txt", "det_edges", "0.4", "0.6")
        self.assertNotEqual(result.returncode, 0)


class Largest(unittest.TestCase):
    def log(self, folder, lines):
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_picks_larger_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["a_na = 2.5", "b_na = 0.75"])
            first = run(folder, "largest", "leak_na=a_na,b_na")
            second = run(folder, "largest", "leak_na=b_na,a_na")
            self.log(folder, ["a_na = 0.75", "b_na = 2.5"])
            swapped = run(folder, "largest", "leak_na=a_na,b_na")
        for result in (first, second, swapped):
            self.assertEqual(result.stdout.strip(), "leak_na = 2.5")

    def test_scale_is_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["a_na = 1.5e-3", "b_na = 3e-4"])
            result = run(folder, "largest", "leak_na=a_na,b_na")
        self.assertEqual(result.stdout.strip(), "leak_na = 0.0015")

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["a_na = 1", "b_na = nan_text"])
            result = run(folder, "largest", "leak_na=a_na,b_na")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_two_groups(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["a_na = 2", "b_na = 3", "p_v = 0.02", "q_v = 0.01"])
            result = run(folder, "largest", "leak_na=a_na,b_na", "pin_v=q_v,p_v")
        self.assertEqual(result.stdout.split("\n")[:2], ["leak_na = 3", "pin_v = 0.02"])

    def test_group_without_figures_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["a_na = 2"])
            result = run(folder, "largest", "leak_na=")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder, "largest", "leak_na=a_na")
        self.assertNotEqual(result.returncode, 0)


class Quotient(unittest.TestCase):
    def log(self, folder, lines):
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_ratio_of_the_larger_readings(self):
        # kit 80 nA by .op over ours 64 nA by transient: 1.25
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["ours_tran_na = 64", "ours_op_na = 63", "kit_tran_na = 79", "kit_op_na = 80"])
            result = run(folder, "largest", "ours_na=ours_op_na,ours_tran_na",
                         "kit_na=kit_tran_na,kit_op_na", "ratio=kit_na/ours_na")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split("\n")[:3], ["ours_na = 64", "kit_na = 80", "ratio = 1.25"])

    def test_order_of_top_and_bottom(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["a_na = 3", "b_na = 1.5"])
            forward = run(folder, "largest", "ratio=a_na/b_na")
            backward = run(folder, "largest", "ratio=b_na/a_na")
        self.assertEqual(forward.stdout.strip(), "ratio = 2")
        self.assertEqual(backward.stdout.strip(), "ratio = 0.5")

    def test_zero_bottom_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["a_na = 3", "b_na = 0"])
            result = run(folder, "largest", "ratio=a_na/b_na")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, ["ours_tran_na = 64", "ours_op_na = 63"])
            result = run(folder, "largest", "ours_na=ours_tran_na,ours_op_na", "ratio=kit_na/ours_na")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    outcome = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(outcome.failures) + len(outcome.errors)
    print(f"{outcome.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
