# ----------------------------------------------------------------------------
# test_ted_load.py    TED load bench on stand-in latches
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
from bench_run import Run, x_lines  # noqa: E402

BENCH = ROOT / "benches" / "ted_load.sp"
CASES = ROOT / "tests" / "cases" / "ted"
SCHEMATIC = ROOT / "cells" / "usted_tedl_1" / "usted_tedl_1.cdl"
ROW_CELLS = ("usted_inv_1", "usted_xor2_1")
WORKERS = min(int(os.environ.get("JOBS", os.cpu_count() or 1)), os.cpu_count() or 1)

# Every run, as (latch netlist, row cells), longest first. "schematic" is the
# cell's CDL as X lines, "truncated" the same cut before its .ENDS and
# "absent" a netlist that does not exist.
RUNS = {
    "schematic":   ("schematic",           ROW_CELLS),
    "load_rise":   ("behave_load_rise.sp", ROW_CELLS),
    "load_fall":   ("behave_load_fall.sp", ROW_CELLS),
    "no_clkd":     ("no_clkd.sp",          ROW_CELLS),
    "error_low":   ("error_low.sp",        ROW_CELLS),
    "no_netlist":  ("absent",              ROW_CELLS),
    "truncated":   ("truncated",           ROW_CELLS),
    "no_xor":      ("behave_load_rise.sp", ("usted_inv_1",)),
}

# runs that also measure the row cells' delays for the hand calculations
TIMED = {"load_rise", "load_fall"}

# Measured after the bench's own figures are printed, with its time step and
# CLK edges, so that the delays are those of the probes.
ROW_DELAYS = """\
alterparam level_before = 0
alterparam level_after = 1
reset
tran $step_s $stop_s
meas tran clock_fall_delay trig v(clk_in) val=$&half fall=1 targ v(clk) val=$&half fall=1
meas tran data_rise_delay trig v(d_in) val=$&half rise=1 targ v(d) val=$&half rise=1
alterparam level_before = 1
alterparam level_after = 0
reset
tran $step_s $stop_s
meas tran data_fall_delay trig v(d_in) val=$&half fall=1 targ v(d) val=$&half fall=1"""

# ngspice's own errors, the bench's echo and failed measures
VOID = re.compile(r"^\s*(?:Error:|error:|ERROR:)|failed!|no such (?:vector|variable)")

COUNTS = ("strobes", "error_misses", "q_misses", "error_peak_pct")

# hand calculation
LOAD       = 0.2e-12    # the bench's error_load and q_load
INPUT      = 3.5e-15    # one usted_inv_1 input, tt 1.2 V
EDGE       = 5e-12      # ERROR's source edge as K passes the switch, beyond the RC
TURN       = 2e-12      # ERROR turns over after CLKd falls, while K is recharged
SEARCH     = 2.5 / 128  # setup search step, in d
SAMPLE     = 1 / 40     # time step, in d
LATE       = 1.05       # latest probe, in setups
JUDGE      = 10         # Q judged after falling CLK, in d

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

results = {}
folder = None


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def deck(latch, cells, place, timed=False):
    title, text = ngspice.deck_parts(BENCH)
    includes = [latch] + [x_lines(ROOT / "cells" / cell / f"{cell}.cdl", place / f"{cell}.sp") for cell in cells]
    header = [f".lib {ngspice.MODELS} mos_tt", ".temp 25", ".param vdd=1.2"]
    header += [f".include {path}" for path in includes]
    body = text.splitlines()
    if timed:
        last = max(i for i, line in enumerate(body) if line.strip().lower() == ".endc")
        body[last:last] = ROW_DELAYS.splitlines()
    return title, "\n".join(header + body)


def simulate(name):
    netlist, cells = RUNS[name]
    place = folder / name
    place.mkdir(parents=True)
    if netlist == "schematic":
        latch = x_lines(SCHEMATIC, place / "usted_tedl_1.sp")
    elif netlist == "truncated":
        latch = x_lines(SCHEMATIC, place / "usted_tedl_1.sp")
        latch.write_text(re.split(r"(?im)^\.ends", latch.read_text())[0])
    elif netlist == "absent":
        latch = place / "absent.sp"
    else:
        latch = CASES / netlist
    title, body = deck(latch, cells, place, name in TIMED)
    code, log = ngspice.launch(title, body, place)
    return name, Run(code, log, VOID)


def setUpModule():
    global folder
    folder = Path(tempfile.mkdtemp(prefix="ted_load_"))
    results.update(ngspice.pool_map(simulate, list(RUNS), workers=WORKERS))


def tearDownModule():
    if folder:
        shutil.rmtree(folder, ignore_errors=True)


def settings(name):
    """The stand-in's bh_ parameters, in SI units."""
    found = {}
    for key, word in re.findall(r"(?m)^\.param\s+(bh_\w+)\s*=\s*(\S+)", (CASES / RUNS[name][0]).read_text()):
        number, unit = re.fullmatch(r"([-+.\deE]+?)(meg|[fpnumk])?", word.lower()).groups()
        found[key] = float(number) * SUFFIX.get(unit, 1)
    return found


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

