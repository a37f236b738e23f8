# ----------------------------------------------------------------------------
# test_phases.py    checks of the block's track phase check
# ----------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "block" / "phases.py"
CASES = ROOT / "tests" / "cases" / "block"
CELLS = ("usted_inv_1", "usted_nand2_1")


def run_check(def_file, cells=CELLS):
    return subprocess.run([sys.executable, str(SCRIPT), str(def_file), *cells],
                          capture_output=True, text=True, timeout=60)


class PhaseCheck(unittest.TestCase):

    def run_text(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.def"
            path.write_text(text)
            return run_check(path)

    def test_all_phases_pass(self):
        result = run_check(CASES / "all_phases.def.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("PASS, 7 phases", result.stdout)

    def test_missing_phase_fails(self):
        result = run_check(CASES / "missing_phase.def.txt")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertRegex(result.stdout, r"usted_nand2_1\s+7\s+3\n")
        self.assertRegex(result.stdout, r"usted_inv_1\s+7\s+none\n")

    def test_garbled_fails(self):
        result = run_check(CASES / "garbled.def.txt")
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("not closed", result.stderr)

    def test_absent_cell_fails(self):
        result = run_check(CASES / "all_phases.def.txt", CELLS + ("usted_xor2_1",))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertRegex(result.stdout, r"usted_xor2_1\s+0\s+0 1 2 3 4 5 6\n")

    def test_missing_file_fails(self):
        result = run_check(CASES / "absent.def.txt")
        self.assertEqual(result.returncode, 2)

    def test_zero_track_step_is_unreadable(self):
        path = CASES / "zero_track_step.def.txt"

        # with no instance of the cell, a zero step once gave no phases and a pass
        for cells in (CELLS, ("usted_xor2_1",)):
            with self.subTest(cells=cells):
                result = run_check(path, cells)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
                self.assertIn(f"{path}:9: X tracks on Metal2 have a step of 0", result.stderr)
                self.assertNotIn("Traceback", result.stderr)

    def test_zero_row_step_is_unreadable(self):
        path = CASES / "zero_row_step.def.txt"
        result = run_check(path)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(f"{path}:8: row ROW_1 has a site step of 0", result.stderr)
        self.assertNotIn("Traceback", result.stderr)

        # both rows at 0 agree with each other, which once divided by zero
        result = self.run_text(path.read_text().replace("STEP 480 0", "STEP 0 0"))
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertRegex(result.stderr, r"case\.def:7: row ROW_0 has a site step of 0")
        self.assertNotIn("Traceback", result.stderr)

    def test_binary_file_is_unreadable(self):
        text = (CASES / "all_phases.def.txt").read_text()
        for bad in (b"\0", b"\xff"):
            with self.subTest(byte=bad), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "case.def"
                path.write_bytes(text.replace("DESIGN", "DESIGN\n", 1).encode().replace(b"UNITS", bad + b"UNITS"))
                result = run_check(path)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
                self.assertIn(f"{path}:6: ", result.stderr)
                self.assertNotIn("Traceback", result.stderr)

    # variants of the passing case

    def test_unreadable_location_fails(self):
        text = (CASES / "all_phases.def.txt").read_text()
        result = self.run_text(text.replace("( 24000 22680 )", "( 24O00 22680 )"))
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)

    def test_wrong_count_fails(self):
        text = (CASES / "all_phases.def.txt").read_text()
        result = self.run_text(text.replace("COMPONENTS 15 ;", "COMPONENTS 16 ;"))
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)

    def test_off_site_fails(self):
        text = (CASES / "all_phases.def.txt").read_text()
        result = self.run_text(text.replace("( 24000 22680 )", "( 24060 22680 )"))
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertRegex(result.stderr, r"case\.def:24: nand2_stage2 is off its row's sites")

    def test_unplaced_fails(self):
        text = (CASES / "all_phases.def.txt").read_text()
        result = self.run_text(text.replace(
            "+ FIXED ( 24000 22680 ) FS", "+ UNPLACED"))
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)

    def test_missing_tracks_fail(self):
        text = (CASES / "all_phases.def.txt").read_text()
        result = self.run_text(text.replace("LAYER Metal2", "LAYER Metal4"))
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
