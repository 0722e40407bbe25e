"""Gate netlist typing tests"""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "gates_to_spice.py")
CASES = os.path.join(ROOT, "tests", "cases")
KIT = os.path.join(CASES, "gates_kit.spice")


def run(case, *options):
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "out.spice")
        result = subprocess.run(
            [sys.executable, SCRIPT, os.path.join("tests", "cases", case), out, "--kit", KIT, *options],
            capture_output=True, text=True, cwd=ROOT)
        text = open(out).read() if os.path.exists(out) else None
    return result, text


class KnownAnswer(unittest.TestCase):
    def test_pair(self):
        result, text = run("gates_known.v", "--ports", "clk rst_n d q", "--name", "pair_gates")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(os.path.join(CASES, "gates_known.spice")) as handle:
            self.assertEqual(text, handle.read())

    def test_kit_port_order(self):
        _, text = run("gates_known.v", "--ports", "clk rst_n d q", "--name", "pair_gates")
        self.assertIn("x_3_ clk next1 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1", text)

    def test_constants_and_aliases(self):
        _, text = run("gates_known.v", "--ports", "clk rst_n d q", "--name", "pair_gates")
        self.assertIn("x_1_ d1 vdd vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1", text)
        self.assertIn("xq_reg_0_ clk d0 vdd vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1", text)

    def test_default_port_order(self):
        result, text = run("gates_known.v")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(".subckt pair vdd vss q1 q0 clk rst_n d1 d0\n", text)


class Refused(unittest.TestCase):
    def assert_refused(self, result, text, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)
        self.assertIn(words, result.stderr)

    def test_missing_port(self):
        self.assert_refused(*run("gates_missing_port.v"), "missing port B")

    def test_unknown_cell(self):
        self.assert_refused(*run("gates_unknown_cell.v"), "unknown cell sky130_fd_sc_hd__inv_16")

    def test_wrong_port_list(self):
        self.assert_refused(*run("gates_known.v", "--ports", "clk d q"), "do not match")

    def test_missing_netlist(self):
        self.assert_refused(*run("no_such_netlist.v"), "error")


if __name__ == "__main__":
    unittest.main()
