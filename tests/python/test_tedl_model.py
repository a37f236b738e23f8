# ----------------------------------------------------------------------------
# test_tedl_model.py    TED latch Verilog model through its sequence
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "cells" / "usted_tedl_1" / "usted_tedl_1.v"
CASES = ROOT / "tests" / "cases" / "tedl_model"


def simulate(model):
    """Strobe lines that the sequence prints for a model."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise AssertionError(f"{tool} is not on PATH")
    with tempfile.TemporaryDirectory(prefix="tedl_model_") as folder:
        program = Path(folder) / "sim"
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(CASES / "tb.v"), str(model)],
                       check=True, capture_output=True, text=True, timeout=60)
        done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True, timeout=60)
    return [line for line in done.stdout.splitlines() if "=" in line]


class Model(unittest.TestCase):

    def test_sequence(self):
        self.assertEqual(simulate(MODEL), (CASES / "expected.txt").read_text().splitlines())

    def test_error_that_never_clears_is_seen(self):
        with tempfile.TemporaryDirectory(prefix="tedl_sticky_") as folder:
            sticky = Path(folder) / "usted_tedl_1.v"
            text = MODEL.read_text()
            self.assertIn("error_state <= 1'b0;", text)
            sticky.write_text(text.replace("error_state <= 1'b0;", "error_state <= error_state;"))
            lines = simulate(sticky)
        self.assertIn("cleared Q=0 ERROR=1", lines)


if __name__ == "__main__":
    unittest.main()
