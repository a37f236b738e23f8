# ----------------------------------------------------------------------------
# test_constraint_slews.py    readings and candidates of the constraint study
# ----------------------------------------------------------------------------

import argparse
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import constraint_slews as study  # noqa: E402

INDEX = (0.015, 0.32, 1.3)
DATA = (0.015, 0.075, 0.32, 0.65, 1.3)
CLOCK = (0.015, 0.075, 0.32, 0.65, 1.3)


def plane(a, b, c):
    """Values a + b D + c CLK over the grid."""
    return {(d, k): a + b * d + c * k for d in DATA for k in CLOCK}


class Interpolation(unittest.TestCase):

    def test_between_and_past_the_points(self):
        values = [0.2, 0.3, 0.5]
        # halfway between 0.015 and 0.32, and between 0.32 and 1.3
        self.assertAlmostEqual(study.interpolated(INDEX, values, 0.1675), 0.25)
        self.assertAlmostEqual(study.interpolated(INDEX, values, 0.81), 0.4)
        # past the last point along the last segment, before the first along the first
        self.assertAlmostEqual(study.interpolated(INDEX, values, 2.28), 0.7)
        self.assertAlmostEqual(study.interpolated(INDEX, values, 0.0), 0.2 - 0.1 * 0.015 / 0.305)

    def test_tables_read_a_plane_exactly(self):
        values = plane(0.1, 0.2, 0.3)
        for which in ("setup", "hold", "quiet"):
            with self.subTest(which=which):
                # a table over one pin is taken at the other pin's smallest
                if which == "hold":
                    expected = 0.1 + 0.2 * 0.015 + 0.3 * 0.075
                else:
                    expected = 0.1 + 0.2 * 0.075 + 0.3 * 0.015
                self.assertAlmostEqual(study.table_reading(which, values, 0.075, 0.075), expected)
        self.assertAlmostEqual(study.grid_reading(values, 0.075, 0.075), 0.1 + 0.5 * 0.075)


class Candidates(unittest.TestCase):

    def test_setup_that_grows_with_d(self):
        # grows with D only: the scalar at 0.075 is short by 0.2 (1.3 - 0.075),
        # the scalar where longest long by the same at D 0.075 and more at 0.015
        found = study.candidates("setup", plane(0.2, 0.2 * 1 / 1.225, 0.0), DATA, CLOCK)
        short, _ = found["scalar at 0.075 ns"]
        self.assertAlmostEqual(short, 0.2)
        short, long = found["scalar where longest"]
        self.assertEqual(short, 0.0)
        self.assertAlmostEqual(long, 0.2 * 1.285 / 1.225)
        for error in found["table over one pin"]:
            self.assertAlmostEqual(error, 0.0)

    def test_table_over_the_wrong_pin_reads_short_in_either_order(self):
        # the hold's table runs over CLK at D's smallest; a hold that grows
        # with D is read short at D's largest, one that falls with D long
        short, long = study.candidates("hold", plane(0.3, 0.1, 0.0), DATA, CLOCK)["table over one pin"]
        self.assertAlmostEqual(short, 0.1 * 1.285)
        self.assertEqual(long, 0.0)
        short, long = study.candidates("hold", plane(0.3, -0.1, 0.0), DATA, CLOCK)["table over one pin"]
        self.assertEqual(short, 0.0)
        self.assertAlmostEqual(long, 0.1 * 1.285)

    def test_grid_without_an_index_point_fails(self):
        with self.assertRaisesRegex(study.StudyError, "lacks the transitions 0.32"):
            study.candidates("setup", {(d, k): 0.0 for d in (0.015, 0.075, 1.3) for k in CLOCK},
                             (0.015, 0.075, 1.3), CLOCK)

    def test_longest_points(self):
        # the setups are taken with D at its largest transition, the hold with CLK at its largest
        self.assertEqual(study.longest_point("setup"), (1.3, 0.015))
        self.assertEqual(study.longest_point("quiet"), (1.3, 0.015))
        self.assertEqual(study.longest_point("hold"), (0.015, 1.3))

    def test_garbled_transitions_are_refused(self):
        for word in ("0.1,x", "0,0.3", ""):
            with self.subTest(word=word):
                with self.assertRaises(argparse.ArgumentTypeError):
                    study.slews(word)


if __name__ == "__main__":
    unittest.main()
