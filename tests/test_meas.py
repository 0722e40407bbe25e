"""Measurement code tests."""
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir))

from meas.boxtc import box_tc_ppm  # noqa: E402
from meas.codepick import pick_flattest, zero_drift_code  # noqa: E402
from meas.settle import settle_time  # noqa: E402


class BoxTc(unittest.TestCase):
    def test_known_slope(self):
        # 0.16 V rising 16 uV/C is 100 ppm/C about its mean
        temps = [0, 10, 20, 30, 40, 50, 60, 70]
        values = [0.16 + 16e-6 * (t - 35) for t in temps]
        self.assertAlmostEqual(box_tc_ppm(temps, values), 100.0, places=6)

    def test_sign_and_order_free(self):
        temps = [0, 35, 70]
        rising = [0.159, 0.160, 0.161]
        falling = list(reversed(rising))
        self.assertAlmostEqual(box_tc_ppm(temps, rising), box_tc_ppm(temps, falling))
        self.assertAlmostEqual(box_tc_ppm(temps, rising), 0.002 / (0.16 * 70) * 1e6)

    def test_bowed_curve_uses_extremes(self):
        # peak in the middle, ends equal: span still counts
        temps = [0, 35, 70]
        mean = (0.16 + 0.1605 + 0.16) / 3
        self.assertAlmostEqual(box_tc_ppm(temps, [0.16, 0.1605, 0.16]),
                               0.0005 / (mean * 70) * 1e6, places=6)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            box_tc_ppm([0, 70], [0.16])
        with self.assertRaises(ValueError):
            box_tc_ppm([0], [0.16])
        with self.assertRaises(ValueError):
            box_tc_ppm([0, 70], [0.16, float("nan")])
        with self.assertRaises(ValueError):
            box_tc_ppm([0, 70], [0.16, "0.17"])
        with self.assertRaises(ValueError):
            box_tc_ppm([27, 27], [0.16, 0.17])


class CodePick(unittest.TestCase):
    def test_picks_flattest(self):
        cold = {0: 0.150, 1: 0.155, 2: 0.160, 3: 0.165}
        hot = {0: 0.158, 1: 0.1555, 2: 0.157, 3: 0.171}
        self.assertEqual(pick_flattest(cold, hot), 1)

    def test_both_orders(self):
        # the flattest code first, then last
        self.assertEqual(pick_flattest({0: 0.1, 1: 0.1}, {0: 0.1001, 1: 0.103}), 0)
        self.assertEqual(pick_flattest({0: 0.1, 1: 0.1}, {0: 0.103, 1: 0.1001}), 1)

    def test_sign_of_drift_ignored(self):
        self.assertEqual(pick_flattest({0: 0.100, 1: 0.100}, {0: 0.095, 1: 0.102}), 1)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            pick_flattest({}, {})
        with self.assertRaises(ValueError):
            pick_flattest({0: 0.1, 1: 0.1}, {0: 0.1})
        with self.assertRaises(ValueError):
            pick_flattest({0: 0.1}, {0: float("inf")})
        with self.assertRaises(ValueError):
            pick_flattest({0: "x"}, {0: 0.1})


class ZeroDrift(unittest.TestCase):
    def test_known_crossing(self):
        # drift -0.3 at code 2 and +0.1 at code 3 crosses at 2.75
        cold = {0: 1.0, 1: 1.0, 2: 1.0, 3: 1.0}
        hot = {0: 0.2, 1: 0.5, 2: 0.7, 3: 1.1}
        self.assertAlmostEqual(zero_drift_code(cold, hot), 2.75)

    def test_both_signs(self):
        # rising drift and falling drift give the same crossing
        self.assertAlmostEqual(zero_drift_code({0: 0.0, 1: 0.0}, {0: -1.0, 1: 3.0}), 0.25)
        self.assertAlmostEqual(zero_drift_code({0: 0.0, 1: 0.0}, {0: 1.0, 1: -3.0}), 0.25)

    def test_order_of_keys_free(self):
        self.assertAlmostEqual(zero_drift_code({1: 0.0, 0: 0.0}, {1: 3.0, 0: -1.0}), 0.25)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            zero_drift_code({0: 0.0, 1: 0.0}, {0: 1.0, 1: 2.0})
        with self.assertRaises(ValueError):
            zero_drift_code({0: 0.0}, {0: 1.0})
        with self.assertRaises(ValueError):
            zero_drift_code({0: 0.0, 1: 0.0}, {0: 1.0})
        with self.assertRaises(ValueError):
            zero_drift_code({0: 0.0, 1: 0.0}, {0: -1.0, 1: float("nan")})


class Settle(unittest.TestCase):
    def exponential(self, tau, target=1.0, stop=20.0, step=0.001):
        times = [index * step for index in range(int(stop / step) + 1)]
        return times, [target * (1 - math.exp(-time / tau)) for time in times]

    def test_known_answer(self):
        # 1 % band of a first-order step is reached at tau ln(100)
        times, values = self.exponential(2.0)
        self.assertAlmostEqual(settle_time(times, values, 1.0, 0.01), 2.0 * math.log(100), places=3)

    def test_scales_with_tau(self):
        times, values = self.exponential(1.0)
        fast = settle_time(times, values, 1.0, 0.01)
        times, values = self.exponential(2.0)
        self.assertAlmostEqual(settle_time(times, values, 1.0, 0.01) / fast, 2.0, places=2)

    def test_fixed_target_not_final_value(self):
        # a record that rests 5 % low never counts as settled
        times, values = self.exponential(1.0, target=0.95)
        with self.assertRaises(ValueError):
            settle_time(times, values, 1.0, 0.01)

    def test_late_excursion_counts(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        early = [1.0, 1.0, 0.5, 1.0, 1.0]
        late = [0.5, 1.0, 1.0, 1.0, 1.0]
        self.assertGreater(settle_time(times, early, 1.0, 0.01), 2.0)
        self.assertLess(settle_time(times, late, 1.0, 0.01), 1.0)

    def test_negative_target(self):
        times, values = self.exponential(1.0, target=-1.0)
        self.assertAlmostEqual(settle_time(times, values, -1.0, 0.01), math.log(100), places=3)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            settle_time([], [], 1.0, 0.01)
        with self.assertRaises(ValueError):
            settle_time([0, 1], [1.0], 1.0, 0.01)
        with self.assertRaises(ValueError):
            settle_time([0, 1], [1.0, float("nan")], 1.0, 0.01)
        with self.assertRaises(ValueError):
            settle_time([1, 0], [1.0, 1.0], 1.0, 0.01)
        with self.assertRaises(ValueError):
            settle_time([0, 1], [1.0, 1.0], 0.0, 0.01)


if __name__ == "__main__":
    unittest.main(verbosity=2)
