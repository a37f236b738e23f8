# ----------------------------------------------------------------------------
# test_latch.py    TED latch constraint searches and its Liberty
# ----------------------------------------------------------------------------

import re
import shutil
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char"
BEHAVE = ROOT / "tests" / "cases" / "ted" / "behave.sp"
sys.path.insert(0, str(ROOT / "char"))

import latch  # noqa: E402
import liberty  # noqa: E402
import ngspice  # noqa: E402
from latch import Latch, LatchError  # noqa: E402

PORTS = ("D", "CLK", "Q", "ERROR", "VDD", "VSS")
EXTRACTED = ROOT / "build" / "extracted" / "usted_tedl_1.spice"
LIBRARIES = {"tt": ROOT / "build" / "lib" / "usted_tt_1p20V_25C.lib",
             "ss": ROOT / "build" / "lib" / "usted_ss_1p08V_125C.lib"}
TT = ngspice.CORNERS["tt"]


def stand_in(folder, **values):
    """A behavioural latch netlist with its bh_ parameters, as in latch_behave.sp."""
    params = {"bh_delay": "300p", "bh_start_rise": "60p", "bh_start_fall": "60p", "bh_width": "90p",
              "bh_discharge": "40p", "bh_dq": "100p", "bh_droop": "0", "bh_error_res": "1", "bh_q_res": "1"}
    params.update(values)
    path = Path(folder) / "stand_in.sp"
    path.write_text("* stand-in latch\n" + "".join(f".param {name} = {value}\n" for name, value in params.items())
                    + f".include {BEHAVE}\n")
    return Latch("usted_tedl_1", "D", "CLK", "Q", "ERROR", PORTS, path, 1.0)


# ----------------------------------------------------------------------------
# Searches on the behavioural latch
# ----------------------------------------------------------------------------

# the transitions of D and CLK at which the stand-in's hand values below hold
SLEW = 0.075


