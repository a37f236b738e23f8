# ----------------------------------------------------------------------------
# test_tedl_layout.py    the TED latch's stick file through usted-cell
# ----------------------------------------------------------------------------

import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "build" / "tools" / "usted-cell"


class Layout(unittest.TestCase):

    # The latch routes only by negotiation, which takes about a minute.
    def test_latch_routes(self):
        if not TOOL.exists():
            raise AssertionError(f"{TOOL} is not built (make tools)")
        with tempfile.TemporaryDirectory(prefix="tedl_layout_") as out:
            done = subprocess.run([str(TOOL), "usted_tedl_1", "--root", str(ROOT), "--out", out],
                                  capture_output=True, text=True, timeout=300, env=dict(os.environ))
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertTrue((Path(out) / "gds" / "usted_tedl_1.gds").exists())


if __name__ == "__main__":
    unittest.main()
