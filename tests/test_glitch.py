"""Code step glitch and settling tests"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.glitch import (code_steps, outside_area, read_wave, settle_moment,  # noqa: E402
                         worst)

CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "dac8_glitch_post.py")
SEQUENCE = [255, 0, 127, 128, 127]

# synthetic DAC: 0.1 uA at code 0 and 0.4 uA steps, load edges every 2 us from 1 us
ZERO = 0.1e-6
LSB = 0.4e-6
NS = 1e-9
EDGES = [1e-6 + 2e-6 * index for index in range(5)]
END = 11e-6


def current(code):
    return ZERO + LSB * code


def pwl(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def ramp_step(edge, old, new):
    # straight from old to new over 2 to 102 ns
    return [(edge + 2 * NS, old), (edge + 102 * NS, new)]


def carry_step(edge, old, new, kick, ring, linger=0.0):
    # a kick away from the step, a ramp, one ring past the new value and a lingering offset
    sign = 1 if new > old else -1
    points = [(edge + 1 * NS, old), (edge + 2 * NS, old - sign * kick), (edge + 3 * NS, old),
              (edge + 5 * NS, new), (edge + 6 * NS, new + sign * ring), (edge + 7 * NS, new)]
    if linger:
        points += [(edge + 8 * NS, new + 0.3e-6), (edge + linger, new + 0.3e-6),
                   (edge + linger + 1 * NS, new)]
    return points


def record(up_kick=2e-6, down_kick=3e-6, ring=1e-6, linger=0.0, tail=None):
    """Record of the five steps; tail adds (time, offset) points after the last edge."""
    codes = [0] + SEQUENCE
    iout = [(0.0, current(0))]
    for index, edge in enumerate(EDGES):
        old, new = current(codes[index]), current(codes[index + 1])
        if (codes[index], codes[index + 1]) == (127, 128):
            iout += carry_step(edge, old, new, up_kick, ring, linger)
        elif (codes[index], codes[index + 1]) == (128, 127):
            iout += carry_step(edge, old, new, down_kick, ring)
        else:
            iout += ramp_step(edge, old, new)
    if tail:
        iout += [(EDGES[-1] + moment, current(codes[-1]) + offset) for moment, offset in tail]
    iout.append((END, iout[-1][1]))

    # load pulses of 10 ns, code0 changing 30 ns ahead of each edge
    load = [(0.0, 0.0)]
    code0 = [(0.0, 0.0)]
    for index, edge in enumerate(EDGES):
        load += [(edge - 0.5 * NS, 0.0), (edge + 0.5 * NS, 1.8),
                 (edge + 10.5 * NS, 1.8), (edge + 11.5 * NS, 0.0)]
        before = 1.8 * (codes[index] % 2)
        after = 1.8 * (codes[index + 1] % 2)
        code0 += [(edge - 30.5 * NS, before), (edge - 29.5 * NS, after)]
    load.append((END, 0.0))
    code0.append((END, code0[-1][1]))

    times = sorted({moment for points in (iout, load, code0) for moment, _ in points})
    return {"time": times,
            "load": [pwl(load, moment) for moment in times],
            "code0": [pwl(code0, moment) for moment in times],
            "iout": [pwl(iout, moment) for moment in times]}


def write(wave, path):
    with open(path, "w") as handle:
        handle.write("time load code0 iout\n")
        for row in zip(wave["time"], wave["load"], wave["code0"], wave["iout"]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(case_name):
    with tempfile.TemporaryDirectory() as folder:
        if case_name:
            shutil.copy(os.path.join(CASES, case_name), os.path.join(folder, "glitch_wave.txt"))
        env = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, POST], capture_output=True, text=True, env=env)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


class KnownAnswer(unittest.TestCase):

    def test_levels_and_lsb(self):
        print("glitch: levels and LSB of the synthetic record")
        result = code_steps(record(), SEQUENCE)
        self.assertAlmostEqual(result["lsb"], LSB, delta=1e-12)
        self.assertAlmostEqual(result["full_scale"], 255 * LSB, delta=1e-10)
        self.assertAlmostEqual(result["levels"][4], current(128), delta=1e-12)

    def test_carry_impulse_and_settle(self):
        # The kick is a 2 ns triangle, 2 fC up and 3 fC down. The ring counts until it falls
        # back within 0.2 uA of the new value at 6.8 ns, 0.98 fC.
        print("glitch: impulse and settling at the major carry")
        steps = code_steps(record(), SEQUENCE)["steps"]
        up, down = steps[3], steps[4]
        self.assertEqual((up["old_code"], up["new_code"]), (127, 128))
        self.assertAlmostEqual(up["impulse"] * 1e15, 2.98, delta=1e-6)
        self.assertAlmostEqual(down["impulse"] * 1e15, 3.98, delta=1e-6)
        self.assertAlmostEqual(up["settle"] / NS, 6.8, delta=1e-6)
        self.assertAlmostEqual(down["settle"] / NS, 6.8, delta=1e-6)

    def test_full_scale_settle(self):
        # the 102 uA ramp enters the 0.2 uA band 100 ns x 101.8/102 after it starts
        print("glitch: settling of the full-scale step")
        steps = code_steps(record(), SEQUENCE)["steps"]
        expected = 2 + 100 * 101.8 / 102
        self.assertAlmostEqual(steps[0]["settle"] / NS, expected, delta=1e-6)
        self.assertAlmostEqual(steps[1]["settle"] / NS, expected, delta=1e-6)
        self.assertEqual(steps[0]["impulse"], 0.0)

    def test_sign_of_the_current(self):
        # a record of the source's own current runs backwards and has no full scale
        print("glitch: a negated current fails")
        wave = record()
        wave["iout"] = [-value for value in wave["iout"]]
        with self.assertRaises(ValueError):
            code_steps(wave, SEQUENCE)

    def test_area_outside_the_band_only(self):
        print("glitch: area outside the band")
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 2.0, 0.0, -1.0, 0.0]
        self.assertAlmostEqual(outside_area(times, values, 0.0, 4.0, 0.0, 1.0), 0.5 + 1.0)
        self.assertAlmostEqual(outside_area(times, values, 0.0, 1.0, 0.0, 1.0), 0.25)

    def test_settle_moment_interpolated(self):
        print("glitch: settle moment between samples")
        self.assertAlmostEqual(settle_moment([0.0, 1.0, 2.0], [1.0, 0.0, 0.0], 0.0, 2.0, 0.0, 0.25),
                               0.75)

    def test_post_prints_the_known_answer(self):
        print("glitch: post script on the synthetic record")
        done = run_post("glitch_good.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        result = figures(done.stdout)
        self.assertAlmostEqual(result["lsb_ua"], 0.4, delta=1e-5)
        self.assertAlmostEqual(result["glitch_up_fc"], 2.98, delta=1e-3)
        self.assertAlmostEqual(result["glitch_down_fc"], 3.98, delta=1e-3)
        self.assertAlmostEqual(result["glitch_fc"], 3.98, delta=1e-3)
        self.assertAlmostEqual(result["settle_us"], (2 + 100 * 101.8 / 102) * 1e-3, delta=1e-5)


class WorstPick(unittest.TestCase):

    def test_glitch_either_direction(self):
        print("glitch: worse carry direction in both orders")
        steps = code_steps(record(up_kick=4e-6, down_kick=1e-6), SEQUENCE)["steps"]
        value, step = worst(steps, [(127, 128), (128, 127)], "impulse")
        self.assertEqual(step["new_code"], 128)
        self.assertAlmostEqual(value * 1e15, 4.98, delta=1e-6)
        steps = code_steps(record(up_kick=1e-6, down_kick=4e-6), SEQUENCE)["steps"]
        value, step = worst(steps, [(127, 128), (128, 127)], "impulse")
        self.assertEqual(step["new_code"], 127)
        self.assertAlmostEqual(value * 1e15, 4.98, delta=1e-6)

    def test_settle_either_step(self):
        print("glitch: slower settling step in both orders")
        steps = code_steps(record(), SEQUENCE)["steps"]
        value, step = worst(steps, [(0, 255), (127, 128)], "settle")
        self.assertEqual(step["new_code"], 255)
        self.assertGreater(value, 100 * NS)

        # 0.3 uA held 300 ns past the carry outlasts the full-scale ramp
        steps = code_steps(record(linger=300 * NS), SEQUENCE)["steps"]
        value, step = worst(steps, [(0, 255), (127, 128)], "settle")
        self.assertEqual(step["new_code"], 128)
        self.assertAlmostEqual(value / NS, 300 + 1 / 3, delta=1e-6)

    def test_missing_pair_fails(self):
        print("glitch: a missing step fails")
        steps = code_steps(record(), SEQUENCE)["steps"]
        with self.assertRaises(ValueError):
            worst(steps, [(1, 2)], "impulse")


class NeverSettles(unittest.TestCase):

    def test_drift_to_the_end(self):
        print("glitch: a drifting last step gives no figure")
        wave = record(tail=[(0.2e-6, 0.0), (2e-6, 1.0e-6)])
        with self.assertRaises(ValueError):
            code_steps(wave, SEQUENCE)

    def test_ringing_to_the_end(self):
        print("glitch: a ringing last step gives no figure")
        tail = [(0.2e-6 + 0.3e-6 * index, 0.3e-6 * (-1) ** index) for index in range(7)]
        with self.assertRaises(ValueError):
            code_steps(record(tail=tail), SEQUENCE)

    def test_post_gives_no_figure(self):
        print("glitch: post script on a record that never settles")
        done = run_post("glitch_unsettled.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("glitch_fc", done.stdout)

    def test_post_dead_circuit(self):
        print("glitch: post script on a dead circuit")
        done = run_post("glitch_dead.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


class BadInput(unittest.TestCase):

    def test_missing_record(self):
        print("glitch: missing record")
        done = run_post(None)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_records(self):
        for name in ("glitch_garbled_header.txt", "glitch_garbled_word.txt",
                     "glitch_garbled_nan.txt", "glitch_garbled_short.txt",
                     "glitch_garbled_order.txt", "glitch_garbled_empty.txt"):
            with self.subTest(name=name):
                print(f"glitch: garbled record {name}")
                with self.assertRaises(ValueError):
                    read_wave(os.path.join(CASES, name))
                done = run_post(name)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")

    def test_missing_edge(self):
        print("glitch: a record with one load edge missing")
        done = run_post("glitch_four_edges.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
