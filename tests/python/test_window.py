# ----------------------------------------------------------------------------
# test_window.py    Section 5.1 window check on small value files
# ----------------------------------------------------------------------------

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import window  # noqa: E402

CASES = ROOT / "tests" / "cases" / "window"
HEADER = "row,where,value,unit,netlist"


def run(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = window.main([str(item) for item in arguments])
    return code, output.getvalue(), errors.getvalue()


def point_rows(where, d, start, end, width, discharge):
    values = {"d_ns": d, "t_start_ns": start, "pulse_end_ns": end, "w_ns": width, "t_dis_ns": discharge}
    return [f"{name},{where},{value},,schematic" for name, value in values.items()]


class Conditions(unittest.TestCase):

    def test_just_inside_passes(self):
        code, output, _ = run(CASES / "inside.csv")
        self.assertEqual(code, 0, output)
        self.assertNotIn("FAIL", output)
        self.assertIn("window: 0 failed of 6", output)

    def test_each_condition_alone_fails(self):
        # discharge_late holds pulse_end below t_start + w, which the bench
        # never prints, because that is the only way to break d > t_start +
        # t_dis while the other two hold
        for case, condition in (("end_late", "d/pulse_end"), ("width_short", "w/t_dis"),
                                ("discharge_late", "d/(t_start+t_dis)")):
            with self.subTest(case=case):
                code, output, _ = run(CASES / f"{case}.csv")
                self.assertEqual(code, 1, output)
                self.assertIn("window: 1 failed of 3", output)
                points = window.read_points(CASES / f"{case}.csv")
                ratios = window.margins(next(iter(points.values())))
                failed = [name for name, ratio in ratios.items() if not ratio > 1]
                self.assertEqual(failed, [condition])

    def test_ratio_of_one_fails(self):
        points = window.read_points(CASES / "end_late.csv")
        ratios = window.margins(next(iter(points.values())))
        self.assertEqual(ratios["d/pulse_end"], 1.0)

    def test_one_row_per_point(self):
        code, output, _ = run(CASES / "two_points.csv", "--points", 2)
        self.assertEqual(code, 0, output)
        self.assertIn("tt temp=25 vdd=1.2 schematic", output)
        self.assertIn("tt temp=125 vdd=1.2 schematic", output)


# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------

class Worst(unittest.TestCase):

    def write(self, lines):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write("\n".join([HEADER] + lines) + "\n")
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_least_ratio_point_both_orders(self):
        cool = point_rows("tt temp=25 vdd=1.2", 0.40, 0.18, 0.38, 0.22, 0.04)
        hot = point_rows("tt temp=125 vdd=1.2", 0.42, 0.19, 0.41, 0.25, 0.045)
        for lines in (cool + hot, hot + cool):
            with self.subTest(first=lines[0]):
                code, output, _ = run(self.write(lines))
                self.assertEqual(code, 0, output)
                # d/pulse_end 1.0526 at 25 C against 1.0244 at 125 C
                self.assertIn("least d/pulse_end: 1.0244 at tt temp=125 vdd=1.2", output)
                # w/t_dis 5.5 at 25 C against 5.556 at 125 C
                self.assertIn("least w/t_dis: 5.5000 at tt temp=25 vdd=1.2", output)

    def test_worse_of_two_values_both_orders(self):
        base = point_rows("tt temp=25 vdd=1.2", 0.40, 0.18, 0.38, 0.22, 0.04)
        pairs = {
            "d_ns": ("0.40", "0.37"),
            "pulse_end_ns": ("0.38", "0.41"),
            "w_ns": ("0.22", "0.03"),
            "t_dis_ns": ("0.04", "0.25"),
            "t_start_ns": ("0.18", "0.39"),
        }
        for name, (good, bad) in pairs.items():
            for order in ((good, bad), (bad, good)):
                with self.subTest(name=name, order=order):
                    lines = [line for line in base if not line.startswith(name + ",")]
                    lines += [f"{name},tt temp=25 vdd=1.2,{value},,schematic" for value in order]
                    code, output, _ = run(self.write(lines))
                    self.assertEqual(code, 1, output)

    def test_failing_point_found_in_either_order(self):
        good = point_rows("tt temp=25 vdd=1.2", 0.40, 0.18, 0.38, 0.22, 0.04)
        bad = point_rows("ss temp=125 vdd=1.08", 0.40, 0.18, 0.41, 0.22, 0.04)
        for lines in (good + bad, bad + good):
            with self.subTest(first=lines[0]):
                code, output, _ = run(self.write(lines))
                self.assertEqual(code, 1, output)
                self.assertIn("least d/pulse_end: 0.9756 at ss temp=125 vdd=1.08", output)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def test_missing_or_garbled_fails(self):
        for case in ("no_width", "missing_point", "empty_value", "garbled_value", "nan_value",
                     "negative_value", "garbled_point", "no_where", "extra_field", "no_figures"):
            with self.subTest(case=case):
                code, output, errors = run(CASES / f"{case}.csv")
                self.assertEqual(code, 2, output)
                self.assertTrue(errors.startswith("window: "), errors)

    def test_missing_file_fails(self):
        code, _, errors = run(CASES / "absent.csv")
        self.assertEqual(code, 2)
        self.assertIn("no file", errors)

    def test_point_count_fails(self):
        for count in (1, 3):
            with self.subTest(count=count):
                code, _, errors = run(CASES / "two_points.csv", "--points", count)
                self.assertEqual(code, 2)
                self.assertIn("expected", errors)


if __name__ == "__main__":
    unittest.main()
