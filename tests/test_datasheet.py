import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import datasheet  # noqa: E402


class Summary(unittest.TestCase):
    def test_max_row_takes_greatest_in_both_orders(self):
        spec = {"max": 7.0}
        for entries in ([("tt temp=-20", 5.1), ("ss_cold temp=85", 5.9)],
                        [("ss_cold temp=85", 5.9), ("tt temp=-20", 5.1)]):
            summary = datasheet.summarise("strike_peak", entries, spec)
            self.assertEqual(summary["worst"], 5.9)
            self.assertEqual(summary["where"], "ss_cold temp=85")
            self.assertTrue(summary["met"])

    def test_min_row_takes_least_in_both_orders(self):
        spec = {"min": 20}
        for entries in ([("tt", 400.0), ("ss_cold", 300.0)], [("ss_cold", 300.0), ("tt", 400.0)]):
            self.assertEqual(datasheet.summarise("test_current", entries, spec)["worst"], 300.0)

    def test_window_takes_nearest_edge(self):
        spec = {"min": 40, "max": 60}
        entries = [("tt", 45.0), ("ff_hot", 58.0), ("ss_cold", 50.0)]
        self.assertEqual(datasheet.summarise("bias_rail", entries, spec)["worst"], 58.0)
        entries.reverse()
        self.assertEqual(datasheet.summarise("bias_rail", entries, spec)["worst"], 58.0)

    def test_missed_row(self):
        summary = datasheet.summarise("leak_typ", [("tt", 10.0)], {"max": 5})
        self.assertFalse(summary["met"])

    def test_typical_is_tt_at_27_and_3v3(self):
        entries = [("tt temp=-20 vdd=3.6", 1.0), ("tt temp=27 vdd=3.6", 2.0),
                   ("tt temp=27 vdd=3.3", 3.0), ("ff_hot temp=27 vdd=3.3", 4.0)]
        self.assertEqual(datasheet.typical(entries, "row"), 3.0)
        self.assertIsNone(datasheet.typical([("ss_cold", 1.0)], "row"))


class Places(unittest.TestCase):
    def test_folder_names(self):
        self.assertEqual(datasheet.folder_of("ss_cold temp=85"), "ss_cold_temp_85")
        self.assertEqual(datasheet.folder_of("tt temp=-20 vdd=3.6"), "tt_temp_-20_vdd_3.6")

    def test_statistic_is_no_folder(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.folder_of("tt temp=0 vdd=2.5, 3sigma of 30 samples")

    def test_samples_are_not_typical(self):
        entries = [("tt sample 1", 5.09), ("tt sample 2", 5.10)]
        summary = datasheet.summarise("powered_hold_mismatch_peak", entries, {"max": 7.0})
        self.assertIsNone(summary["typical"])
        self.assertEqual(summary["sampled"], "sample")
        self.assertEqual(summary["worst"], 5.10)
        self.assertEqual(datasheet.folder_of("tt sample 2"), "tt_sample_2")

    def test_garbled_setting_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.parse_where("tt temp")


class Inputs(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_values_read(self):
        path = self.write("row,where,value,unit,netlist\nleak_typ,tt,1.5,nA,schematic\n")
        self.assertEqual(datasheet.read_values(path), {"leak_typ": [("tt", 1.5)]})

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values("/nonexistent/values.csv")

    def test_unreadable_value_fails(self):
        path = self.write("row,where,value,unit,netlist\nleak_typ,tt,abc,nA,schematic\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_empty_table_fails(self):
        path = self.write("row,where,value,unit,netlist\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_short_waveform_line_fails(self):
        path = self.write("time v(vdd)\n0 1\n1e-9\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_columns(path)


class PlotPoints(unittest.TestCase):
    def run_folder(self, logs):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        for place, text in logs.items():
            path = os.path.join(folder, "spec", "kit_idle", place)
            os.makedirs(path)
            with open(os.path.join(path, "post.log"), "w") as handle:
                handle.write(text)
        return folder

    def test_corner_points_coolest_first(self):
        entries = [("tt temp=85 vdd=3.6", 40.0), ("ff_hot temp=27 vdd=3.6", 9.0),
                   ("tt temp=-20 vdd=3.6", 0.05), ("tt temp=27 vdd=3.6", 0.7)]
        self.assertEqual(datasheet.corner_points("leak_range", entries, "tt"),
                         [(-20.0, 0.05), (27.0, 0.7), (85.0, 40.0)])

    def test_corner_points_missing_corner_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.corner_points("leak_range", [("tt temp=27 vdd=3.6", 0.7)], "ss_cold")

    def test_kit_points_read_post_logs(self):
        run = self.run_folder({
            "tt_temp_27_vdd_3.6": "ours_na = 0.674696\nkit_na = 1.03157\nratio = 1.52894\n",
            "tt_temp_-20_vdd_3.6": "ours_na = 0.01\nkit_na = 2.5e-06\nratio = 0.00025\n",
            "ff_hot_temp_27_vdd_3.6": "kit_na = 30\n",
        })
        entries = [("tt temp=27 vdd=3.6", 1.52894), ("tt temp=-20 vdd=3.6", 0.00025),
                   ("ff_hot temp=27 vdd=3.6", 3.0)]
        self.assertEqual(datasheet.kit_points(run, entries, "tt"), [(-20.0, 2.5e-06), (27.0, 1.03157)])

    def test_kit_points_without_kit_na_fail(self):
        run = self.run_folder({"tt_temp_27_vdd_3.6": "ours_na = 0.674696\n"})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.kit_points(run, [("tt temp=27 vdd=3.6", 1.5)], "tt")

    def test_kit_points_without_run_fail(self):
        run = self.run_folder({"tt_temp_27_vdd_3.6": "kit_na = 1.0\n"})
        entries = [("tt temp=27 vdd=3.6", 1.5), ("tt temp=85 vdd=3.6", 3.0)]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.kit_points(run, entries, "tt")

    def test_kit_points_missing_corner_fails(self):
        run = self.run_folder({"tt_temp_27_vdd_3.6": "kit_na = 1.0\n"})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.kit_points(run, [("tt temp=27 vdd=3.6", 1.5)], "ff_hot")

    def test_highest_sample(self):
        wave = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(vdd)": [0.0, 5.8, 6.1, 5.9]}
        self.assertEqual(datasheet.highest(wave, "v(vdd)"), (2e-9, 6.1))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.highest(wave, "v(gate)")

    def test_place_labels(self):
        self.assertEqual(datasheet.place_label("ss_cold temp=85"), "ss_cold, 85 C")
        self.assertEqual(datasheet.place_label("tt temp=-20.0 vdd=3.6"), "tt, -20 C, 3.6 V")
        self.assertEqual(datasheet.place_label("tt"), "tt")


if __name__ == "__main__":
    unittest.main()
