# ----------------------------------------------------------------------------
# test_ted_benches.py    TED latch benches on stand-in latches
# ----------------------------------------------------------------------------

import math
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
import k_droop_reading  # noqa: E402
from bench_run import Run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ted"
SCHEMATIC = ROOT / "cells" / "usted_tedl_1" / "usted_tedl_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "usted_tedl_1.spice"
WORKERS = min(int(os.environ.get("JOBS", os.cpu_count() or 1)), os.cpu_count() or 1)

# Every run, as (bench, netlist); "schematic" is the cell's CDL as X lines.
RUNS = {
    "detect_schematic":    ("ted_detect.sp", "schematic"),
    "detect_extracted":    ("ted_detect.sp", "extracted"),
    "detect_error_low":    ("ted_detect.sp", "error_low.sp"),
    "detect_error_high":   ("ted_detect.sp", "error_high.sp"),
    "detect_error_sticky": ("ted_detect.sp", "error_sticky.sp"),
    "detect_no_precharge": ("ted_detect.sp", "no_precharge.sp"),
    "detect_q_low":        ("ted_detect.sp", "q_low.sp"),
    "detect_q_high":       ("ted_detect.sp", "q_high.sp"),
    "detect_q_inverted":   ("ted_detect.sp", "q_inverted.sp"),
    "detect_no_clkd":      ("ted_detect.sp", "no_clkd.sp"),
    "detect_no_pulse":     ("ted_detect.sp", "no_pulse.sp"),
    "detect_pulse_low":    ("ted_detect.sp", "pulse_low.sp"),
    "detect_behave_under": ("ted_detect.sp", "behave_under.sp"),
    "detect_behave_past":  ("ted_detect.sp", "behave_past.sp"),
    "hold_schematic":      ("ted_hold.sp", "schematic"),
    "hold_error_low":      ("ted_hold.sp", "error_low.sp"),
    "hold_error_high":     ("ted_hold.sp", "error_high.sp"),
    "detect_droop_inside": ("ted_detect.sp", "behave_droop_inside.sp"),
    "detect_droop_past":   ("ted_detect.sp", "behave_droop_past.sp"),
    "detect_no_k":         ("ted_detect.sp", "no_k.sp"),
    "hold_droop_inside":   ("ted_hold.sp", "behave_droop_inside.sp"),
    "hold_droop_past":     ("ted_hold.sp", "behave_droop_past.sp"),
    "hold_no_k":           ("ted_hold.sp", "no_k.sp"),
    "detect_hot":          ("ted_detect.sp", "extracted"),
}

# runs at another point than tt, 25 C and 1.2 V, as (section, temperature, VDD)
POINTS = {"detect_hot": ("mos_fs", 125, 0.35)}

# runs whose strobed sequence is also written out for a second reading
WAVES = {"detect_droop_inside", "detect_hot"}
WAVE_VECTORS = ("d", "clk", "clkd", "k")

# ngspice's own errors, the bench's echo and failed measures; the operating
# point listing prints the node 'error' with a bare number, which is no error
VOID = re.compile(r"^\s*(?:Error:|error:)|failed!|no such (?:vector|variable)")

COUNTS = ("strobes", "missed_errors", "false_errors", "clear_faults", "q_errors")

results = {}
folder = None


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def schematic_netlist(target):
    """The cell's CDL with every MOS line as a subcircuit instance."""
    text = SCHEMATIC.read_text()
    target.write_text(re.sub(r"(?m)^M", "XM", text))
    return target


def deck(bench, netlist, point=("mos_tt", 25, 1.2), wave=None):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    section, temp, vdd = point
    header = [f".lib {ngspice.MODELS} {section}", f".temp {temp}", f".param vdd={vdd}", f".include {netlist}"]
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    if wave:
        # the sequence's transient is the deck's last
        last = max(i for i, line in enumerate(body) if line.strip().startswith("tran "))
        probes = "v(d) v(clk) v(xdut.clkd) v(xdut.k)"
        body.insert(last + 1, f"wrdata {wave} {probes}")
    return lines[0], "\n".join(header + body)


