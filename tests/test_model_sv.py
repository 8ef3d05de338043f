import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
MODEL = os.path.join(ROOT, "model")
CASES = os.path.join(HERE, "cases")

# Rail held at 3.3 V. test rises at 100 ns and falls at 500 ns; the logic
# supply drops at 2 us and test rises again at 2.1 us.
BENCH = """
`timescale 1ns / 1ps
module model_probe;
    real vdd = 3.3;
    real vccd = 1.8;
    logic test = 1'b0;
    real current;
    logic status;

    esd_clamp_model dut (.vdd(vdd), .vccd(vccd), .test(test), .current(current), .status(status));

    task show(string name);
        $display("%s_a = %.6g", name, current);
        $display("%s_status = %0d", name, status);
    endtask

    initial begin
        #90 show("rest");
        #10 test = 1'b1;
        #300 show("held");
        #100 test = 1'b0;
        #500 show("hold");
        #500 show("released");
        #500 vccd = 0.0;
        #100 test = 1'b1;
        #400 show("no_logic");
        $finish;
    end
endmodule
"""


# Stack table read straight from the equations, off the grid in both directions
TABLE = """
`timescale 1ns / 1ps
module model_table;
    `include "esd_clamp_equations.svh"
    initial begin
        read_parameters();
        $display("across_a = %.6g", stack_current(5.0, 1.0));
        $display("along_a = %.6g", stack_current(1.0, 5.0));
        $display("diagonal_a = %.6g", stack_current(3.3, 3.3));
        $display("between_a = %.6g", stack_current(2.5, 7.0));
        $display("beyond_a = %.6g", stack_current(9.0, 3.0));
        $display("gate_off_a = %.6g", stack_current(3.0, 0.0));
        $display("driver_across_a = %.6g", driver_current(5.0, 1.0));
        $display("driver_above_a = %.6g", driver_current(1.0, 5.0));
        $finish;
    end
endmodule
"""


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def compile_top(folder, name, sources):
    """Compile an image from the model's sources, or give the reason it could not be."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        return None, "iverilog or vvp is not installed"
    image = os.path.join(folder, name + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", "-I", MODEL, "-o", image, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stderr
    return image, ""


class ModelFile(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        bench = os.path.join(cls.folder, "model_probe.sv")
        with open(bench, "w") as handle:
            handle.write(BENCH)
        table = os.path.join(cls.folder, "model_table.sv")
        with open(table, "w") as handle:
            handle.write(TABLE)
        cls.images = {
            "probe": compile_top(cls.folder, "model_probe", [os.path.join(MODEL, "esd_clamp_model.sv"), bench]),
            "table": compile_top(cls.folder, "model_table", [table]),
            "strike": compile_top(cls.folder, "esd_clamp_strike", [os.path.join(MODEL, "esd_clamp_strike.sv")]),
        }

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_image(self, which, *arguments):
        image, reason = self.images[which]
        if image is None:
            self.fail(reason)
        return subprocess.run(["vvp", "-n", image, *arguments], capture_output=True, text=True, timeout=60)

    def run_model(self, *arguments):
        return self.run_image("probe", *arguments)

    def run_case(self, name, which="probe"):
        return self.run_image(which, "+clamp_params=" + os.path.join(CASES, name))

    def assert_fatal(self, result, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("FATAL", result.stdout + result.stderr)
        self.assertIn(words, result.stdout + result.stderr)
        self.assertNotIn("held_a", result.stdout)

    def test_known_currents(self):
        result = self.run_case("model_params.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(result.stdout)

        # idle: 1 nA at the reference rail and temperature
        self.assertAlmostEqual(values["rest_a"], 1e-9, delta=1e-11)
        self.assertEqual(values["rest_status"], 0)

        # test high: gate at the 3.3 V rail, 0.099 + 0.1089 A from the table
        self.assertAlmostEqual(values["held_a"], 0.2079, delta=1e-4)
        self.assertEqual(values["held_status"], 1)

        # test low at 500 ns, but the 1 us powered hold runs from the firing near
        # 104 ns; the 0.3 us strike hold would have ended
        self.assertAlmostEqual(values["hold_a"], 0.2079, delta=1e-4)
        self.assertLess(values["released_a"], 1e-6)
        self.assertEqual(values["released_status"], 0)

        # logic supply absent: test cannot fire the clamp
        self.assertLess(values["no_logic_a"], 1e-6)
        self.assertEqual(values["no_logic_status"], 0)

    def test_stack_table(self):
        result = self.run_case("model_params.txt", "table")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(result.stdout)
        # the gate-off row, 0.02 A/V x rail, is taken off
        self.assertAlmostEqual(values["across_a"], 0.08, places=6)
        self.assertAlmostEqual(values["along_a"], 0.2, places=6)
        self.assertAlmostEqual(values["diagonal_a"], 0.2079, places=6)
        self.assertAlmostEqual(values["between_a"], 0.385, places=6)
        self.assertAlmostEqual(values["beyond_a"], 0.36, places=6)
        self.assertEqual(values["gate_off_a"], 0.0)

        # the driver table is read as it stands, and pulls the gate down above the rail
        self.assertAlmostEqual(values["driver_across_a"], 0.45, places=6)
        self.assertAlmostEqual(values["driver_above_a"], -0.15, places=6)

    def test_strike_uses_its_own_hold(self):
        # The detector fires within the first nanosecond, so the clamp lets go
        # 0.3 us in, after the strike hold and long before the 1 us powered one.
        result = self.run_case("model_params.txt", "strike")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["model_release_us"], 0.3, delta=0.002)
        self.assertLessEqual(values["model_edge_v"], values["model_peak_v"])
        self.assertGreater(values["model_edge_v"], 0.75)

    def test_table_short_of_its_points_is_fatal(self):
        self.assert_fatal(self.run_case("model_params_table_short.txt", "table"), "driver_a_44 is missing")

    def test_fractional_point_count_is_fatal(self):
        self.assert_fatal(self.run_case("model_params_points_fraction.txt", "table"), "whole number")

    def test_name_given_twice_is_fatal(self):
        self.assert_fatal(self.run_case("model_params_twice.txt"), "driver_on_s given twice")

    def test_garbled_value_is_fatal(self):
        self.assert_fatal(self.run_case("model_params_garbled.txt"), "unreadable value")

    def test_line_without_equals_is_fatal(self):
        self.assert_fatal(self.run_case("model_params_no_equals.txt"), "expected name = value")

    def test_missing_parameter_is_fatal(self):
        self.assert_fatal(self.run_case("model_params_missing.txt"), "guard_s is missing")

    def test_unknown_parameter_is_fatal(self):
        self.assert_fatal(self.run_case("model_params_unknown.txt"), "unknown clamp parameter hold_time_s")

    def test_absent_file_is_fatal(self):
        self.assert_fatal(self.run_case("model_params_absent.txt"), "cannot open")

    def test_no_plusarg_is_fatal(self):
        self.assert_fatal(self.run_model(), "+clamp_params")


if __name__ == "__main__":
    unittest.main()