class ConstraintSearches(unittest.TestCase):
    """Hand values of the stand-in (CLKd 300 ps after CLK, PULSE 60 ps to
    150 ps after D, K at half VDD 40 ps into PULSE, ERROR at 90% of VDD when
    K is 2% of VDD below half):

    - setup to falling CLK: the pulse must start and discharge K before CLK
      falls, so 60 + 40 ps and 2 ps for the last 2% of K, which falls at
      0.37 VDD per 40 ps there;
    - hold: the pulse must not overlap CLKd for the 40 ps that take K to
      half VDD, so 300 - 60 - 40 ps, up to 300 - 60 ps where any overlap
      counts;
    - no-error arrival: the pulse end may reach into CLKd by up to that
      time, so between 300 - 150 and 300 - 150 + 40 ps.
    """

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="test_latch_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def search(self, which, sense, cell, hint=None):
        good, bad = latch.simulate_constraint(cell, which, sense, TT, self.folder / "runs", SLEW, SLEW,
                                              latch.CONSTRAINT_LOAD, hint)
        self.assertNotEqual(good, bad)
        return good

    def tries(self, which, sense):
        entry = latch.entry_name(which, sense, SLEW, SLEW)
        return sorted(path.name for path in (self.folder / "runs" / "tt" / "usted_tedl_1" / entry).iterdir())

    def test_setup_to_falling_clk(self):
        cell = stand_in(self.folder)
        for sense in (1, 0):
            with self.subTest(sense=sense):
                self.assertAlmostEqual(-self.search("setup", sense, cell), 0.102, delta=0.006)

    def test_hold_to_falling_clk(self):
        cell = stand_in(self.folder)
        for sense in (1, 0):
            with self.subTest(sense=sense):
                self.assertGreater(self.search("hold", sense, cell), 0.195)
                self.assertLess(self.search("hold", sense, cell), 0.245)

    def test_no_error_arrival(self):
        cell = stand_in(self.folder)
        for sense in (1, 0):
            with self.subTest(sense=sense):
                arrival = self.search("quiet", sense, cell)
                self.assertGreater(arrival, 0.145)
                self.assertLess(arrival, 0.195)

    def test_arrival_just_inside_the_longer_sweep(self):
        # no ERROR up to about 7.77 ns, inside the 8 ns end of the second
        # allowance's sweep and past the first's
        arrival = self.search("quiet", 1, stand_in(self.folder, bh_delay="7.9n"))
        self.assertGreater(arrival, 7.9 - 0.155)
        self.assertLess(arrival, 7.9 - 0.105)

    def test_arrival_just_past_the_sweep_fails(self):
        with self.assertRaisesRegex(LatchError, "passes over the whole coarse sweep"):
            self.search("quiet", 1, stand_in(self.folder, bh_delay="8.3n"))

    def test_failing_passing_bound_fails(self):
        # CLKd falls 12 ns after CLK, later than the hold search's passing
        # bound at either allowance
        with self.assertRaisesRegex(LatchError, "fails at its passing bound"):
            self.search("hold", 1, stand_in(self.folder, bh_delay="12n"))

    def test_bracket_that_holds_the_boundary(self):
        # the setup boundary lies near -0.102 ns; the bracket's search ends
        # within HINT_RESOLUTION_NS of it, in the first run
        full = self.search("setup", 1, stand_in(self.folder))
        shutil.rmtree(self.folder / "runs")
        hinted = self.search("setup", 1, stand_in(self.folder), hint=(-0.13, -0.09))
        self.assertAlmostEqual(hinted, full, delta=latch.HINT_RESOLUTION_NS + 0.001)
        self.assertEqual(self.tries("setup", 1), ["try0"])

    def test_bracket_past_the_boundary_on_either_side_falls_back(self):
        # passing end fails (both ends on the failing side), then failing end
        # passes (both on the passing side): each run stops, and the full
        # sweep of the next run finds the boundary
        for hint in ((-0.06, -0.03), (-0.2, -0.15)):
            with self.subTest(hint=hint):
                if (self.folder / "runs").exists():
                    shutil.rmtree(self.folder / "runs")
                found = self.search("setup", 1, stand_in(self.folder), hint=hint)
                self.assertAlmostEqual(-found, 0.102, delta=0.006)
                self.assertEqual(self.tries("setup", 1), ["try0", "try1"])

    def test_table_from_brackets(self):
        # the stand-in's setup does not move with D's transition, so each
        # entry after the first, and the falling D's first from the rising
        # D's, is found from its bracket in one run
        cell, runs = stand_in(self.folder), self.folder / "runs"
        slews = (SLEW, 0.32)
        rise = latch.simulate_table(cell, "setup", 1, TT, runs, slews, (SLEW,), latch.CONSTRAINT_LOAD)
        fall = latch.simulate_table(cell, "setup", 0, TT, runs, slews, (SLEW,), latch.CONSTRAINT_LOAD,
                                    {key: value[0] for key, value in rise.items()})
        for sense, table in ((1, rise), (0, fall)):
            self.assertEqual(sorted(table), [(0, 0), (1, 0)])
            for (i, _), (good, _) in table.items():
                with self.subTest(sense=sense, entry=i):
                    self.assertAlmostEqual(-good, 0.102, delta=0.006)
                    if (sense, i) != (1, 0):
                        folder = runs / "tt" / "usted_tedl_1" / latch.entry_name("setup", sense, slews[i], SLEW)
                        self.assertEqual(sorted(path.name for path in folder.iterdir()), ["try0"])

    def test_garbled_netlist_fails(self):
        path = self.folder / "garbled.sp"
        path.write_text("* garbled\n.subckt usted_tedl_1 D CLK Q ERROR VDD VSS\nr1 D\n.ends\n")
        cell = Latch("usted_tedl_1", "D", "CLK", "Q", "ERROR", PORTS, path, 1.0)
        with self.assertRaises(LatchError):
            self.search("setup", 1, cell)

    def test_missing_netlist_fails(self):
        cell = Latch("usted_tedl_1", "D", "CLK", "Q", "ERROR", PORTS, self.folder / "none.sp", 1.0)
        with self.assertRaises(Exception):
            self.search("setup", 1, cell)


