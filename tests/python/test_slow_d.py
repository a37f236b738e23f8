# ----------------------------------------------------------------------------
# test_slow_d.py    slow D bench on a stand-in latch, and its rows' setups
# ----------------------------------------------------------------------------

import os
import re
import shutil
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import liberty  # noqa: E402
import ngspice  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "python"))
from bench_run import Run, x_lines  # noqa: E402

BENCH = ROOT / "benches" / "ted_slow_d.sp"
CONFIG = ROOT / "signoff" / "usted.toml"
BEHAVE = ROOT / "tests" / "cases" / "ted" / "behave.sp"
NO_CLKD = ROOT / "tests" / "cases" / "ted" / "no_clkd.sp"
INVERTER = ROOT / "cells" / "usted_inv_1" / "usted_inv_1.cdl"
LIBRARIES = {"tt": ROOT / "lib" / "usted_tt_1p20V_25C.lib", "ss": ROOT / "lib" / "usted_ss_1p08V_125C.lib"}
WORKERS = min(int(os.environ.get("JOBS", os.cpu_count() or 1)), os.cpu_count() or 1, 2)

# ngspice's own errors, the bench's echo and failed measures
VOID = re.compile(r"^\s*(?:Error:|error:|ERROR:)|failed!|no such (?:vector|variable)")
COUNTS = ("strobes", "error_misses", "q_misses")

# Hand values of the stand-in (bh_ parameters below): ERROR passes 90% of
# VDD when K is 1.8% of VDD below half, about 2 ps after K's half-VDD
# crossing, which comes bh_start and bh_discharge after D's 50% point. So
# ERROR is high at falling CLK for a D edge that meets a setup of
# 60 + 40 + 2 = 102 ps (rising D) or 20 + 40 + 2 = 62 ps (falling D) at the
# latch's pin. The stand-in's store follows D while CLK is above half VDD,
# so Q takes a D edge whose 50% point comes before falling CLK's at the pin:
# a setup of 0 ps. Each case sets a setup 6 ps inside or past ERROR's bound
# and 30 ps inside or past Q's, where D's 1.3 ns ramp is 16 mV from half VDD.
STAND_IN = {"bh_delay": "300p", "bh_start_rise": "60p", "bh_start_fall": "20p", "bh_width": "90p",
            "bh_discharge": "40p", "bh_dq": "100p", "bh_droop": "0", "bh_error_res": "1", "bh_q_res": "1"}

# name: (latch, setups in ns as (rising D, falling D) or None, expected
# (error_misses, q_misses) or None for a void run)
RUNS = {
    "inside":       ("stand_in", (0.108, 0.068), (0, 0)),
    "rise_past":    ("stand_in", (0.096, 0.068), (1, 0)),
    "fall_past":    ("stand_in", (0.108, 0.056), (1, 0)),
    "q_rise_past":  ("stand_in", (-0.030, 0.030), (2, 1)),
    "q_fall_past":  ("stand_in", (0.030, -0.030), (2, 1)),
    "no_setups":    ("stand_in", None, None),
    "no_netlist":   ("absent", (0.108, 0.068), None),
    "no_clkd":      ("no_clkd", (0.108, 0.068), None),
}

results = {}
folder = None


def simulate(name):
    netlist, setups, _ = RUNS[name]
    place = folder / name
    place.mkdir(parents=True)
    if netlist == "stand_in":
        latch = place / "stand_in.sp"
        latch.write_text("* stand-in latch\n" + "".join(f".param {key} = {value}\n" for key, value in STAND_IN.items())
                         + f".include {BEHAVE}\n")
    elif netlist == "absent":
        latch = place / "absent.sp"
    else:
        latch = NO_CLKD
    title, body = ngspice.deck_parts(BENCH)
    header = [f".lib {ngspice.MODELS} mos_tt", ".temp 25", ".param vdd=1.2", f".include {latch}",
              f".include {x_lines(INVERTER, place / 'usted_inv_1.sp')}"]
    # the row's parameters follow the deck's own, as the sign-off command
    # writes them, and ngspice takes the last definition
    row = [] if setups is None else [f".param setup_rise = {setups[0]}n", f".param setup_fall = {setups[1]}n"]
    code, log = ngspice.launch(title, "\n".join(header + [body] + row), place)
    return name, Run(code, log, VOID)