class Hand:
    """
    Timing of one stand-in in one run, per D sense (1 rising, 0 falling).

    The stand-in's ERROR source steps high when K crosses half VDD, t_dis
    after PULSE starts, and low when CLKd falls, d after CLK at the pin.
    D and CLK reach the pins through the bench's row cells, t_D (inverter
    and XOR, per sense) and t_C (two inverters, CLK falling) late. Without
    the extra load, ERROR reaches 90% through R_E into two inverter inputs
    (2 C_in), so the setup search stops at

        g = t_D + t_start + t_dis + 2 R_E C_in ln 10

    or up to one search step (2.5 d/128) and EDGE later, and up to EDGE
    earlier, because the stand-in's delay lines carry D's own ramp from the
    XOR rather than a step. The latest probe
    takes D 1.05 g before falling CLK, so ERROR's source is high for

        T = d + t_C + 1.05 g - (t_D + t_start + t_dis)

    and with 0.2 pF on the pin, tau = R_E (0.2 pF + 2 C_in), ERROR peaks at
    100 (1 - exp(-T/tau)) % of VDD. The bench takes the largest sample, so
    T reads up to one time step (d/40) short, and at most TURN long.

    Q's source moves t_dq after D reaches the pin and drives 0.2 pF and
    four inverter inputs through R_Q. At the judge time, 10 d after falling
    CLK, the latest probe's Q has covered 1 - exp(-T_Q/tau_Q) of its swing,
    with T_Q = 10 d + 1.05 g - t_D - t_dq and tau_Q = R_Q (0.2 pF + 4 C_in).
    """

    def __init__(self, name, figures):
        self.settings = settings(name)
        self.d = figures["d_ns"] * 1e-9
        self.clock = figures["clock_fall_delay"]
        self.data = {1: figures["data_rise_delay"], 0: figures["data_fall_delay"]}
        self.start = {1: self.settings["bh_start_rise"], 0: self.settings["bh_start_fall"]}

    def setup(self, sense):
        resistance = self.settings["bh_error_res"]
        low = (self.data[sense] + self.start[sense] + self.settings["bh_discharge"]
               + 2 * resistance * INPUT * math.log(10))
        return low - EDGE, low + EDGE + SEARCH * self.d

    def held(self, sense, setup):
        arrival = self.data[sense] + self.start[sense] + self.settings["bh_discharge"]
        return self.settings["bh_delay"] + self.clock + LATE * setup - arrival

    def error_peak(self, sense):
        """Lowest and highest peak of the latest probe, % of VDD."""
        tau = self.settings["bh_error_res"] * (LOAD + 2 * INPUT)
        low, high = self.setup(sense)
        shortest = self.held(sense, low) - SAMPLE * self.d
        longest = self.held(sense, high) + TURN
        return tuple(100 * (1 - math.exp(-held / tau)) for held in (shortest, longest))

    def q_covered(self, sense):
        """Share of its swing that the latest probe's Q covers, lowest and highest."""
        tau = self.settings["bh_q_res"] * (LOAD + 4 * INPUT)
        shares = []
        for setup in self.setup(sense):
            held = JUDGE * self.d + LATE * setup - self.data[sense] - self.settings["bh_dq"]
            shares.append(1 - math.exp(-held / tau))
        return tuple(shares)


class LoadCase(unittest.TestCase):

    def valid(self, name):
        run = results[name]
        self.assertFalse(run.void, f"{name} void: exit {run.code}, {run.errors[:3]}")
        for figure in COUNTS + ("d_ns", "setup_ns"):
            self.assertIn(figure, run.figures, name)
        self.assertEqual(run.figures["strobes"], 48, name)
        return run

    def hand(self, name):
        run = self.valid(name)
        for figure in ("clock_fall_delay", "data_rise_delay", "data_fall_delay"):
            self.assertIn(figure, run.figures, name)
        return run, Hand(name, run.figures)

    def check_peak(self, name, least, other):
        """
        ERROR's printed peak lies within the hand range of the sense with the
        shorter setup, and that range lies wholly below the other sense's.
        """
        run, hand = self.hand(name)
        low, high = hand.error_peak(least)
        self.assertLess(high, hand.error_peak(other)[0], f"{name}: the senses' ranges overlap")
        peak = run.figures["error_peak_pct"]
        self.assertGreaterEqual(peak, low, name)
        self.assertLessEqual(peak, high, name)
        return run, peak


# ----------------------------------------------------------------------------
# ERROR and Q limits
# ----------------------------------------------------------------------------