class Brackets(unittest.TestCase):
    """The brackets that the neighbours of a table entry predict, against
    hand values; slews 0.015, 0.32 and 1.3 ns are ramps of 0.025, 0.5333
    and 2.1667 ns."""

    SLEWS = (0.015, 0.32, 1.3)

    def predicted(self, found, i, j, reference=None):
        return latch.predicted(found, i, j, self.SLEWS, self.SLEWS, reference)

    def test_first_entry(self):
        self.assertIsNone(self.predicted({}, 0, 0))
        centre, half = self.predicted({}, 0, 0, {(0, 0): -0.3})
        self.assertAlmostEqual(centre, -0.3)
        self.assertAlmostEqual(half, latch.HINT_SENSE_NS)

    def test_second_entry_of_a_line(self):
        # half the ramp's change, (0.5333 - 0.025) / 2, and the margin
        for i, j in ((1, 0), (0, 1)):
            with self.subTest(i=i, j=j):
                centre, half = self.predicted({(0, 0): 0.25}, i, j)
                self.assertAlmostEqual(centre, 0.25)
                self.assertAlmostEqual(half, 0.25417 + latch.HINT_MARGIN_NS, delta=1e-5)

    def test_third_entry_of_a_line(self):
        # the line through 0.2 at 0.015 and 0.3 at 0.32 reaches 0.6213 at
        # 1.3; the bracket runs from 0.3 to it and the margin beyond each end
        for rising in (True, False):
            with self.subTest(rising=rising):
                sign = 1 if rising else -1
                found = {(0, 0): sign * 0.2, (1, 0): sign * 0.3}
                centre, half = self.predicted(found, 2, 0)
                self.assertAlmostEqual(centre, sign * (0.3 + 0.6213) / 2, delta=1e-4)
                self.assertAlmostEqual(half, (0.6213 - 0.3) / 2 + latch.HINT_MARGIN_NS, delta=1e-4)

    def test_inside_the_table(self):
        # 0.3 + (0.5 - 0.3) + (0.35 - 0.3), with the changes 0.2 and 0.05
        found = {(0, 0): 0.3, (1, 0): 0.5, (0, 1): 0.35}
        centre, half = self.predicted(found, 1, 1)
        self.assertAlmostEqual(centre, 0.55)
        self.assertAlmostEqual(half, latch.HINT_PLANE_NS + latch.HINT_PLANE_SHARE * 0.25)

    def test_edge_from_the_other_sense(self):
        # the rising D's table moves by -0.1 from (0, 0) to (1, 0)
        reference = {(0, 0): -0.27, (1, 0): -0.37}
        centre, half = self.predicted({(0, 0): -0.35}, 1, 0, reference)
        self.assertAlmostEqual(centre, -0.45)
        self.assertAlmostEqual(half, latch.HINT_PLANE_NS + latch.HINT_SENSE_SHARE * 0.1)

    def test_halvings(self):
        # 8 ps halves twice to 2 ps; just over 8 ps needs a third
        self.assertEqual(latch.halvings_for(0.008), 2)
        self.assertEqual(latch.halvings_for(0.0081), 3)
        self.assertEqual(latch.halvings_for(-0.0081), 3)
        self.assertEqual(latch.halvings_for(0.001), 1)


# ----------------------------------------------------------------------------
# The built Liberty against a deck of this test's own
# ----------------------------------------------------------------------------

def library(corner):
    path = LIBRARIES[corner]
    if not path.exists():
        raise AssertionError(f"{path} is missing; run 'make lib' first")
    return liberty.read(path)


def cell_group(corner):
    found = library(corner).child("cell", "usted_tedl_1")
    if found is None:
        raise AssertionError(f"{LIBRARIES[corner]} has no cell usted_tedl_1")
    return found


