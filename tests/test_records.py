"""Model record statistics tests"""

import glob
import math
import os
import random
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import records_inl  # noqa: E402
import records_spread  # noqa: E402
import records_yield  # noqa: E402
from records_stats import (bit_deviations, bit_weights, chi_square_quantile,  # noqa: E402
                           fraction_within, interpolate, mean, percentile, read_model_params,
                           read_values, reference_voltage, refer_to_supply, sample_sigma,
                           sigma_interval, unit_sigma, worst_magnitude)

CASES = os.path.join(ROOT, "tests", "cases")
GOOD_PARAMS = os.path.join(CASES, "model_check_params.txt")
LSB = 1.587e-6


def transfer(weights, offset=40e-12):
    return [offset + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
            for code in range(64)]


def units_transfer(errors, unit=LSB):
    """Currents of a DAC whose unit u (1 to 63) has relative error errors[u - 1]."""
    weights = []
    for bit in range(6):
        weights.append(sum(unit * (1 + errors[index - 1])
                           for index in range(1 << bit, 2 << bit)))
    return transfer(weights)


class Statistics(unittest.TestCase):

    def test_mean_and_sigma_known_answer(self):
        print("checking mean and sample sigma", flush=True)
        values = [2, 4, 4, 4, 5, 5, 7, 9]
        self.assertAlmostEqual(mean(values), 5.0)
        self.assertAlmostEqual(sample_sigma(values), math.sqrt(32 / 7))

    def test_percentile_is_nearest_rank(self):
        print("checking the nearest-rank percentile", flush=True)
        values = list(range(1, 1001))
        random.Random(3).shuffle(values)
        self.assertEqual(percentile(values, 0.99), 990)
        self.assertEqual(percentile(list(range(1, 101)), 0.99), 99)
        self.assertEqual(percentile([5.0], 0.99), 5.0)
        self.assertEqual(percentile([3, 1, 2], 1.0), 3)

    def test_fraction_within_includes_the_limits(self):
        print("checking the fraction within limits", flush=True)
        self.assertAlmostEqual(fraction_within([96.0, 100.0, 104.0, 104.01], 96, 104), 0.75)
        self.assertAlmostEqual(fraction_within([0.69, 0.71], 0.0, 0.7), 0.5)

    def test_worst_magnitude_in_both_orders(self):
        print("checking the worst magnitude in both orders", flush=True)
        self.assertAlmostEqual(worst_magnitude([0.2, -0.6]), 0.6)
        self.assertAlmostEqual(worst_magnitude([-0.6, 0.2]), 0.6)
        self.assertAlmostEqual(worst_magnitude([0.45, -0.15]), 0.45)
        self.assertAlmostEqual(worst_magnitude([-0.15, 0.45]), 0.45)

    def test_bad_values_fail(self):
        print("checking that empty and non-finite values fail", flush=True)
        for function in (mean, sample_sigma, worst_magnitude):
            with self.assertRaises(ValueError):
                function([])
            with self.assertRaises(ValueError):
                function([1.0, float("nan")])
        with self.assertRaises(ValueError):
            sample_sigma([1.0])
        with self.assertRaises(ValueError):
            percentile([1.0, 2.0], 0.0)
        with self.assertRaises(ValueError):
            percentile([1.0, float("inf")], 0.5)

    def test_chi_square_quantiles(self):
        print("checking the chi-square quantiles against tables", flush=True)
        self.assertAlmostEqual(chi_square_quantile(50, 1.959964), 71.420, delta=0.05)
        self.assertAlmostEqual(chi_square_quantile(50, -1.959964), 32.357, delta=0.05)
        self.assertAlmostEqual(chi_square_quantile(45, 1.959964), 65.410, delta=0.05)
        low, high = sigma_interval(1.0, 50)
        self.assertAlmostEqual(low, math.sqrt(50 / 71.420), delta=0.001)
        self.assertAlmostEqual(high, math.sqrt(50 / 32.357), delta=0.001)


