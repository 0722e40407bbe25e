"""8-bit DAC INL, DNL and carry DNL tests"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.inl import (carry_codes, carry_dnl, dnl, endpoint_inl, read_code_table,  # noqa: E402
                      read_currents, worst)

CASES = os.path.join(ROOT, "tests", "cases")
LSB = 0.392e-6
OFFSET = 0.5e-9


def case(name):
    return os.path.join(CASES, name)


def carry_table(shifts):
    # shift every code from each carry upwards by its error in LSB
    table = {}
    for code in carry_codes():
        error = sum(value for carry, value in shifts.items() if code >= carry)
        table[code] = OFFSET + (code + error) * LSB
    return table


def run_post(script, case_name, target, *options):
    folder = tempfile.mkdtemp()
    try:
        if case_name is not None:
            shutil.copy(case(case_name), os.path.join(folder, target))
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *options],
                                env=environment, capture_output=True, text=True)
    finally:
        shutil.rmtree(folder)
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    return result, values


class EightBitTransfer(unittest.TestCase):

    def test_bowed_transfer(self):
        print("bowed 256-code transfer")
        currents = read_currents(case("dac8_currents_bow.txt"), bits=8)
        self.assertEqual(len(currents), 256)
        self.assertAlmostEqual(worst(endpoint_inl(currents, bits=8)), 0.4, delta=0.002)
        self.assertAlmostEqual(worst(dnl(currents, bits=8)), 0.2543, delta=0.0005)

    def test_six_bit_length_fails(self):
        print("256 codes read as 6 bits")
        with self.assertRaises(ValueError):
            read_currents(case("dac8_currents_bow.txt"))


class CarryDnl(unittest.TestCase):

    def test_carry_codes(self):
        print("carry codes")
        codes = carry_codes()
        self.assertEqual(len(codes), 32)
        self.assertEqual(codes[:5], [0, 15, 16, 31, 32])
        self.assertEqual(codes[-3:], [239, 240, 255])

    def test_known_steps(self):
        # +0.2 LSB at 47 to 48 and -0.3 LSB at 127 to 128, so the endpoint LSB shrinks by 0.1/255
        print("known carry steps")
        steps = carry_dnl(carry_table({48: 0.2, 128: -0.3}))
        self.assertEqual(sorted(steps), list(range(16, 256, 16)))
        self.assertAlmostEqual(steps[48], 1.2 / (1 - 0.1 / 255) - 1, places=9)
        self.assertAlmostEqual(steps[128], 0.7 / (1 - 0.1 / 255) - 1, places=9)
        self.assertAlmostEqual(steps[16], 1 / (1 - 0.1 / 255) - 1, places=9)

    def test_worst_in_both_orders(self):
        print("worst carry in both orders")
        self.assertAlmostEqual(worst(carry_dnl(carry_table({48: 0.2, 128: -0.3})).values()),
                               -0.2997, delta=0.0002)
        self.assertAlmostEqual(worst(carry_dnl(carry_table({48: 0.3, 128: -0.2})).values()),
                               0.2996, delta=0.0002)

    def test_missing_code_fails(self):
        print("carry table without code 128")
        table = carry_table({})
        del table[128]
        with self.assertRaises(ValueError):
            carry_dnl(table)

    def test_flat_transfer_fails(self):
        print("flat carry table")
        with self.assertRaises(ValueError):
            carry_dnl({code: 1e-6 for code in carry_codes()})

    def test_reads_known_file(self):
        print("carry file")
        table = read_code_table(case("dac8_carry_known.txt"), carry_codes())
        self.assertEqual(list(table), carry_codes())
        self.assertAlmostEqual(worst(carry_dnl(table).values()), -0.2997, delta=0.0002)

    def test_bad_files_fail(self):
        for name in ("dac8_carry_garbled.txt", "dac8_carry_missing.txt",
                     "dac8_currents_bow.txt"):
            print(f"carry file {name}")
            with self.subTest(name=name), self.assertRaises(ValueError):
                read_code_table(case(name), carry_codes())
        with self.assertRaises(OSError):
            read_code_table(case("no_such_carry.txt"), carry_codes())


class Posts(unittest.TestCase):

    def test_inl_post_known_answer(self):
        print("dac_inl_post --bits 8 on the bowed transfer")
        result, values = run_post("dac_inl_post.py", "dac8_currents_bow.txt", "dac8_currents.txt", "--bits", "8")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(values["inl_lsb"], 0.4, delta=0.002)
        self.assertAlmostEqual(values["dnl_lsb"], 0.2543, delta=0.0005)

    def test_inl_post_refuses_bad_files(self):
        for name in (None, "dac8_currents_short.txt", "dac8_currents_garbled.txt",
                     "dac8_currents_order.txt"):
            print(f"dac_inl_post --bits 8 on {name}")
            with self.subTest(name=name):
                result, values = run_post("dac_inl_post.py", name, "dac8_currents.txt", "--bits", "8")
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(values, {})

    def test_carry_post_known_answer(self):
        print("dac8_carry_post on the known steps")
        result, values = run_post("dac8_carry_post.py", "dac8_carry_known.txt", "dac8_carry.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(values["dnl_carry_lsb"], -0.2997, delta=0.0002)

    def test_carry_post_refuses_bad_files(self):
        for name in (None, "dac8_carry_garbled.txt", "dac8_carry_missing.txt"):
            print(f"dac8_carry_post on {name}")
            with self.subTest(name=name):
                result, values = run_post("dac8_carry_post.py", name, "dac8_carry.txt")
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(values, {})


if __name__ == "__main__":
    unittest.main(verbosity=2)