def constraint_entries(group, variables, source):
    """{(D's transition, CLK's transition): ns} of one constraint table over
    one pin's transition; the other pin's is None."""
    template = group.names[0] if group.names else None
    if template not in variables:
        raise AssertionError(f"{source}: template {template} is not a table over one transition")
    index = liberty.numbers(group.complex["index_1"][0], source)
    values = liberty.numbers(group.complex["values"][0], source)
    if len(values) != len(index):
        raise AssertionError(f"{source}: {len(values)} values for {len(index)} index points")
    over = variables[template]
    if over == "constrained_pin_transition":
        return {(slew, None): value for slew, value in zip(index, values)}
    if over == "related_pin_transition":
        return {(None, slew): value for slew, value in zip(index, values)}
    raise AssertionError(f"{source}: template {template} runs over {over}")


def constraints(corner):
    """{(timing type, sense): {(D's, CLK's transition): ns}} of pin D against CLK."""
    variables = {template.names[0]: template.attributes.get("variable_1")
                 for template in library(corner).children("lu_table_template")}
    tables = {}
    pin = cell_group(corner).child("pin", "D")
    for timing in pin.children("timing"):
        kind = timing.attributes["timing_type"]
        for way, sense in (("rise_constraint", 1), ("fall_constraint", 0)):
            tables[(kind, sense)] = constraint_entries(timing.children(way)[0], variables,
                                                       f"{corner} {kind} {way}")
    return tables


# Where each constraint is checked, as (D's, CLK's) transitions in ns: at
# both ends of its table, with the other pin at the smallest transition,
# where the table is taken; the setup to falling CLK, which does not move
# with CLK's transition, also with CLK at its largest.
FAST, SLOW = latch.CONSTRAINT_SLEWS[0], latch.CONSTRAINT_SLEWS[-1]
CHECKED = {"setup_falling": ((FAST, FAST), (SLOW, FAST), (SLOW, SLOW)),
           "hold_falling": ((FAST, FAST), (FAST, SLOW)),
           "setup_rising": ((FAST, FAST), (SLOW, FAST))}


def entry(table, data_slew, clock_slew):
    """The table's value for these transitions: a table over D's holds for any CLK's, and the reverse."""
    for key in ((data_slew, None), (None, clock_slew)):
        if key in table:
            return table[key]
    raise AssertionError(f"no entry at D {data_slew} ns, CLK {clock_slew} ns")


def trial_deck(corner, kind, sense, arrivals, data_slew, clock_slew):
    """One cycle per arrival of D's 50% crossing (ns after the clock edge's
    50% crossing): CLK falls, rises and falls again; returns the deck."""
    vdd = corner.vdd
    ramp, data_ramp = clock_slew / 0.6, data_slew / 0.6
    load = latch.CONSTRAINT_LOAD
    # the first CLK low precharges K and clears ERROR from the operating
    # point; each phase is lengthened by the ramps that fall in it
    high, low = (2.0, 1.5) if corner.name == "tt" else (3.0, 3.0)
    rise = 0.1 + ramp + low + data_ramp
    fall = rise + ramp + high + data_ramp
    end = fall + ramp + 3.0 + data_ramp
    against = (rise if kind == "setup_rising" else fall) + ramp / 2
    start, new = 1 - sense, sense
    lines = [f".lib {ngspice.MODELS} {corner.section}", f".temp {corner.temp}", f".param vdd={vdd}",
             f".include {EXTRACTED}", "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vclock clk 0 pwl(0 {vdd} 0.1n {vdd} {0.1 + ramp:.6g}n 0 {rise:.6g}n 0 {rise + ramp:.6g}n {vdd}"
             f" {fall:.6g}n {vdd} {fall + ramp:.6g}n 0)",
             ".param at=1n",
             f"vdata d 0 pwl(0 {start * vdd} {{at}} {start * vdd} {{at+{data_ramp * 1e-9:.6g}}} {new * vdd})",
             "xdut d clk q error vdd vss usted_tedl_1",
             f"cq q 0 {load}p", f"cerror error 0 {load}p", ".control"]
    for k, arrival in enumerate(arrivals):
        lines += [f"alterparam at={against + arrival - data_ramp / 2:.6g}n", "reset",
                  f"tran 2p {end + 0.2:.6g}n 0 10p",
                  f"meas tran error_at_{k} find v(error) at={fall + ramp / 2:.6g}n",
                  f"meas tran peak_{k} max v(error) from={rise:.6g}n to={end:.6g}n",
                  f"meas tran q_{k} find v(q) at={end:.6g}n"]
    # quit before batch mode runs the circuit once more on its own
    lines += ["quit 0", ".endc"]
    return "\n".join(lines)


