"""Endpoint INL and DNL tests"""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.inl import dnl, endpoint_inl, lsb_size, read_currents, worst  # noqa: E402

LSB = 1.587e-6
OFFSET = 40e-12


def ramp(errors=None, lsb=LSB, offset=OFFSET):
    errors = errors or {}
    return [offset + (code + errors.get(code, 0.0)) * lsb for code in range(64)]


class KnownAnswer(unittest.TestCase):

    def test_straight_ramp_has_no_error(self):
        currents = ramp()
        self.assertAlmostEqual(lsb_size(currents), LSB, delta=LSB * 1e-12)
        self.assertLess(max(abs(value) for value in endpoint_inl(currents)), 1e-9)
        self.assertLess(max(abs(value) for value in dnl(currents)), 1e-9)

    def test_gain_and_offset_are_removed(self):
        # scale the ramp and lift code 0
        currents = ramp(lsb=LSB * 1.07, offset=3e-6)
        self.assertLess(max(abs(value) for value in endpoint_inl(currents)), 1e-9)

    def test_one_bowed_code(self):
        # lift code 20 by half an LSB
        inl = endpoint_inl(ramp({20: 0.5}))
        self.assertAlmostEqual(inl[20], 0.5, places=9)
        self.assertAlmostEqual(inl[19], 0.0, places=9)
        self.assertAlmostEqual(inl[21], 0.0, places=9)

        # check the step into and out of code 20
        steps = dnl(ramp({20: 0.5}))
        self.assertEqual(len(steps), 63)
        self.assertAlmostEqual(steps[19], 0.5, places=9)
        self.assertAlmostEqual(steps[20], -0.5, places=9)

    def test_sag_keeps_its_sign(self):
        inl = endpoint_inl(ramp({40: -0.25}))
        self.assertAlmostEqual(worst(inl), -0.25, places=9)

    def test_midscale_bow_against_endpoints(self):
        # bow the middle code, which an end-fit line must not absorb
        currents = ramp({31: 0.3, 32: 0.3})
        self.assertAlmostEqual(worst(endpoint_inl(currents)), 0.3, places=9)
        self.assertAlmostEqual(worst(dnl(currents)), 0.3, places=9)


class WorstPick(unittest.TestCase):

    def test_larger_error_at_high_code(self):
        inl = endpoint_inl(ramp({5: 0.2, 50: -0.6}))
        self.assertAlmostEqual(worst(inl), -0.6, places=9)
        self.assertEqual(inl.index(worst(inl)), 50)

    def test_larger_error_at_low_code(self):
        inl = endpoint_inl(ramp({5: -0.6, 50: 0.2}))
        self.assertAlmostEqual(worst(inl), -0.6, places=9)
        self.assertEqual(inl.index(worst(inl)), 5)

    def test_positive_beats_smaller_negative(self):
        inl = endpoint_inl(ramp({10: 0.45, 60: -0.15}))
        self.assertAlmostEqual(worst(inl), 0.45, places=9)
        inl = endpoint_inl(ramp({10: -0.15, 60: 0.45}))
        self.assertAlmostEqual(worst(inl), 0.45, places=9)

    def test_dnl_worst_in_both_orders(self):
        steps = dnl(ramp({8: 0.1, 44: 0.7}))
        self.assertAlmostEqual(worst(steps), 0.7, places=9)
        steps = dnl(ramp({8: 0.7, 44: 0.1}))
        self.assertAlmostEqual(worst(steps), 0.7, places=9)

    def test_empty_list_fails(self):
        with self.assertRaises(ValueError):
            worst([])


class BadInput(unittest.TestCase):

    def test_short_and_long_lists_fail(self):
        with self.assertRaises(ValueError):
            endpoint_inl(ramp()[:63])
        with self.assertRaises(ValueError):
            dnl(ramp() + [ramp()[-1]])

    def test_non_finite_values_fail(self):
        for bad in (math.nan, math.inf, -math.inf):
            currents = ramp()
            currents[17] = bad
            with self.subTest(value=bad), self.assertRaises(ValueError):
                endpoint_inl(currents)

    def test_flat_or_falling_transfer_fails(self):
        with self.assertRaises(ValueError):
            endpoint_inl([1e-6] * 64)
        with self.assertRaises(ValueError):
            dnl(list(reversed(ramp())))

    def test_text_value_fails(self):
        currents = ramp()
        currents[3] = "1.2u"
        with self.assertRaises(ValueError):
            endpoint_inl(currents)


class ReadCurrents(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def table(self, currents):
        return "".join(f" {code:.8e}  {value:.8e} \n" for code, value in enumerate(currents))

    def test_reads_ngspice_table(self):
        path = self.write(self.table(ramp({20: 0.5})))
        currents = read_currents(path)
        self.assertEqual(len(currents), 64)
        self.assertAlmostEqual(endpoint_inl(currents)[20], 0.5, places=6)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            read_currents(os.path.join(tempfile.gettempdir(), "no_such_dac_currents.txt"))

    def test_short_file_fails(self):
        path = self.write(self.table(ramp()[:40]))
        with self.assertRaises(ValueError):
            read_currents(path)

    def test_long_file_fails(self):
        path = self.write(self.table(ramp() + [1e-4]))
        with self.assertRaises(ValueError):
            read_currents(path)

    def test_garbled_line_fails(self):
        lines = self.table(ramp()).splitlines(keepends=True)
        lines[30] = " 3.00000000e+01  ******** \n"
        with self.assertRaises(ValueError):
            read_currents(self.write("".join(lines)))

    def test_extra_column_fails(self):
        lines = self.table(ramp()).splitlines(keepends=True)
        lines[12] = lines[12].rstrip() + " 0.0\n"
        with self.assertRaises(ValueError):
            read_currents(self.write("".join(lines)))

    def test_codes_out_of_order_fail(self):
        lines = self.table(ramp()).splitlines(keepends=True)
        lines[5], lines[6] = lines[6], lines[5]
        with self.assertRaises(ValueError):
            read_currents(self.write("".join(lines)))


if __name__ == "__main__":
    unittest.main(verbosity=2)