def setUpModule():
    global folder
    folder = Path(tempfile.mkdtemp(prefix="ted_slow_d_"))
    results.update(ngspice.pool_map(simulate, list(RUNS), workers=WORKERS))


def tearDownModule():
    if folder:
        shutil.rmtree(folder, ignore_errors=True)


class SlowDStandIn(unittest.TestCase):

    def test_counts(self):
        for name, (_, _, expected) in RUNS.items():
            if expected is None:
                continue
            with self.subTest(run=name):
                run = results[name]
                self.assertFalse(run.void, f"{name} void: exit {run.code}, {run.errors[:3]}")
                self.assertEqual(run.figures["strobes"], 10)
                self.assertEqual((run.figures["error_misses"], run.figures["q_misses"]), expected)

    def check_void(self, name):
        run = results[name]
        self.assertNotEqual(run.code, 0, name)
        self.assertTrue(run.errors, name)
        for figure in COUNTS:
            self.assertNotIn(figure, run.figures, name)
        return run

    def test_no_setups(self):
        run = self.check_void("no_setups")
        self.assertIn("error: the row gives no setup_rise or setup_fall", run.log)

    def test_no_netlist(self):
        run = self.check_void("no_netlist")
        self.assertTrue(any("absent.sp" in line for line in run.errors), run.errors)

    def test_no_clkd(self):
        run = self.check_void("no_clkd")
        self.assertTrue(any("clkd" in line.lower() for line in run.errors), run.errors)


# ----------------------------------------------------------------------------
# The rows' setups against the committed Liberty files
# ----------------------------------------------------------------------------

def liberty_setups(path, slew):
    """(rising D, falling D) setup to falling CLK of usted_tedl_1's D at D's transition slew, in ns."""
    cell = liberty.read(path).child("cell", "usted_tedl_1")
    if cell is None:
        raise AssertionError(f"{path} has no cell usted_tedl_1")
    timing = [group for group in cell.child("pin", "D").children("timing")
              if group.attributes.get("timing_type") == "setup_falling"]
    if len(timing) != 1:
        raise AssertionError(f"{path}: {len(timing)} setup_falling groups on D")
    found = []
    for way in ("rise_constraint", "fall_constraint"):
        group = timing[0].children(way)[0]
        index = liberty.numbers(group.complex["index_1"][0], f"{path} {way}")
        values = liberty.numbers(group.complex["values"][0], f"{path} {way}")
        if len(values) != len(index) or slew not in index:
            raise AssertionError(f"{path} {way}: no entry at D {slew} ns over one index")
        found.append(values[index.index(slew)])
    return tuple(found)


def row_setups(config):
    """{row name: (corner, rising D setup, falling D setup in ns)} of the slow D rows."""
    rows = {}
    for spec in tomllib.loads(Path(config).read_text())["spec"]:
        if spec["figure"].startswith("ted_slow_d."):
            (corner,) = spec["corners"]
            rows[spec["name"]] = (corner, spec["at"]["setup_rise"] * 1e9, spec["at"]["setup_fall"] * 1e9)
    return rows


class SlowDRows(unittest.TestCase):
    """Each slow D row takes its setups from its corner's committed Liberty
    at D's largest transition, 1.3 ns."""

    def test_rows_take_the_liberty_setups(self):
        rows = row_setups(CONFIG)
        self.assertEqual(sorted(corner for corner, _, _ in rows.values()), ["ss"] * 3 + ["tt"] * 3)
        for name, (corner, rise, fall) in rows.items():
            with self.subTest(row=name):
                expected = liberty_setups(LIBRARIES[corner], 1.3)
                self.assertAlmostEqual(rise, expected[0], delta=1e-6)
                self.assertAlmostEqual(fall, expected[1], delta=1e-6)

    def test_liberty_without_the_slew_fails(self):
        with self.assertRaisesRegex(AssertionError, "no entry at D 0.7 ns"):
            liberty_setups(LIBRARIES["tt"], 0.7)


if __name__ == "__main__":
    unittest.main()
