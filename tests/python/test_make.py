# ----------------------------------------------------------------------------
# test_make.py    default target and pending list of the Makefile
# ----------------------------------------------------------------------------

import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def make(*arguments):
    result = subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AssertionError(f"make {' '.join(arguments)} failed: {result.stderr}")
    return result.stdout


class Make(unittest.TestCase):

    def test_default_target_builds_every_view(self):
        commands = make("-n")
        expected = ("usted-cell", "signoff extract", "for corner in tt ss",
                    "char/characterise.py --corner $corner", "char/specify.py")
        for command in expected:
            with self.subTest(command=command):
                self.assertIn(command, commands)
        self.assertNotIn("signoff run", commands)

    def test_verilog_is_written_to_build(self):
        commands = make("-n", "verilog")
        line = next(text for text in commands.splitlines() if "specify.py" in text)
        self.assertIn("--out build/verilog", line)

    def test_pending_prints_every_row(self):
        printed = make("-s", "pending").splitlines()
        rows = (ROOT / "signoff" / "pending").read_text().splitlines()
        self.assertEqual(printed[1:], rows)
        self.assertGreater(len([row for row in rows if row and not row.startswith("#")]), 0)


if __name__ == "__main__":
    unittest.main()
