"""Header-checked table reader tests"""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.glitch import COLUMNS as GLITCH_COLUMNS  # noqa: E402
from meas.table import read_columns  # noqa: E402
from meas.trimstep import COLUMNS as STEP_COLUMNS  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class ReadColumns(unittest.TestCase):

    def test_good_table_gives_every_row(self):
        print("reading trim_step_good.txt", flush=True)
        table = read_columns(os.path.join(CASES, "trim_step_good.txt"), STEP_COLUMNS)
        self.assertEqual(table["code"], [float(code) for code in range(64)])
        self.assertAlmostEqual(table["resistance"][1] - table["resistance"][0], 990.0)

    def test_wrong_header_and_garbled_rows_fail(self):
        for name, columns in (("trim_step_garbled_header.txt", STEP_COLUMNS),
                              ("trim_step_garbled_nan.txt", STEP_COLUMNS),
                              ("trim_step_garbled_word.txt", STEP_COLUMNS),
                              ("glitch_garbled_short.txt", GLITCH_COLUMNS),
                              ("glitch_garbled_empty.txt", GLITCH_COLUMNS)):
            print(f"reading {name}", flush=True)
            with self.assertRaises(ValueError):
                read_columns(os.path.join(CASES, name), columns)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            read_columns(os.path.join(CASES, "no_such_table.txt"), STEP_COLUMNS)


if __name__ == "__main__":
    unittest.main()