def simulate(name):
    bench, netlist = RUNS[name]
    if netlist == "schematic":
        path = schematic_netlist(folder / f"{name}.sp")
    elif netlist == "extracted":
        # a missing netlist leaves the run void, which its test reports
        path = EXTRACTED
    else:
        path = CASES / netlist
    wave = folder / name / "sequence.txt" if name in WAVES else None
    title, body = deck(bench, path, POINTS.get(name, ("mos_tt", 25, 1.2)), wave)
    code, log = ngspice.launch(title, body, folder / name)
    return name, Run(code, log, VOID)


def setUpModule():
    global folder
    folder = Path(tempfile.mkdtemp(prefix="ted_benches_"))
    results.update(ngspice.pool_map(simulate, list(RUNS), workers=WORKERS))


def tearDownModule():
    if folder:
        shutil.rmtree(folder, ignore_errors=True)


class BenchCase(unittest.TestCase):

    def valid(self, name):
        run = results[name]
        self.assertFalse(run.void, f"{name} void: exit {run.code}, {run.errors[:3]}")
        return run

    def counts(self, run):
        return {name: run.figures.get(name) for name in COUNTS}


# ----------------------------------------------------------------------------
# Extracted latch against its schematic
# ----------------------------------------------------------------------------

class ExtractedAgainstSchematic(BenchCase):
    """
    One point, tt 25 C 1.2 V. In this test's runs of the current layout,
    wiring slows the extracted latch by up to 16% (d 0.99, t_start 1.08,
    D-to-Q 1.10 and 1.08, setup 1.16 of the schematic's) and K's discharge
    by a third (t_dis 1.36), so a ratio outside 0.8 to 1.4 (1.9 for t_dis)
    is a factor of 2, a lost stage or a wrong netlist.
    """

    BOUNDS = {"d_ns": 1.4, "t_start_ns": 1.4, "w_ns": 1.4, "dq_rise_ns": 1.4, "dq_fall_ns": 1.4,
              "setup_fall_clk_ns": 1.4, "t_dis_ns": 1.9}

    def test_figures_agree(self):
        self.assertTrue(EXTRACTED.exists(), f"{EXTRACTED} is missing; run make extract")
        schematic = self.valid("detect_schematic")
        extracted = self.valid("detect_extracted")
        for name, upper in self.BOUNDS.items():
            ratio = extracted.figures[name] / schematic.figures[name]
            self.assertTrue(0.8 <= ratio <= upper, f"{name}: extracted/schematic = {ratio:.3f}")

    def test_clock_edges_keep_their_order(self):
        # the no-error arrival is taken at rising CLK and the setup at falling
        # CLK; the second is the longer by far in both (0.06 against 0.34 ns
        # after extraction), so a swapped CLK edge turns the order round
        schematic = self.valid("detect_schematic")
        extracted = self.valid("detect_extracted")
        for run in (schematic, extracted):
            self.assertLess(run.figures["no_error_setup_ns"], 0.5 * run.figures["setup_fall_clk_ns"])

    def test_data_edges_keep_their_order(self):
        # D falling needs the longer setup to falling CLK in both (1.32 and
        # 1.30 times D rising), so a swapped D edge turns the ratio below 1
        schematic = self.valid("detect_schematic")
        extracted = self.valid("detect_extracted")
        for run in (schematic, extracted):
            self.assertGreater(run.figures["setup_fall_d_ns"] / run.figures["setup_rise_d_ns"], 1.15)

    def test_counts(self):
        run = self.valid("detect_extracted")
        self.assertEqual(self.counts(run), {"strobes": 55, "missed_errors": 0, "false_errors": 0,
                                            "clear_faults": 0, "q_errors": 0})


# ----------------------------------------------------------------------------
# Counts on stand-ins
# ----------------------------------------------------------------------------

