import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import seqflow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Timing(unittest.TestCase):
    def test_routed_report(self):
        # slow setup and fast hold are the worst here
        setup, hold, worst = seqflow.worst_slacks(case("flow_timing_met.rpt"))
        self.assertAlmostEqual(setup, 66.750)
        self.assertAlmostEqual(hold, 0.127)
        self.assertAlmostEqual(worst[("fast", "max")], 68.775)
        self.assertAlmostEqual(worst[("slow", "min")], 0.316)

    def test_violations_fast_first(self):
        # fast setup and slow hold are the worst, both negative
        setup, hold, worst = seqflow.worst_slacks(case("flow_timing_violated.rpt"))
        self.assertAlmostEqual(setup, -1.250)
        self.assertAlmostEqual(hold, -0.045)
        self.assertAlmostEqual(worst[("slow", "max")], 3.400)
        self.assertAlmostEqual(worst[("fast", "min")], 0.210)

    def test_corner_missing(self):
        text = case("flow_timing_met.rpt")
        fast_only = "Startpoint:" + "Startpoint:".join(
            block for block in text.split("Startpoint:")[1:] if "Corner: fast" in block)
        with self.assertRaises(seqflow.ReportError):
            seqflow.worst_slacks(fast_only)

    def test_unknown_corner(self):
        text = case("flow_timing_met.rpt").replace("Corner: slow", "Corner: nokit_ss")
        with self.assertRaises(seqflow.ReportError):
            seqflow.worst_slacks(text)

    def test_truncated_report(self):
        with self.assertRaises(seqflow.ReportError):
            seqflow.worst_slacks(case("flow_timing_truncated.rpt"))

    def test_sign_against_verdict(self):
        text = case("flow_timing_met.rpt").replace("0.127   slack (MET)", "-0.127   slack (MET)")
        with self.assertRaises(seqflow.ReportError):
            seqflow.worst_slacks(text)

    def test_no_paths(self):
        with self.assertRaises(seqflow.ReportError):
            seqflow.worst_slacks("No paths found.\n")
        with self.assertRaises(seqflow.ReportError):
            seqflow.worst_slacks("")


class Routing(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(seqflow.route_violations("", case("flow_route_clean.log")), 0)
        self.assertEqual(seqflow.antenna_violations(case("flow_route_clean.log")), 0)

    def test_violations_counted(self):
        report = case("flow_route_drc_three.rpt")
        log = case("flow_route_dirty.log")
        self.assertEqual(seqflow.route_violations(report, log), 3)
        # the last antenna check counts, not the one before repair
        self.assertEqual(seqflow.antenna_violations(log), 2)

    def test_report_disagrees_with_log(self):
        with self.assertRaises(seqflow.ReportError):
            seqflow.route_violations(case("flow_route_drc_three.rpt"), case("flow_route_clean.log"))
        with self.assertRaises(seqflow.ReportError):
            seqflow.route_violations("", case("flow_route_dirty.log"))

    def test_garbled_drc_report(self):
        report = case("flow_route_drc_three.rpt") + "Segmentation fault\n"
        with self.assertRaises(seqflow.ReportError):
            seqflow.route_violations(report, case("flow_route_dirty.log"))

    def test_log_without_counts(self):
        with self.assertRaises(seqflow.ReportError):
            seqflow.route_violations("", "[INFO DRT-0180] Post processing.\n")
        with self.assertRaises(seqflow.ReportError):
            seqflow.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


class WorkFolder(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.reports = os.path.join(self.work, "reports", seqflow.RUN)
        self.logs = os.path.join(self.work, "logs", seqflow.RUN)
        os.makedirs(self.reports)
        os.makedirs(self.logs)
        shutil.copy(os.path.join(CASES, "flow_timing_violated.rpt"),
                    os.path.join(self.reports, "seq_timing.rpt"))
        shutil.copy(os.path.join(CASES, "flow_route_drc_three.rpt"),
                    os.path.join(self.reports, "5_route_drc.rpt"))
        shutil.copy(os.path.join(CASES, "flow_route_dirty.log"),
                    os.path.join(self.logs, "5_2_route.log"))
        open(os.path.join(self.reports, "drt_antennas.log"), "w").close()

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_figures(self):
        values = dict(seqflow.figures(self.work))
        self.assertEqual(values["setup_slack_ns"], "-1.250")
        self.assertEqual(values["hold_slack_ns"], "-0.045")
        self.assertEqual(values["violations"], 5)

    def test_missing_reports(self):
        for name in ("seq_timing.rpt", "5_route_drc.rpt", "drt_antennas.log"):
            with self.subTest(report=name):
                path = os.path.join(self.reports, name)
                kept = path + ".kept"
                os.rename(path, kept)
                with self.assertRaises(seqflow.ReportError):
                    seqflow.figures(self.work)
                os.rename(kept, path)


if __name__ == "__main__":
    unittest.main()