class UnitSigma(unittest.TestCase):

    def test_bit_weights_of_a_known_transfer(self):
        print("checking bit weights of a known transfer", flush=True)
        weights = [LSB * (1 << bit) * (1 + 0.01 * bit) for bit in range(6)]
        for fitted, expected in zip(bit_weights(transfer(weights)), weights):
            self.assertAlmostEqual(fitted / expected, 1.0, places=9)

    def test_bit_deviations_known_answer(self):
        print("checking bit deviations from the endpoint share", flush=True)
        ideal = bit_deviations([LSB * (1 << bit) for bit in range(6)])
        self.assertLess(max(abs(value) for value in ideal), 1e-12)

        # bit 0 half an LSB heavy
        heavy = bit_deviations([LSB * 1.5] + [LSB * (1 << bit) for bit in range(1, 6)])
        self.assertAlmostEqual(heavy[0], 1.5 * 63 / 63.5 - 1, places=9)
        self.assertAlmostEqual(heavy[5], 63 / 63.5 - 1, places=9)

    def test_swapped_bits_show(self):
        print("checking that swapped bits show as deviations", flush=True)
        weights = [LSB * (1 << bit) for bit in range(6)]
        weights[4], weights[5] = weights[5], weights[4]
        deviations = bit_deviations(bit_weights(transfer(weights)))
        self.assertAlmostEqual(deviations[4], 1.0, places=9)
        self.assertAlmostEqual(deviations[5], -0.5, places=9)

    def test_unit_sigma_recovers_the_drawn_sigma(self):
        print("checking the unit sigma fit on 400 drawn DACs", flush=True)
        generator = random.Random(7)
        for sigma in (0.005, 0.02):
            sets = []
            for _ in range(400):
                errors = [generator.gauss(0.0, sigma) for _ in range(63)]
                sets.append(bit_deviations(bit_weights(units_transfer(errors))))
            fitted, degrees = unit_sigma(sets)
            self.assertEqual(degrees, 5 * 399)
            self.assertAlmostEqual(fitted / sigma, 1.0, delta=0.05)

    def test_unit_sigma_ignores_a_systematic_bow(self):
        print("checking that a bow common to every sample is removed", flush=True)
        generator = random.Random(11)
        plain, bowed = [], []
        for _ in range(50):
            errors = [generator.gauss(0.0, 0.01) for _ in range(63)]
            plain.append(bit_deviations(bit_weights(units_transfer(errors))))
            errors = [error + (0.02 if index >= 32 else 0.0) for index, error in enumerate(errors)]
            bowed.append(bit_deviations(bit_weights(units_transfer(errors))))
        self.assertAlmostEqual(unit_sigma(plain)[0], unit_sigma(bowed)[0], delta=2e-4)

    def test_unit_sigma_refuses_bad_sets(self):
        print("checking that short or garbled deviation sets fail", flush=True)
        with self.assertRaises(ValueError):
            unit_sigma([[0.0] * 6])
        with self.assertRaises(ValueError):
            unit_sigma([[0.0] * 6, [0.0] * 5])
        with self.assertRaises(ValueError):
            unit_sigma([[0.0] * 6, [0.0] * 5 + [float("nan")]])
        with self.assertRaises(ValueError):
            bit_weights([0.0] * 63)