class DetectCounts(BenchCase):
    """
    The sequence has 17 cycles. error_expected holds 6 error cycles (0, 4, 5,
    7, 9, 11) and 11 clean ones, early holds 4 cycles (0, 4, 5, 7) and
    d_expected holds D high at 8 cycles (0, 1, 3, 5, 6, 8, 11, 14).
    Strobes are 3 a cycle plus one per early cycle: 51 + 4 = 55.
    """

    def test_schematic(self):
        run = self.valid("detect_schematic")
        self.assertEqual(self.counts(run), {"strobes": 55, "missed_errors": 0, "false_errors": 0,
                                            "clear_faults": 0, "q_errors": 0})
        self.assertLess(run.figures["flag_gap"], 2)

    def test_error_low(self):
        # ERROR never rises: each of the 6 error cycles is missed, and with
        # ERROR low no clear fault or false error is counted
        run = self.valid("detect_error_low")
        self.assertEqual(self.counts(run), {"strobes": 55, "missed_errors": 6, "false_errors": 0,
                                            "clear_faults": 0, "q_errors": 0})

        # no edge is flagged, so the gap is the whole half phase searched
        half_phase = run.figures["period_ns"] / 4
        least_dq = min(run.figures["dq_rise_ns"], run.figures["dq_fall_ns"])
        self.assertAlmostEqual(run.figures["flag_gap"], half_phase / least_dq, delta=1e-3)
        self.assertGreater(run.figures["flag_gap"], 2)

    def test_error_high(self):
        # ERROR always high: 11 clean cycles each count at falling CLK and at
        # the end of CLK low (22), each of the 6 error cycles fails to clear
        # (6), and none is missed
        run = self.valid("detect_error_high")
        self.assertEqual(self.counts(run), {"strobes": 55, "missed_errors": 0, "false_errors": 22,
                                            "clear_faults": 6, "q_errors": 0})

    def test_error_sticky(self):
        # K works and the calibration passes; ERROR rises in error cycle 0
        # and stays high, so the later 5 error cycles are caught but all 6
        # fail to clear, and the 11 clean cycles give 22 false errors
        run = self.valid("detect_error_sticky")
        self.assertEqual(self.counts(run), {"strobes": 55, "missed_errors": 0, "false_errors": 22,
                                            "clear_faults": 6, "q_errors": 0})

    def test_no_precharge(self):
        # K is never charged, so ERROR is high from the operating point on;
        # the discharge measures of the calibration fail, which voids the run
        # before any count is printed
        run = results["detect_no_precharge"]
        self.assertTrue(run.void)
        self.assertTrue(any("discharge" in line or "calibration" in line for line in run.errors), run.errors)
        self.assertNotIn("t_dis_ns", run.figures)
        for name in COUNTS:
            self.assertNotIn(name, run.figures)

    def test_q_stuck(self):
        # a stuck Q has no D-to-Q delay, so the calibration voids the run
        for name in ("detect_q_low", "detect_q_high"):
            run = results[name]
            self.assertTrue(run.void, name)
            for figure in COUNTS + ("flag_gap",):
                self.assertNotIn(figure, run.figures, name)

    def test_q_inverted(self):
        # Q is the complement of D at every strobe, so all 17 Q strobes are
        # wrong while the detector counts nothing
        run = results["detect_q_inverted"]
        self.assertEqual(self.counts(run), {"strobes": 55, "missed_errors": 0, "false_errors": 0,
                                            "clear_faults": 0, "q_errors": 17})


# ----------------------------------------------------------------------------
# Void runs
# ----------------------------------------------------------------------------

class DetectVoid(BenchCase):

    def test_no_clkd(self):
        run = results["detect_no_clkd"]
        self.assertNotEqual(run.code, 0)
        self.assertIn("error: CLKd never rose within the last window", run.log)
        for name in COUNTS + ("flag_gap",):
            self.assertNotIn(name, run.figures)

    def test_no_pulse(self):
        run = results["detect_no_pulse"]
        self.assertTrue(run.void)
        self.assertTrue(any("failed!" in line for line in run.errors), run.errors)
        for name in ("t_start_ns", "pulse_end_ns", "w_ns", "t_dis_ns"):
            self.assertNotIn(name, run.figures)

    def test_pulse_low(self):
        run = results["detect_pulse_low"]
        self.assertTrue(run.void)
        self.assertTrue(any("failed!" in line for line in run.errors), run.errors)
        self.assertNotIn("t_start_ns", run.figures)

    # A failed calibration measure stops the deck with exit 1 before any
    # count is printed.
    def test_failed_calibration_stops_deck(self):
        for name in ("detect_no_pulse", "detect_pulse_low", "detect_no_precharge", "detect_q_low",
                     "detect_q_high"):
            run = results[name]
            self.assertNotEqual(run.code, 0, name)
            self.assertNotEqual(run.figures.get("strobes"), 55, name)


