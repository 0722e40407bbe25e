"""Trim string step tests"""

import glob
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.trimstep import dead_codes, read_table, segments, steps, unit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "trim_step_post.py")

# good case: 1 kOhm units, 86 fixed, 10 Ohm switches, 1 uA
MEAN_STEP = (63000 - 6 * 10) / 63


def case(name):
    return os.path.join(CASES, name)


def ramp(errors=None):
    errors = errors or {}
    return [86000 + 1000 * (code + errors.get(code, 0.0)) for code in range(64)]


def run_post(table_file):
    with tempfile.TemporaryDirectory() as folder:
        if table_file:
            shutil.copy(case(table_file), os.path.join(folder, "trim_string.txt"))
        env = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, POST], capture_output=True, text=True, env=env)


class KnownAnswer(unittest.TestCase):

    def test_switch_terms_set_the_extremes(self):
        # the code 32 step adds four switches, each odd code loses one
        multiples = steps(read_table(case("trim_step_good.txt"))["resistance"])
        self.assertEqual(len(multiples), 63)
        self.assertAlmostEqual(max(multiples), 1040 / MEAN_STEP, places=9)
        self.assertEqual(multiples.index(max(multiples)), 31)
        self.assertAlmostEqual(min(multiples), 990 / MEAN_STEP, places=9)
        self.assertAlmostEqual(multiples[1], 1000 / MEAN_STEP, places=9)

    def test_segments_at_code_63(self):
        parts = segments(read_table(case("trim_step_good.txt")))
        self.assertAlmostEqual(parts["fixed"], 86000, delta=1e-3)
        for bit in range(6):
            self.assertAlmostEqual(parts[bit], 1000 * 2 ** bit, delta=1e-3)
        self.assertAlmostEqual(unit(parts), 1000, delta=1e-6)

    def test_segments_with_switches_closed(self):
        # at code 0 each segment reads its own switch
        parts = segments(read_table(case("trim_step_good.txt")), code=0)
        for bit in range(6):
            self.assertAlmostEqual(parts[bit], 10, delta=1e-6)

    def test_gain_is_removed(self):
        # scale the whole string and lift the fixed part
        multiples = steps([3.0 * value + 5000 for value in ramp({32: 0.25})])
        self.assertAlmostEqual(max(multiples), 1.25, places=9)
        self.assertAlmostEqual(min(multiples), 0.75, places=9)

    def test_live_case_has_no_dead_code(self):
        self.assertEqual(dead_codes(read_table(case("trim_step_good.txt"))), [])


class WorstPick(unittest.TestCase):

    def test_largest_step_low_then_high(self):
        multiples = steps(ramp({5: 0.4, 50: 0.2}))
        self.assertAlmostEqual(max(multiples), 1.4, places=9)
        self.assertEqual(multiples.index(max(multiples)), 4)
        multiples = steps(ramp({5: 0.2, 50: 0.4}))
        self.assertAlmostEqual(max(multiples), 1.4, places=9)
        self.assertEqual(multiples.index(max(multiples)), 49)

    def test_smallest_step_low_then_high(self):
        multiples = steps(ramp({10: -0.3, 40: -0.1}))
        self.assertAlmostEqual(min(multiples), 0.7, places=9)
        self.assertEqual(multiples.index(min(multiples)), 9)
        multiples = steps(ramp({10: -0.1, 40: -0.3}))
        self.assertAlmostEqual(min(multiples), 0.7, places=9)
        self.assertEqual(multiples.index(min(multiples)), 39)

    def test_falling_step_is_negative(self):
        multiples = steps(ramp({20: -1.5}))
        self.assertAlmostEqual(min(multiples), -0.5, places=9)


class BadInput(unittest.TestCase):

    def test_garbled_tables_fail(self):
        names = sorted(glob.glob(case("trim_step_garbled_*.txt")))
        self.assertGreaterEqual(len(names), 7)
        for name in names:
            with self.subTest(case=os.path.basename(name)):
                with self.assertRaises(ValueError):
                    read_table(name)

    def test_missing_table_fails(self):
        with self.assertRaises(OSError):
            read_table(case("trim_step_absent.txt"))

    def test_flat_string_fails(self):
        with self.assertRaises(ValueError):
            steps([86000.0] * 64)

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            steps(ramp()[:63])

    def test_dead_code_is_found(self):
        self.assertEqual(dead_codes(read_table(case("trim_step_dead.txt"))), [40])


class PostScript(unittest.TestCase):

    def test_good_table_prints_each_figure_once(self):
        result = run_post("trim_step_good.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(len(result.stdout.splitlines()), len(figures))
        names = {"step_max", "step_min", "unit_ohm", "fixed_ohm"}
        names |= {f"segment{bit}_ohm" for bit in range(6)}
        self.assertEqual(set(figures), names)
        self.assertAlmostEqual(float(figures["step_max"]), 1040 / MEAN_STEP, places=4)
        self.assertAlmostEqual(float(figures["step_min"]), 990 / MEAN_STEP, places=4)
        self.assertAlmostEqual(float(figures["unit_ohm"]), 1000, places=2)
        self.assertAlmostEqual(float(figures["segment5_ohm"]), 32000, places=2)

    def test_dead_follower_prints_nothing(self):
        result = run_post("trim_step_dead.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_and_missing_print_nothing(self):
        for name in ("trim_step_garbled_word.txt", "trim_step_garbled_short.txt", None):
            with self.subTest(case=name):
                result = run_post(name)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
