# ----------------------------------------------------------------------------
# test_inv_fo4.py    FO4 bench against a second deck
# ----------------------------------------------------------------------------

import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import ngspice  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "python"))
from bench_run import Run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "inv_fo4"
EXTRACTED = ROOT / "build" / "extracted" / "usted_inv_1.spice"
WORKERS = min(int(os.environ.get("JOBS", os.cpu_count() or 1)), os.cpu_count() or 1)

# every run, as (deck, netlist)
RUNS = {
    "bench":     (ROOT / "benches" / "inv_fo4.sp", EXTRACTED),
    "second":    (CASES / "edges.sp", EXTRACTED),
    "no_output": (ROOT / "benches" / "inv_fo4.sp", CASES / "no_output.sp"),
}

VOID = re.compile(r"^\s*(?:Error:|error:)|failed!|no such (?:vector|variable)")

results = {}
folder = None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name):
    deck, netlist = RUNS[name]
    title, body = ngspice.deck_parts(deck)
    code, log = ngspice.launch(title, ngspice.header(ngspice.CORNERS["tt"], [netlist]) + body, folder / name)
    return name, Run(code, log, VOID)


def setUpModule():
    global folder
    folder = Path(tempfile.mkdtemp(prefix="inv_fo4_"))
    results.update(ngspice.pool_map(simulate, list(RUNS), workers=WORKERS))


def tearDownModule():
    if folder:
        shutil.rmtree(folder, ignore_errors=True)


# ----------------------------------------------------------------------------
# Bench against the second deck
# ----------------------------------------------------------------------------

class SecondReading(unittest.TestCase):
    """
    The extracted inverter at tt, 25 C and 1.2 V. Rise and fall differ by
    about 10% there, so a tolerance of 3% on each edge catches a swapped
    edge as well as a factor of 2.
    """

    def valid(self, name):
        self.assertTrue(EXTRACTED.exists(), f"{EXTRACTED} is missing; run make extract")
        run = results[name]
        self.assertFalse(run.void, f"{name} void: exit {run.code}, {run.errors[:3]}")
        return run

    def test_edges_agree(self):
        bench = self.valid("bench")
        second = self.valid("second")
        for edge in ("rise", "fall"):
            mine = bench.figures[f"fo4_{edge}_ns"]
            other = second.figures[f"second_{edge}_ns"]
            self.assertAlmostEqual(mine, other, delta=0.03 * other, msg=edge)

    def test_mean_agrees(self):
        bench = self.valid("bench")
        second = self.valid("second")
        mean = (second.figures["second_rise_ns"] + second.figures["second_fall_ns"]) / 2
        self.assertAlmostEqual(bench.figures["fo4_ns"], mean, delta=0.03 * mean)

    def test_edges_differ(self):
        # without a difference between the edges a swap would go unseen
        second = self.valid("second")
        rise, fall = second.figures["second_rise_ns"], second.figures["second_fall_ns"]
        self.assertGreater(abs(rise - fall), 0.06 * min(rise, fall))


# ----------------------------------------------------------------------------
# Void run
# ----------------------------------------------------------------------------

class NoOutput(unittest.TestCase):

    def test_void(self):
        run = results["no_output"]
        self.assertNotEqual(run.code, 0)
        self.assertIn("error: Y never rose within the last window", run.log)
        for name in ("fo4_ns", "fo4_rise_ns", "fo4_fall_ns"):
            self.assertNotIn(name, run.figures)


if __name__ == "__main__":
    unittest.main()