def passes(corner, kind, sense, found, k):
    vdd = corner.vdd
    if kind == "setup_falling":
        return found[f"error_at_{k}"][0] > 0.9 * vdd and (found[f"q_{k}"][0] > vdd / 2) == bool(sense)
    if kind == "hold_falling":
        return found[f"peak_{k}"][0] < 0.1 * vdd and (found[f"q_{k}"][0] > vdd / 2) == (not sense)
    return found[f"peak_{k}"][0] < 0.1 * vdd


# This deck takes ngspice's default tolerances and steps of at most 10 ps,
# where the characteriser takes tighter tolerances and steps of up to 50 ps,
# and ERROR's peak near the no-error arrival grows by about 12 mV per ps,
# so the bound is tried 2 ps to its passing side.
SLACK = 0.002


def trial(corner, kind, sense, value, data_slew, clock_slew, folder):
    """(passes at the value, passes just past it) of one constraint entry."""
    past = max(0.02 * abs(value), 0.005)
    # arrival of D after the clock edge at the bound, and just past it
    if kind == "hold_falling":
        arrivals = (value + SLACK, value - past)
    else:
        arrivals = (-value - SLACK, -value + past)
    deck = trial_deck(corner, kind, sense, arrivals, data_slew, clock_slew)
    log = ngspice.run(f"usted_tedl_1 {kind} check", deck, folder)
    found = ngspice.values(log)
    return passes(corner, kind, sense, found, 0), passes(corner, kind, sense, found, 1)