# ----------------------------------------------------------------------------
# Flag gap and setup on the behavioural latch
# ----------------------------------------------------------------------------

class DetectSearches(BenchCase):
    """
    behave_under and behave_past set d = 300 ps, t_start = 60 ps,
    t_dis = 40 ps, D to Q 100 ps and w = 90 ps or 70 ps. An edge a after
    rising CLK is flagged once its pulse overlaps CLKd high by t_dis, which
    is a + t_start + w - d >= t_dis, so the gap ends at
    d + t_dis - t_start - w: 190 ps (1.9 D-to-Q delays) or 210 ps (2.1).
    The latest flagged edge before falling CLK starts its discharge by
    t_start + t_dis = 100 ps before it.

    The fixture's delay lines land within 3 ps of their settings, and two
    such delays add up in each boundary, so 6 ps is allowed for the fixture.
    The bench reports the gap from the last unflagged try, so it reads low
    by at most one step of its flag search, (phase/2 - quiet)/64. The setup
    is the last passing try of a 6-step bisection over half a phase, so it
    reads high by at most phase/128.
    """

    FIXTURE = 6e-3
    SETTINGS = {"d_ns": 0.300, "t_start_ns": 0.060, "t_dis_ns": 0.040, "dq_rise_ns": 0.100, "dq_fall_ns": 0.100}
    WIDTHS = {"detect_behave_under": 0.090, "detect_behave_past": 0.070}

    def check_calibration(self, run, width):
        for name, value in dict(self.SETTINGS, w_ns=width).items():
            self.assertAlmostEqual(run.figures[name], value, delta=3e-3, msg=name)

    def gap_end(self, width):
        return self.SETTINGS["d_ns"] + self.SETTINGS["t_dis_ns"] - self.SETTINGS["t_start_ns"] - width

    def check_searches(self, name):
        run = self.valid(name)
        width = self.WIDTHS[name]
        self.check_calibration(run, width)
        phase = run.figures["period_ns"] / 2
        end = self.gap_end(width)

        # gap back in ns, against the hand value
        last_unflagged = run.figures["flag_gap"] * run.figures["dq_rise_ns"]
        quiet = run.figures["no_error_setup_ns"] + run.figures["d_ns"] / 10
        step = (phase / 2 - quiet) / 64
        self.assertLessEqual(last_unflagged, end + self.FIXTURE)
        self.assertGreaterEqual(last_unflagged, end - step - self.FIXTURE)

        # setup to falling CLK, without its guard of d/10
        setup = run.figures["setup_fall_clk_ns"] - run.figures["d_ns"] / 10
        hand = self.SETTINGS["t_start_ns"] + self.SETTINGS["t_dis_ns"]
        self.assertGreaterEqual(setup, hand - self.FIXTURE)
        self.assertLessEqual(setup, hand + phase / 128 + self.FIXTURE)
        self.assertEqual(self.counts(run), {"strobes": 55, "missed_errors": 0, "false_errors": 0,
                                            "clear_faults": 0, "q_errors": 0})
        return run.figures["flag_gap"]

    def test_gap_under_two(self):
        self.assertLess(self.check_searches("detect_behave_under"), 2)

    def test_gap_past_two(self):
        self.assertGreater(self.check_searches("detect_behave_past"), 2)


# ----------------------------------------------------------------------------
# Hold bench
# ----------------------------------------------------------------------------

class HoldCounts(BenchCase):
    """
    The hold bench strobes ERROR 11 times in each of two long watch phases,
    22 in all, and counts none unless its opening error cycle raises ERROR
    and clears it in CLK low.
    """

    def test_schematic(self):
        run = self.valid("hold_schematic")
        self.assertEqual(run.figures["strobes"], 22)
        self.assertEqual(run.figures["false_errors"], 0)

    def test_error_high(self):
        # ERROR never clears, so every strobe is false and none counts
        run = self.valid("hold_error_high")
        self.assertEqual(run.figures["false_errors"], 22)
        self.assertEqual(run.figures["strobes"], 0)

    def test_error_low(self):
        # the opening error cycle is not seen
        run = self.valid("hold_error_low")
        self.assertEqual(run.figures["strobes"], 0)
        self.assertEqual(run.figures["false_errors"], 0)


