import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "netlist_to_spice.py")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import netlist_to_spice as convert  # noqa: E402

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref",
                         "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

with open(os.path.join(HERE, "cases", "flow_gates.v")) as handle:
    GATES = handle.read()


def library():
    with open(KIT_CELLS) as handle:
        return convert.read_library(handle.read())


class Library(unittest.TestCase):
    def test_pin_order_and_inputs(self):
        cells = library()
        ports, inputs = cells["sky130_fd_sc_hd__dfrtp_1"]
        self.assertEqual(ports, ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])
        self.assertIn("RESET_B", inputs)
        self.assertNotIn("Q", inputs)

    def test_nested_and_resistive_cells(self):
        cells = library()
        # conb_1 ties through resistors, and a spare cell nests other cells
        self.assertNotIn("LO", cells["sky130_fd_sc_hd__conb_1"][1])
        self.assertEqual(cells["sky130_fd_sc_hd__nor2_2"][1] & {"A", "B", "Y"}, {"A", "B"})


class Conversion(unittest.TestCase):
    def convert(self, text):
        module, ports, instances = convert.read_verilog(text)
        return convert.to_spice(module, ports, instances, library(), "flow_gates.v")

    def test_known_netlist(self):
        lines = self.convert(GATES).splitlines()
        self.assertEqual(lines[1], ".subckt pulse_counter clk rst_n in out vpwr vgnd")
        self.assertIn("xcount_0___DFF_PN0_ clknet_0_clk _000_ rst_n vgnd vgnd vpwr vpwr count_0_ "
                      "sky130_fd_sc_hd__dfrtp_1", lines)
        self.assertIn("x_001_ in count_0_ vgnd vgnd vpwr vpwr _000_ sky130_fd_sc_hd__nand2_1", lines)
        self.assertIn("xoutput1 count_0_ vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__buf_2", lines)
        self.assertEqual(lines[-1], ".ends pulse_counter")
        self.assertEqual(len(lines), 8)

    def test_open_output_gets_own_node(self):
        lines = self.convert(GATES).splitlines()
        self.assertIn("xclkload0 clknet_0_clk vgnd vgnd vpwr vpwr clkload0_y_open "
                      "sky130_fd_sc_hd__clkinv_1", lines)

    def test_empty_output_connection(self):
        text = GATES.replace(".A(clknet_0_clk));", ".A(clknet_0_clk),\n    .Y());")
        self.assertIn("clkload0_y_open", self.convert(text))

    def test_open_input_fails(self):
        for text in (GATES.replace(".RESET_B(rst_n),\n", ""), GATES.replace(".RESET_B(rst_n)", ".RESET_B()")):
            with self.subTest(text=text), self.assertRaises(convert.NetlistError):
                self.convert(text)

    def test_unknown_cell_fails(self):
        text = GATES.replace("sky130_fd_sc_hd__buf_2", "nokit_buf_2")
        with self.assertRaises(convert.NetlistError):
            self.convert(text)

    def test_unknown_pin_fails(self):
        text = GATES.replace(".A(in),", ".C(in),")
        with self.assertRaises(convert.NetlistError):
            self.convert(text)

    def test_names_that_merge_fail(self):
        text = GATES.replace(" wire _000_;", " wire _000_;\n wire count_0_;")
        text = text.replace(".A(in),", ".A(count_0_),")
        with self.assertRaises(convert.NetlistError):
            self.convert(text)

    def test_garbled_netlists_fail(self):
        broken = [
            GATES[:GATES.index("endmodule")],
            GATES.replace(" wire _000_;", " wire [3:0] bus;"),
            GATES.replace(".Y(_000_)", ".Y(_999_)"),
            GATES.replace(" assign", "").replace("endmodule", " assign out = in;\nendmodule"),
            "",
        ]
        for text in broken:
            with self.subTest(text=text[-40:]), self.assertRaises(convert.NetlistError):
                self.convert(text)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "gates.spice")
            good = subprocess.run([sys.executable, SCRIPT, os.path.join(HERE, "cases", "flow_gates.v"),
                                   KIT_CELLS, output], capture_output=True, text=True)
            self.assertEqual(good.returncode, 0, good.stderr)
            self.assertTrue(os.path.getsize(output) > 0)
            missing = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.v"),
                                      KIT_CELLS, output], capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)


if __name__ == "__main__":
    unittest.main()