class LibertyConstraints(unittest.TestCase):
    """Each constraint of the built Liberty holds at its entries for the
    smallest transitions and where it is longest, less 2 ps of numerical
    slack, and fails just past them, by 2% or 5 ps, whichever is more. The
    decks run two at a time."""

    def setUp(self):
        if not EXTRACTED.exists():
            raise AssertionError(f"{EXTRACTED} is missing; run 'make extract' first")
        self.folder = Path(tempfile.mkdtemp(prefix="test_latch_lib_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def check(self, corner_name):
        corner = ngspice.CORNERS[corner_name]
        cases = []
        for (kind, sense), table in constraints(corner_name).items():
            for data_slew, clock_slew in CHECKED[kind]:
                value = entry(table, data_slew, clock_slew)
                folder = self.folder / f"{corner_name}_{kind}_{sense}_d{data_slew:g}_c{clock_slew:g}"
                cases.append(((kind, sense, data_slew, clock_slew, value),
                              (corner, kind, sense, value, data_slew, clock_slew, folder)))
        self.assertEqual(len(cases), 14)
        with ThreadPoolExecutor(max_workers=2) as pool:
            outcomes = list(pool.map(lambda case: trial(*case[1]), cases))
        for (kind, sense, data_slew, clock_slew, value), (at_value, past_value) in zip(
                [case[0] for case in cases], outcomes):
            with self.subTest(corner=corner_name, kind=kind, sense=sense, data=data_slew, clock=clock_slew):
                self.assertTrue(at_value, f"{kind} fails at {value} ns")
                self.assertFalse(past_value, f"{kind} still holds just past {value} ns")

    def test_typical(self):
        self.check("tt")

    def test_slow(self):
        self.check("ss")


class SmallLoadSlews(unittest.TestCase):
    """D-to-Q slews of the extracted latch at 1 fF, from the characteriser's
    own deck at the smallest and largest slew of D, move by under 1% when
    the print step and the largest time step are quartered. The same deck
    with the options of the larger loads moves by over 1%, which shows that
    the case sees the step."""

    POINTS = [(0.015, 0.001), (1.3, 0.001)]

    def setUp(self):
        if not EXTRACTED.exists():
            raise AssertionError(f"{EXTRACTED} is missing; run 'make extract' first")
        self.folder = Path(tempfile.mkdtemp(prefix="test_latch_slew_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def slews(self, options, quarter):
        cell = latch.load_latch("usted_tedl_1")
        deck, _ = latch.arc_deck(cell, "dq", TT, self.POINTS, latch.OWN_NS[0], options)
        if quarter:
            deck = quartered(deck)
        name = f"{'small' if options == latch.SMALL_OPTIONS else 'large'}_{'quarter' if quarter else 'step'}"
        found = ngspice.values(ngspice.run("usted_tedl_1 dq slews", deck, self.folder / name))
        slews = {key: values[0] for key, values in found.items() if key.startswith("slew_")}
        # two Q edges of D at each point
        self.assertEqual(len(slews), 2 * len(self.POINTS))
        return slews

    def moves(self, options):
        with ThreadPoolExecutor(max_workers=2) as pool:
            step, quarter = pool.map(lambda q: self.slews(options, q), (False, True))
        return {key: abs(quarter[key] / step[key] - 1) for key in step}

    def test_small_load_deck_converges(self):
        self.assertEqual(latch.part_points(self.POINTS, "small"), self.POINTS)
        for key, move in self.moves(latch.SMALL_OPTIONS).items():
            with self.subTest(measure=key):
                self.assertLess(move, 0.01)

    def test_options_of_the_larger_loads_do_not(self):
        self.assertGreater(max(self.moves(latch.OPTIONS).values()), 0.01)

    def test_deck_without_tran_lines_is_refused(self):
        with self.assertRaisesRegex(AssertionError, "no tran line"):
            quartered("* no analysis\n.end\n")


TRAN = re.compile(r"^tran (\S+)n (\S+)n 0 (\S+)n$")


def quartered(deck):
    """The deck with every tran line's print step and largest step quartered."""
    lines, count = [], 0
    for line in deck.splitlines():
        match = TRAN.match(line)
        if match:
            step, stop, largest = (float(value) for value in match.groups())
            line = f"tran {step / 4:.6g}n {stop:.6g}n 0 {largest / 4:.6g}n"
            count += 1
        lines.append(line)
    if not count:
        raise AssertionError("the deck holds no tran line")
    return "\n".join(lines)


class DataToQ(unittest.TestCase):
    """D-to-Q delays of the tt Liberty at slew 0.035 ns and load 0.09 pF
    against a transparent latch in a deck of this test's own, within 3%;
    rise and fall differ by about 20% there."""

    def test_typical_point(self):
        if not EXTRACTED.exists():
            raise AssertionError(f"{EXTRACTED} is missing; run 'make extract' first")
        q = cell_group("tt").child("pin", "Q")
        timing = next(group for group in q.children("timing") if group.attributes["related_pin"] == "D")
        tables = {kind: liberty.table(timing.children(kind)[0]) for kind in ("cell_rise", "cell_fall")}
        i, j = tables["cell_rise"].slews.index(0.035), tables["cell_rise"].loads.index(0.09)
        vdd, ramp = TT.vdd, 0.035 / 0.6
        deck = "\n".join([
            f".lib {ngspice.MODELS} mos_tt", ".temp 25", f".param vdd={vdd}", f".include {EXTRACTED}",
            "vsupply vdd 0 {vdd}", "vground vss 0 0",
            f"vclock clk 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0 1.5n 0 1.52n {vdd})",
            f"vdata d 0 pwl(0 0 3n 0 {3 + ramp:.6g}n {vdd} 6n {vdd} {6 + ramp:.6g}n 0)",
            "xdut d clk q error vdd vss usted_tedl_1", "cq q 0 0.09p",
            ".control", "tran 1p 9n",
            f"meas tran rise trig v(d) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} rise=1",
            f"meas tran fall trig v(d) val={vdd / 2} fall=1 targ v(q) val={vdd / 2} fall=1", "quit 0", ".endc"])
        with tempfile.TemporaryDirectory(prefix="test_latch_dq_") as folder:
            found = ngspice.values(ngspice.run("usted_tedl_1 D to Q check", deck, folder))
        for kind, name in (("cell_rise", "rise"), ("cell_fall", "fall")):
            with self.subTest(edge=name):
                self.assertAlmostEqual(tables[kind].values[i][j], found[name][0] * 1e9,
                                       delta=0.03 * found[name][0] * 1e9)


class ErrorEnergy(unittest.TestCase):
    """ERROR's energies of the tt Liberty at slew 0.035 ns and load 18 fF,
    which the sign-off command does not simulate, against supply charges of
    a deck of this test's own within 15%: the D edge that sets ERROR less
    the same edge with ERROR set and the load's C V^2, and the falling CLK
    that clears ERROR less a falling CLK with ERROR low."""

    def test_typical_point(self):
        if not EXTRACTED.exists():
            raise AssertionError(f"{EXTRACTED} is missing; run 'make extract' first")
        cell = cell_group("tt")
        error = cell.child("pin", "ERROR")
        liberty_energy = {}
        for group in error.children("internal_power"):
            for kind in ("rise_power", "fall_power"):
                for table_group in group.children(kind):
                    table = liberty.table(table_group)
                    i, j = table.slews.index(0.035), table.loads.index(0.018)
                    liberty_energy[group.attributes["related_pin"]] = table.values[i][j]
        vdd, ramp, load = TT.vdd, 0.035 / 0.6, 0.018
        clock = [(0, 1), (0.1, 0), (1.5, 1), (7.5, 0), (13.5, 1), (15.0, 0)]
        data = [(0, 0), (3.0, 1), (4.5, 0), (6.0, 1)]

        def source(name, node, edges):
            words = [f"0 {edges[0][1] * vdd}"]
            for (time, level), (_, before) in zip(edges[1:], edges):
                words.append(f"{time}n {before * vdd} {time + ramp:.6g}n {level * vdd}")
            return f"{name} {node} 0 pwl({' '.join(words)})"

        windows = {"set": (3.0, 4.5), "again": (6.0, 7.5), "clear": (7.5, 13.5), "quiet": (15.0, 21.0)}
        lines = [f".lib {ngspice.MODELS} mos_tt", ".temp 25", f".param vdd={vdd}", f".include {EXTRACTED}",
                 "vsupply vdd 0 {vdd}", "vground vss 0 0", source("vclock", "clk", clock),
                 source("vdata", "d", data), "xdut d clk q error vdd vss usted_tedl_1", f"cerror error 0 {load}p",
                 ".control", "tran 2p 21.2n"]
        lines += [f"meas tran charge_{name} integ i(vsupply) from={begin}n to={end}n"
                  for name, (begin, end) in windows.items()]
        lines += ["quit 0", ".endc"]
        with tempfile.TemporaryDirectory(prefix="test_latch_energy_") as folder:
            found = ngspice.values(ngspice.run("usted_tedl_1 ERROR energy check", "\n".join(lines), folder))
        energy = {name: -vdd * found[f"charge_{name}"][0] * 1e12 for name in windows}
        measured = {"D": energy["set"] - energy["again"] - load * vdd ** 2, "CLK": energy["clear"] - energy["quiet"]}
        for pin, value in measured.items():
            with self.subTest(related=pin):
                self.assertAlmostEqual(liberty_energy[pin], value, delta=0.15 * abs(value))


if __name__ == "__main__":
    unittest.main()
