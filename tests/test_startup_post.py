"""Start-up post script tests"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "startup_post.py")
TAU = 2e-6


def write_run(folder, vref_final=0.145, iout_final=100.0, scale=1.0, delay=0.0, start=None,
              garble=False, names=("vref_dc_v", "iout_dc_ua")):
    """A run folder whose outputs rise with one time constant from delay towards scale times
    the expected values, printed under names."""
    log = f"{names[0]} = {vref_final}\n{names[1]} = {iout_final}\n"
    if start is not None:
        log += f"supply_back_us = {start}\n"
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    lines = [" time v(xtop.xcore.vref) iout_ua"]
    for index in range(1001):
        time = index * 0.1e-6
        rise = scale * (1 - math.exp(-max(time - delay, 0.0) / TAU))
        lines.append(f" {time:.6e} {vref_final * rise:.6e} {iout_final * rise:.6e}")
    if garble:
        lines[500] = " 5.0e-05 x 1.0"
    with open(os.path.join(folder, "startup_wave.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_post(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT, *options], env=environment,
                          capture_output=True, text=True)


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


class StartupPost(unittest.TestCase):

    def test_settled_record_gives_tau_ln100(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures(result)["settle_us"], TAU * math.log(100) * 1e6, places=2)

    def test_start_is_taken_off(self):
        # the same rise 30 us later, counted from 30 us
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, delay=30e-6, start=30.0)
            result = run_post(folder, "--start", "supply_back_us")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures(result)["vref_settle_us"], TAU * math.log(100) * 1e6,
                                   places=2)
            counted_from_zero = figures(run_post(folder))["vref_settle_us"]
            self.assertAlmostEqual(counted_from_zero - figures(result)["vref_settle_us"], 30.0,
                                   places=2)

    def test_named_expectations_are_read(self):
        # expectations printed from a record's tail, and the DC names absent
        names = ("vref_final_v", "iout_final_ua")
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, names=names)
            result = run_post(folder, "--vref", names[0], "--iout", names[1])
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures(result)["settle_us"], TAU * math.log(100) * 1e6, places=2)
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_unsettled_record_gives_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, scale=0.9)
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("settle_us", figures(result))

    def test_dead_dc_solution_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, vref_final=0.001, iout_final=0.01)
            result = run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("settle_us", figures(result))

    def test_missing_or_outside_start_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            self.assertNotEqual(run_post(folder, "--start", "supply_back_us").returncode, 0)
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, start=250.0)
            self.assertNotEqual(run_post(folder, "--start", "supply_back_us").returncode, 0)

    def test_garbled_and_missing_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, garble=True)
            self.assertNotEqual(run_post(folder).returncode, 0)
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            os.remove(os.path.join(folder, "startup_wave.txt"))
            self.assertNotEqual(run_post(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