class Parameters(unittest.TestCase):

    def test_good_file_is_read(self):
        print("checking that the model's own test parameters are read", flush=True)
        params = read_model_params(GOOD_PARAMS)
        self.assertEqual(len(params), 31)
        self.assertEqual(params["ota_drift_curve_v_per_c2"], -3e-7)
        self.assertEqual(params["string_seed"], 1)

    def test_garbled_files_fail(self):
        cases = sorted(glob.glob(os.path.join(CASES, "model_garbled_*.txt")))
        cases += sorted(glob.glob(os.path.join(CASES, "records_garbled_*.txt")))
        self.assertGreaterEqual(len(cases), 9)
        for case in cases:
            print(f"checking that {os.path.basename(case)} is refused", flush=True)
            with self.assertRaises(ValueError):
                read_model_params(case)
        with self.assertRaises(OSError):
            read_model_params(os.path.join(CASES, "no_such_params.txt"))

    def test_free_names_still_need_numbers(self):
        print("checking the spread reader", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "spread.txt")
            with open(path, "w") as handle:
                handle.write("# spreads\ndac_unit_sigma = 0.01\nrep_ratio_sigma = 3.2e-3\n")
            self.assertEqual(read_values(path), {"dac_unit_sigma": 0.01, "rep_ratio_sigma": 0.0032})
            for text in ("dac_unit_sigma = nan\n", "dac_unit_sigma = 0.01 %\n",
                         "dac_unit_sigma 0.01\n", "dac_unit_sigma = 1e\n",
                         "dac_unit_sigma = 0.01\ndac_unit_sigma = 0.02\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(ValueError):
                    read_values(path)

    def test_restating_the_supply_keeps_vref(self):
        print("checking that the Vref terms restated at 1.80 V give the same Vref", flush=True)
        params = read_model_params(GOOD_PARAMS)
        params["ref_vdd_v"] = 1.62
        moved = refer_to_supply(params, 1.8)
        self.assertEqual(moved["ref_vdd_v"], 1.8)
        for temp in (0.0, 27.0, 70.0):
            for supply in (1.62, 1.8, 1.98):
                for code in (0, 3, 7):
                    self.assertAlmostEqual(reference_voltage(moved, temp, code, supply),
                                           reference_voltage(params, temp, code, supply),
                                           places=12)

    def test_interpolation_reaches_each_corner(self):
        print("checking the process interpolation", flush=True)
        typical = read_model_params(GOOD_PARAMS)
        slow = dict(typical, ru_ohm=1200.0, rsw5_ohm=45.0, ref_dvth_v=0.08)
        fast = dict(typical, ru_ohm=900.0, rsw5_ohm=33.0, ref_dvth_v=0.10)
        corners = {"tt": typical, "ss": slow, "ff": fast}

        # each side and its clip
        self.assertAlmostEqual(interpolate(corners, 0.0, 0.0)["ru_ohm"], typical["ru_ohm"])
        self.assertAlmostEqual(interpolate(corners, 3.0, 3.0)["ru_ohm"], 900.0)
        self.assertAlmostEqual(interpolate(corners, -3.0, -3.0)["ru_ohm"], 1200.0)
        self.assertAlmostEqual(interpolate(corners, 0.0, -6.0)["ru_ohm"], 1200.0)
        self.assertAlmostEqual(interpolate(corners, 0.0, 1.5)["ru_ohm"],
                               (typical["ru_ohm"] + 900.0) / 2)

        # the resistor follows its own draw and the switches the MOS draw
        point = interpolate(corners, 3.0, -3.0)
        self.assertAlmostEqual(point["ru_ohm"], 1200.0)
        self.assertAlmostEqual(point["rsw5_ohm"], 33.0)
        self.assertAlmostEqual(point["ref_dvth_v"], 0.10)
        self.assertEqual(point["dac_seed"], typical["dac_seed"])
        with self.assertRaises(ValueError):
            interpolate({"tt": typical, "ss": slow}, 0.0, 0.0)
        with self.assertRaises(ValueError):
            interpolate(corners, float("nan"), 0.0)


class Records(unittest.TestCase):

    def test_replica_sigma_removes_the_units_share(self):
        print("checking the replica sigma", flush=True)
        spread = {"dac_unit_sigma": 0.01, "rep_ratio_sigma": 0.0032}
        expected = math.sqrt(0.0032 ** 2 - 0.01 ** 2 / 63)
        self.assertAlmostEqual(records_yield.replica_sigma(spread), expected, places=12)
        with self.assertRaises(ValueError):
            records_yield.replica_sigma({"dac_unit_sigma": 0.05, "rep_ratio_sigma": 0.0032})

    def test_inl_draws_known_answer(self):
        print("checking the INL summary on a bowed code", flush=True)
        straight = [code * LSB for code in range(64)]
        bowed = list(straight)
        bowed[20] += 0.5 * LSB
        lines = ["inl: start", "currents 5 " + " ".join(f"{value:.9e}" for value in straight),
                 "currents 6 " + " ".join(f"{value:.9e}" for value in bowed), "inl: done 2 draws"]
        transfers = records_inl.parse_draws(lines, 2, 5)
        worst_inl, worst_dnl, figures = records_inl.summarize(transfers)
        self.assertAlmostEqual(worst_inl[1], 0.5, places=6)
        self.assertAlmostEqual(worst_dnl[1], 0.5, places=6)
        self.assertAlmostEqual(figures["inl_max_lsb"], 0.5, places=6)
        self.assertEqual(figures["inl_max_seed"], 6)

        # the same draws the other way round
        lines = [lines[0], lines[2].replace("currents 6", "currents 5"),
                 lines[1].replace("currents 5", "currents 6"), lines[3]]
        figures = records_inl.summarize(records_inl.parse_draws(lines, 2, 5))[2]
        self.assertEqual(figures["inl_max_seed"], 5)

    def test_inl_draws_garbled(self):
        print("checking that garbled INL output fails", flush=True)
        row = " ".join(f"{code * LSB:.9e}" for code in range(64))
        with self.assertRaises(ValueError):
            records_inl.parse_draws([f"currents 1 {row}"], 2, 1)
        with self.assertRaises(ValueError):
            records_inl.parse_draws([f"currents 2 {row}"], 1, 1)
        with self.assertRaises(ValueError):
            records_inl.parse_draws([f"currents 1 {row} extra"], 1, 1)
        with self.assertRaises(ValueError):
            records_inl.summarize(records_inl.parse_draws(
                ["currents 1 " + " ".join(["nan"] * 64)], 1, 1))

    def test_yield_results_parse(self):
        print("checking the yield output parser", flush=True)
        good = ["yield: parts from x",
                "part 0 tc 3 trim 29 untrimmed_ua 97.0 fs_ua 100.2 field_ua 100.9",
                "part 1 tc 2 trim 31 untrimmed_ua 99.5 fs_ua 99.8 field_ua 95.9",
                "yield: done 2 parts"]
        results = records_yield.parse_results(good, 2)
        self.assertEqual([result["trim"] for result in results], [29, 31])
        self.assertAlmostEqual(results[1]["field_ua"], 95.9)
        figures = records_yield.describe([result["field_ua"] for result in results])
        self.assertAlmostEqual(figures["yield"], 0.5)
        self.assertEqual(figures["fails"], 1)
        self.assertAlmostEqual(figures["min"], 95.9)

    def test_yield_results_garbled(self):
        print("checking that garbled yield output fails", flush=True)
        line = "part 0 tc 3 trim 29 untrimmed_ua 97.0 fs_ua 100.2 field_ua 100.9"
        for lines, count in (([line], 1),
                             ([line, "yield: done 2 parts"], 2),
                             ([line.replace("part 0", "part 1"), "yield: done 1 parts"], 1),
                             ([line.replace("100.2", "nan"), "yield: done 1 parts"], 1),
                             ([line.replace("fs_ua", "fs"), "yield: done 1 parts"], 1)):
            with self.assertRaises(ValueError):
                records_yield.parse_results(lines, count)

    def test_sample_figures_garbled(self):
        print("checking that a garbled sample log fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            run = os.path.join(folder, "spec", "rep_match", "tt_1v80_27C_sample_1")
            os.makedirs(run)
            log = os.path.join(run, "run.log")
            for text in ("rep_error_pct = 0.1\nrep_error_pct = 0.2\n", "ifs_ua = 100\n",
                         "rep_error_pct = abc\n"):
                with open(log, "w") as handle:
                    handle.write(text)
                with self.assertRaises(SystemExit):
                    records_spread.rep_spread(folder, 1)
            with open(log, "w") as handle:
                handle.write("rep_error_pct           =  1.5e-01\n")
            with self.assertRaises(SystemExit):
                records_spread.rep_spread(folder, 2)


def trim_step_runs(folder, cases):
    """Lay case logs out as the trim_step samples of a run folder, in the order given."""
    for index, case in enumerate(cases, start=1):
        run = os.path.join(folder, "spec", "trim_step", f"tt_1v80_27C_sample_{index}")
        os.makedirs(run)
        shutil.copy(os.path.join(CASES, f"records_trim_step_{case}.txt"),
                    os.path.join(run, "post.log"))
    return folder


class StringSpread(unittest.TestCase):

    def test_known_answer_in_both_orders(self):
        print("checking the string unit sigma from an ideal and a heavy sample", flush=True)
        # segment 5 of one sample 1% heavy: sigma = sqrt(31248 / 5) a / (63 + 32 a)
        heavy = 0.01
        expected = math.sqrt(31248 / 5) * heavy / (63 + 32 * heavy)
        fixed = 86000 / (86 * (63000 + 320) / 63) - 1
        for order in (["ideal", "heavy"], ["heavy", "ideal"]):
            with tempfile.TemporaryDirectory() as folder:
                values = records_spread.string_spread(trim_step_runs(folder, order), 2)
            self.assertAlmostEqual(values["string_unit_sigma"], expected, places=9)
            self.assertEqual(values["string_unit_degrees"], 5)
            self.assertLess(values["string_unit_sigma_low"], expected)
            self.assertGreater(values["string_unit_sigma_high"], expected)
            self.assertAlmostEqual(values["string_fixed_deviation_mean"], fixed / 2, places=9)
            self.assertAlmostEqual(values["string_unit_ohm_mean"], 1002.54, places=6)
            self.assertEqual(values["string_samples_step_max"], 1.2)
            self.assertEqual(values["string_samples_step_min"], 0.9)

    def test_equal_samples_give_no_spread(self):
        print("checking that identical samples give a zero string sigma", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            values = records_spread.string_spread(trim_step_runs(folder, ["heavy", "heavy"]), 2)
        self.assertAlmostEqual(values["string_unit_sigma"], 0.0, places=12)

    def test_garbled_or_missing_samples_fail(self):
        for case in ("garbled", "missing", "negative"):
            print(f"checking that a trim_step sample with records_trim_step_{case}.txt fails",
                  flush=True)
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(SystemExit):
                    records_spread.string_spread(trim_step_runs(folder, ["ideal", case]), 2)
        print("checking that a missing trim_step sample fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                records_spread.string_spread(trim_step_runs(folder, ["ideal", "heavy"]), 3)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                records_spread.string_spread(folder, 2)

        # figures in the deck's log alone, where the post script never ran
        print("checking that a trim_step sample without its post log fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            trim_step_runs(folder, ["ideal", "heavy"])
            run = os.path.join(folder, "spec", "trim_step", "tt_1v80_27C_sample_2")
            os.rename(os.path.join(run, "post.log"), os.path.join(run, "run.log"))
            with self.assertRaises(SystemExit):
                records_spread.string_spread(folder, 2)

    def test_yield_parts_carry_the_string_draw(self):
        print("checking the string sigma and seed of drawn parts", flush=True)
        typical = read_model_params(GOOD_PARAMS)
        corners = {"tt": typical, "ss": dict(typical), "ff": dict(typical)}
        spread = {"dac_unit_sigma": 0.005, "rep_ratio_sigma": 0.003, "cmp_offset_sigma_v": 0.001,
                  "vref_sigma_v": 0.002, "string_unit_sigma": 0.004}
        parts = records_yield.draw_parts(corners, spread, 3, 1)
        for index, (_, params) in enumerate(parts):
            self.assertEqual(params["string_sigma"], 0.004)
            self.assertEqual(params["string_seed"], records_yield.STRING_SEED_BASE + index)
            self.assertEqual(params["dac_seed"], records_yield.DAC_SEED_BASE + index)
            self.assertNotEqual(params["string_seed"], params["dac_seed"])


if __name__ == "__main__":
    unittest.main()
