import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "tb", "seqbench.py")
sys.path.insert(0, os.path.join(HERE, "..", "tb"))

import seqbench  # noqa: E402


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Tally(unittest.TestCase):
    def test_known_fail_lines(self):
        count, broken = seqbench.tally(case_text("seq_fails.log"), 0, "no_release")
        self.assertEqual(count, 3)
        self.assertEqual(broken, [])

    def test_missing_summary_counts(self):
        count, broken = seqbench.tally(case_text("seq_no_summary.log"), 0, "good")
        self.assertEqual(count, 2)
        self.assertIn("no summary line", broken)

    def test_simulator_error_with_clean_exit_counts(self):
        # vvp printed VVP ERROR and still exited 0 with a summary
        count, broken = seqbench.tally(case_text("seq_crash.log"), 0, "good")
        self.assertEqual(count, 1)
        self.assertIn("simulator error", broken)

    def test_fatal_counts(self):
        count, broken = seqbench.tally(case_text("seq_fatal.log"), 1, "bogus")
        self.assertEqual(count, 1)
        self.assertIn("exit status 1", broken)

    def test_exit_status_alone_counts(self):
        count, broken = seqbench.tally(case_text("seq_fails.log"), 139, "no_release")
        self.assertEqual(count, 4)

    def test_other_case_counts(self):
        count, broken = seqbench.tally(case_text("seq_fails.log"), 0, "good")
        self.assertEqual(count, 4)
        self.assertIn("case good did not run", broken)

    def test_zero_checks_counts(self):
        count, broken = seqbench.tally("case = good\nchecks = 0\n", 0, "good")
        self.assertEqual(count, 1)

    def test_empty_log_counts(self):
        count, broken = seqbench.tally("", 0, "good")
        self.assertEqual(count, 1)


class Unknowns(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(seqbench.read_unknowns(case_text("seq_reset.log")), 2)

    def test_garbled_count_fails(self):
        with self.assertRaises(seqbench.BenchError):
            seqbench.read_unknowns(case_text("seq_reset_garbled.log"))

    def test_missing_count_fails(self):
        with self.assertRaises(seqbench.BenchError):
            seqbench.read_unknowns(case_text("seq_fails.log"))

    def test_two_counts_fail(self):
        with self.assertRaises(seqbench.BenchError):
            seqbench.read_unknowns("unknowns = 0\nunknowns = 0\n")


class Weaken(unittest.TestCase):
    def weaken(self, name, pattern, scale):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "weak.txt")
            seqbench.weaken(os.path.join(CASES, name), target, pattern, scale)
            with open(target) as handle:
                return handle.read().splitlines()

    def test_table_scaled(self):
        lines = self.weaken("seq_params.txt", r"stack_a_\d+", 0.05)
        self.assertIn("stack_a_1 = 0.0125", lines)
        self.assertIn("stack_a_10 = 0.02", lines)
        self.assertIn("stack_a_0 = 0", lines)

    def test_others_untouched(self):
        lines = self.weaken("seq_params.txt", r"stack_a_\d+", 0.05)
        self.assertIn("temp_c = 27", lines)
        self.assertIn("stack_a_step_v = 0.1", lines)
        self.assertEqual(lines[0], "# stack table, two points and a neighbour that must stay")

    def test_no_match_fails(self):
        with self.assertRaises(seqbench.BenchError):
            self.weaken("seq_params.txt", r"on_ohm", 10)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            self.weaken("seq_params_garbled.txt", r"stack_a_\d+", 0.05)


class Script(unittest.TestCase):
    def test_no_run_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures", result.stdout)


if __name__ == "__main__":
    unittest.main()