# ----------------------------------------------------------------------------
# Droop of K
# ----------------------------------------------------------------------------

class DroopStandIn(BenchCase):
    """
    The droop stand-ins pull K towards VDD*(1-bh_droop) while CLKd is high
    and PULSE low, through 10 fF/30 ps, against the keeper's 10 fF * 0.05 *
    ln(2/0.95)/(1.05 * 40 ps). K settles where the two currents cancel, at a
    droop of bh_droop * 0.974104: 9.800% for 0.1006 and 10.199% for 0.1047.
    Their error cycles discharge K to VSS, so a counted error cycle would
    read near 100%.
    """

    SETTINGS = {"inside": 0.1006, "past": 0.1047}

    def held(self, case):
        keeper = 0.05 * math.log(2 / 0.95) / (1.05 * 40e-12)
        pull = 1 / 30e-12
        return 100 * self.SETTINGS[case] * pull / (pull + keeper)

    def check(self, bench, case):
        run = self.valid(f"{bench}_droop_{case}")
        self.assertAlmostEqual(run.figures["k_droop_pct"], self.held(case), delta=0.02)
        return run.figures["k_droop_pct"]

    def test_detect_inside(self):
        self.assertLess(self.check("detect", "inside"), 10)

    def test_detect_past(self):
        self.assertGreater(self.check("detect", "past"), 10)

    def test_hold_inside(self):
        self.assertLess(self.check("hold", "inside"), 10)

    def test_hold_past(self):
        self.assertGreater(self.check("hold", "past"), 10)

    def test_counts_unchanged(self):
        for name in ("detect_droop_inside", "detect_droop_past"):
            self.assertEqual(self.counts(self.valid(name)), {"strobes": 55, "missed_errors": 0, "false_errors": 0,
                                                             "clear_faults": 0, "q_errors": 0}, name)

    def test_error_and_search_cycles_not_counted(self):
        # cycle 0 raises ERROR, and cycle 3 takes D at the searched no-error
        # arrival, where K dips towards inverter 6's threshold by design;
        # either, counted, would put the inside case past the bound
        self.valid("detect_droop_inside")
        traces = k_droop_reading.read_columns(folder / "detect_droop_inside" / "sequence.txt", WAVE_VECTORS)
        windows = k_droop_reading.windows(traces, 1.2)
        self.assertEqual(len(windows), 17)
        self.assertEqual([i for i, w in enumerate(windows) if w.quiet], [1, 6, 8, 10, 12, 13, 16])
        droop = [100 * (1.2 - w.k_least) / 1.2 for w in windows]
        self.assertGreater(droop[0], 50)
        self.assertGreater(droop[3], 10)


class DroopVoid(BenchCase):
    """A latch without net k has no K to probe, which voids both benches."""

    def test_detect(self):
        run = results["detect_no_k"]
        self.assertTrue(run.void)
        self.assertNotIn("k_droop_pct", run.figures)

    def test_hold(self):
        run = results["hold_no_k"]
        self.assertTrue(run.void)
        self.assertNotIn("k_droop_pct", run.figures)


class DroopSecondReading(BenchCase):
    """
    The extracted latch at fs, 125 C and 0.35 V, where leakage moves K most:
    the bench's figure against a reading of the same waveform that finds the
    quiet cycles from D's own edges. A window of CLK high in place of CLKd
    high, or an error cycle counted, moves the figure by a quarter or more.
    """

    def test_agrees(self):
        self.assertTrue(EXTRACTED.exists(), f"{EXTRACTED} is missing; run make extract")
        run = self.valid("detect_hot")
        traces = k_droop_reading.read_columns(folder / "detect_hot" / "sequence.txt", WAVE_VECTORS)
        second = k_droop_reading.droop_pct(traces, 0.35)
        self.assertGreater(second, 1)
        self.assertAlmostEqual(run.figures["k_droop_pct"], second, delta=0.02 * second)


if __name__ == "__main__":
    unittest.main()
