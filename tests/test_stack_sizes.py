"""The stack's sizes live in cells/stack_sizes.spice alone."""

import glob
import os
import re
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "cells"))

import stack  # noqa: E402


class StackSizes(unittest.TestCase):
    def test_core_netlist_is_generated(self):
        with open(os.path.join(ROOT, "cells", "shunt_core.spice")) as handle:
            committed = handle.read()
        self.assertEqual(committed, stack.core_netlist(stack.sizes()),
                         "cells/shunt_core.spice differs from cells/stack.py's output: run make cells")

    def test_core_fingers(self):
        sizes = stack.sizes()
        text = stack.core_netlist(sizes)
        top = re.findall(r"^xtop\d+ .* l=([\d.]+) ", text, re.M)
        bottom = re.findall(r"^xbot\d+ .* l=([\d.]+) ", text, re.M)
        self.assertEqual(len(top), sizes["top_fingers"])
        self.assertEqual(len(bottom), sizes["bottom_fingers"])
        self.assertEqual({float(length) for length in bottom}, {sizes["bottom_l"]})

    def test_replica_is_a_slice(self):
        sizes = stack.sizes()
        with open(os.path.join(ROOT, "cells", "status_sense.spice")) as handle:
            text = handle.read()
        top = re.findall(r"^xmt\d+ .* w=([\d.]+) l=([\d.]+) nf=1 ", text, re.M)
        bottom = re.findall(r"^xmb\d+ .* w=([\d.]+) l=([\d.]+) nf=1 ", text, re.M)
        self.assertEqual(len(top), sizes["replica_top_fingers"])
        self.assertEqual(len(bottom), sizes["replica_bottom_fingers"])
        self.assertEqual({(float(w), float(l)) for w, l in top}, {(sizes["finger"], sizes["top_l"])})
        self.assertEqual({(float(w), float(l)) for w, l in bottom}, {(sizes["finger"], sizes["bottom_l"])})

    def test_no_bench_writes_a_stack_device(self):
        wide = re.compile(r"g5v0d10v5 .*w=[0-9]{4,}")
        for path in glob.glob(os.path.join(ROOT, "benches", "**", "*.sp"), recursive=True):
            with open(path) as handle:
                for number, line in enumerate(handle, 1):
                    self.assertIsNone(wide.search(line), f"{path}:{number} writes its own stack device")


if __name__ == "__main__":
    unittest.main()