class ErrorLoad(LoadCase):
    """
    With the row cells' delays of this run (about t_C = 40 ps, t_D = 88 ps
    rising and 75 ps falling), behave_load_rise's falling D (t_start 20 ps,
    R_E 620 ohm) gives g = 145 ps and T = 358 ps against tau = 128 ps, a
    peak of 93.8%. Its rising D (580 ps) holds ERROR for 386 ps, 95.0%.
    behave_load_fall's rising D (20 ps, 850 ohm) gives g = 162 ps and
    T = 362 ps against tau = 176 ps, 87.2%, and its falling D 89.1%. Twice
    the load moves these peaks to about 76% and 65%, and a probe of the
    580 ps sense placed from the other sense's setup raises no ERROR before
    CLKd falls.
    """

    def test_inside(self):
        run, peak = self.check_peak("load_rise", least=0, other=1)
        self.assertGreater(peak, 90)
        self.assertEqual(run.figures["error_misses"], 0)

    def test_past(self):
        run, peak = self.check_peak("load_fall", least=1, other=0)
        self.assertLess(peak, 90)
        self.assertGreaterEqual(run.figures["error_misses"], 1)


class QLoad(LoadCase):
    """
    behave_load_rise's falling D (R_Q 22 kohm, tau_Q 4.71 ns) leaves its
    latest probe T_Q = 2.98 ns, so Q covers 46.9% of its swing and misses.
    behave_load_fall's rising D (18.5 kohm, 3.96 ns) has 2.98 ns and covers
    52.9%. The 580 ps sense of each has 0.59 ns more and cannot miss. The
    inverter inputs' charge rises steeply near half VDD, which moves these
    shares by about half a point in either direction, so each stand-in is
    required to sit at least 2 points clear of half.
    """

    def test_inside(self):
        run, hand = self.hand("load_fall")
        self.assertGreater(hand.q_covered(1)[0], 0.52)
        self.assertGreater(hand.q_covered(0)[0], 0.52)
        self.assertEqual(run.figures["q_misses"], 0)

    def test_past(self):
        run, hand = self.hand("load_rise")
        self.assertLess(hand.q_covered(0)[1], 0.48)
        self.assertGreater(hand.q_covered(1)[0], 0.52)

        # only the falling probes can miss
        self.assertGreaterEqual(run.figures["q_misses"], 1)
        self.assertLessEqual(run.figures["q_misses"], 12)


# ----------------------------------------------------------------------------
# Calibration and setup
# ----------------------------------------------------------------------------

class Setup(LoadCase):
    """
    setup_ns is the greater of the two senses' setups. The 580 ps start
    makes that sense's setup about 560 ps longer, rising D in
    behave_load_rise and falling D in behave_load_fall.
    """

    def check(self, name, greater, lesser):
        run, hand = self.hand(name)
        setup = run.figures["setup_ns"] * 1e-9
        low, high = hand.setup(greater)
        self.assertGreater(low, hand.setup(lesser)[1])
        self.assertGreaterEqual(setup, low, name)
        self.assertLessEqual(setup, high, name)

    def test_rising_later(self):
        self.check("load_rise", greater=1, lesser=0)

    def test_falling_later(self):
        self.check("load_fall", greater=0, lesser=1)

    def test_delay(self):
        for name in ("load_rise", "load_fall"):
            run = self.valid(name)
            self.assertAlmostEqual(run.figures["d_ns"], settings(name)["bh_delay"] * 1e9, delta=1e-3, msg=name)


# ----------------------------------------------------------------------------
# Void runs
# ----------------------------------------------------------------------------

class LoadVoid(LoadCase):

    def check_void(self, name):
        run = results[name]
        self.assertNotEqual(run.code, 0, name)
        self.assertTrue(run.errors, name)
        for figure in COUNTS:
            self.assertNotIn(figure, run.figures, name)
        return run

    def test_no_clkd(self):
        run = self.check_void("no_clkd")
        self.assertIn("error: CLKd never rose within the last window", run.log)
        self.assertNotIn("setup_ns", run.figures)

    def test_error_never_set(self):
        run = self.check_void("error_low")
        self.assertIn("error: the setup search fails at its passing bound", run.log)
        self.assertNotIn("setup_ns", run.figures)

    def test_no_netlist(self):
        self.assertFalse((folder / "no_netlist" / "absent.sp").exists())
        run = self.check_void("no_netlist")
        self.assertTrue(any("absent.sp" in line for line in run.errors), run.errors)

    def test_truncated(self):
        run = self.check_void("truncated")
        self.assertTrue(any(".ends" in line.lower() for line in run.errors), run.errors)

    def test_no_xor(self):
        run = self.check_void("no_xor")
        self.assertTrue(any("usted_xor2_1" in line for line in run.errors), run.errors)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

class LoadSchematic(LoadCase):
    """The schematic is being reworked, so only the run's validity is judged."""

    def test_valid(self):
        run = self.valid("schematic")
        self.assertGreater(run.figures["d_ns"], 0)
        self.assertGreater(run.figures["setup_ns"], 0)


if __name__ == "__main__":
    unittest.main()
