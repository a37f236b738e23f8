# ----------------------------------------------------------------------------
# test_ted_table.py    TED latch tables from sign-off run logs
# ----------------------------------------------------------------------------

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "ted_table"
sys.path.insert(0, str(ROOT / "char"))

import ted_table


class Reading(unittest.TestCase):

    def test_last_printed_value_counts(self):
        points = ted_table.read_bench(CASES / "good" / "ted_detect", ted_table.DETECT)
        self.assertEqual(points[("tt", 25, 1.2)]["d_ns"], 0.5)
        self.assertEqual(points[("sf", -40, 0.35)]["d_ns"], 800)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(ted_table.TableError, "no flag_gap"):
            ted_table.read_bench(CASES / "missing_figure" / "ted_detect", ted_table.DETECT)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(ted_table.TableError, "not a number"):
            ted_table.read_bench(CASES / "garbled" / "ted_detect", ted_table.DETECT)

    def test_unknown_folder_fails(self):
        with self.assertRaisesRegex(ted_table.TableError, "not a corner_temp_T_vdd_V"):
            ted_table.read_bench(CASES / "bad_folder" / "ted_detect", ted_table.DETECT)

    def test_missing_runs_fail(self):
        with self.assertRaisesRegex(ted_table.TableError, "no runs"):
            ted_table.read_bench(CASES / "good" / "ted_mc", ted_table.DETECT)


class FlagGapInFO4(unittest.TestCase):

    def points(self, case):
        spec = CASES / case
        return (ted_table.read_bench(spec / "ted_detect", ted_table.DETECT),
                ted_table.read_bench(spec / "inv_fo4", ted_table.FO4))

    def test_ratio_against_hand_values(self):
        # 0.105 ns over 0.05 ns at tt, 300 ns over 125 ns at sf
        ratios = ted_table.gap_in_fo4(*self.points("good"))
        self.assertAlmostEqual(ratios[("tt", 25, 1.2)], 2.10, places=9)
        self.assertAlmostEqual(ratios[("sf", -40, 0.35)], 2.40, places=9)

    def test_missing_run_fails(self):
        with self.assertRaisesRegex(ted_table.TableError, "no FO4 run at sf, -40 C, 0.35 V"):
            ted_table.gap_in_fo4(*self.points("fo4_missing"))

    def test_void_run_fails(self):
        with self.assertRaisesRegex(ted_table.TableError, "no fo4_ns"):
            self.points("fo4_void")

    def test_garbled_run_fails(self):
        with self.assertRaisesRegex(ted_table.TableError, "not a number"):
            self.points("fo4_garbled")

    def test_zero_delay_fails(self):
        detect, fo4 = self.points("good")
        fo4[("tt", 25, 1.2)] = {"fo4_ns": 0.0}
        with self.assertRaisesRegex(ted_table.TableError, "not positive"):
            ted_table.gap_in_fo4(detect, fo4)

    def test_folder_without_fo4_runs_fails(self):
        with self.assertRaisesRegex(ted_table.TableError, "no runs"):
            ted_table.read_bench(CASES / "missing_figure" / "inv_fo4", ted_table.FO4)


class Document(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="ted_table_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def test_ratios_against_hand_values(self):
        out = self.folder / "table.rst"
        self.assertEqual(ted_table.main(["--spec", str(CASES / "good"), "--out", str(out)]), 0)
        line = next(text for text in out.read_text().splitlines() if text.startswith("sf ") and "800" in text)
        self.assertEqual(line.split()[-3:], ["0.80", "3.00", "1.33"])

    def test_corners_in_order_whatever_the_folders(self):
        points = {("sf", 25, 0.35): None, ("tt", 25, 0.35): None, ("tt", -40, 1.2): None, ("fs", 25, 1.2): None}
        for keys in (list(points), list(reversed(points))):
            self.assertEqual(ted_table.order(keys),
                             [("tt", -40, 1.2), ("tt", 25, 0.35), ("fs", 25, 1.2), ("sf", 25, 0.35)])

    def test_flag_gap_row_against_hand_values(self):
        out = self.folder / "table.rst"
        self.assertEqual(ted_table.main(["--spec", str(CASES / "good"), "--out", str(out)]), 0)
        rows = [text.split() for text in out.read_text().splitlines() if text.startswith("sf ")]
        gap_rows = [row for row in rows if len(row) == 7]
        self.assertEqual(gap_rows, [["sf", "-40", "0.35", "125", "0.70", "300", "2.40"]])

    def test_command_named(self):
        out = self.folder / "table.rst"
        command = "signoff sim signoff/usted.toml ted_detect ted_hold inv_fo4 --schematic"
        self.assertEqual(ted_table.main(["--spec", str(CASES / "good"), "--out", str(out), "--netlist",
                                         "schematic", "--command", command]), 0)
        text = out.read_text()
        self.assertIn(f"run by ``{command}`` on the latch's schematic", text)
        self.assertIn(f"command  {command}", text)

    def test_script_stops_on_bad_runs(self):
        for case in ("garbled", "fo4_missing", "fo4_void", "fo4_garbled"):
            out = self.folder / f"{case}.rst"
            self.assertEqual(ted_table.main(["--spec", str(CASES / case), "--out", str(out)]), 1, case)
            self.assertFalse(out.exists(), case)


if __name__ == "__main__":
    unittest.main()
