# ----------------------------------------------------------------------------
# test_compare.py    checks of the library comparison against the kit
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "compare"
sys.path.insert(0, str(ROOT / "char"))

import compare  # noqa: E402
import ngspice  # noqa: E402

KIT_INV = "sg13g2_inv_1"

# A linear capacitor that holds the same charge over the swing as four gate
# loads gives other edges than the gates, whose Miller charge arrives after
# the crossing. On the kit's inverter it gave 1.15 to 1.19 times the gate
# load's delay and 1.13 to 1.25 times its slew at 1.2 V and 0.35 V, and a
# bench with three loads gave 1.26 to 1.53. The skewed case spreads wider
# (1.10 to 1.30, and 0.85 for the slow slew), so its bands only need to catch
# a swapped edge.
TWIN_DELAY = (1.05, 1.25)
TWIN_SLEW = (1.05, 1.32)
SKEWED_DELAY = (0.95, 1.45)
SKEWED_SLEW = (0.75, 1.45)
TWIN_ENERGY = 0.05


# ----------------------------------------------------------------------------
# Second benches
# ----------------------------------------------------------------------------

def only_arc(cell, pin):
    found = compare.arcs(cell, pin)
    if len(found) != 1:
        raise AssertionError(f"{cell.name} has {len(found)} arcs from {pin}")
    return found[0]


def twin_body(cell, arc, corner, load):
    """The FO4 bench plus a copy of the cell that sees the same input through
    an ideal buffer and drives a linear capacitor of the measured load."""
    body, timing, inverting = compare.fo4_body(cell, arc, corner)
    first, second, end = timing.edges
    vdd = corner.vdd
    lines = [
        "etwin n2twin 0 n2 0 1",
        f"vtwin vtwin 0 {vdd}",
        compare.instance("twin", cell, arc.pin, "n2twin", "ytwin", "vtwin", arc.levels),
        f"ctwin ytwin 0 {load:.6e}",
        f".meas tran twin_rise trig v(n2twin) val={vdd / 2} {'fall' if inverting else 'rise'}=1 targ v(ytwin) val={vdd / 2} rise=1",
        f".meas tran twin_fall trig v(n2twin) val={vdd / 2} {'rise' if inverting else 'fall'}=1 targ v(ytwin) val={vdd / 2} fall=1",
        f".meas tran twin_slew_rise trig v(ytwin) val={0.2 * vdd} rise=1 targ v(ytwin) val={0.8 * vdd} rise=1",
        f".meas tran twin_slew_fall trig v(ytwin) val={0.8 * vdd} fall=1 targ v(ytwin) val={0.2 * vdd} fall=1",
        f".meas tran twin_charge integ i(vtwin) from={first} to={end}",
    ]
    return body + "\n".join(lines) + "\n"


def twin(cell, corner, folder, load):
    body = twin_body(cell, only_arc(cell, "A"), corner, load)
    log = ngspice.run("twin bench", ngspice.header(corner, [cell.netlist]) + body, folder)
    found = compare.single(ngspice.values(log), ["twin_rise", "twin_fall", "twin_slew_rise", "twin_slew_fall", "twin_charge"], "twin")
    found["twin_energy"] = -corner.vdd * found.pop("twin_charge")
    return found


def constant_current_cin(cell, corner, folder, current=1e-6):
    """Input capacitance as current times the time a constant current takes to lift the pin to VDD."""
    vdd = corner.vdd
    body = "\n".join([
        f"vsupply vdd 0 {vdd}",
        "iforce 0 a pwl(0 0 1n 0 1.001n {current})".format(current=current),
        "rhold a 0 1e9",
        compare.instance("cell", cell, "A", "a", "y", "vdd", {}),
        ".tran 10p 40n",
        f".meas tran reach when v(a)={vdd} cross=1",
    ]) + "\n"
    log = ngspice.run("constant current", ngspice.header(corner, [cell.netlist]) + body, folder)
    reach = compare.single(ngspice.values(log), ["reach"], "constant current")["reach"]
    return current * (reach - 1.0005e-9) / vdd


def forced_leakage(cell, levels, corner, folder):
    """Static power of the cell's devices with every net forced to its logic level.

    The output is tied to the supply when high, so the current that holds it
    there counts, and to ground when low. Inputs have their own sources, and
    a high one delivers power too.
    """
    output = cell.evaluate(levels)
    nets = {"VDD": "vdd", "VSS": "0", cell.output: "vdd" if output else "0"}
    nets |= {pin: f"in_{pin.lower()}" for pin in levels}
    lines = [f"vsupply vdd 0 {corner.vdd}"]
    lines += [f"vin_{pin.lower()} in_{pin.lower()} 0 {corner.vdd if value else 0}" for pin, value in levels.items()]
    devices = [line.split() for line in cell.netlist.read_text().splitlines() if re.match(r"X\S*\s.*\ssg13_lv_[np]mos\s", line)]
    if not devices:
        raise AssertionError(f"{cell.netlist} has no devices")
    for name, *terminals in devices:
        nodes, model, values = terminals[:4], terminals[4], terminals[5:]
        lines.append(f"{name} {' '.join(nets[node] for node in nodes)} {model} {' '.join(values)}")
    high = [f"-i(vin_{pin.lower()})" for pin, value in levels.items() if value]
    lines += [".control", "op", f"let drawn = {corner.vdd}*(-i(vsupply){''.join(' + ' + term for term in high)})",
              'echo "forced = $&drawn"', ".endc"]
    log = ngspice.run("forced leakage", ngspice.header(corner, []) + "\n".join(lines) + "\n", folder)
    return compare.single(ngspice.values(log), ["forced"], "forced leakage")["forced"]


# ----------------------------------------------------------------------------
# Simulated figures
# ----------------------------------------------------------------------------

class SimulatedFigures(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="compare_")
        cls.folder = Path(cls.scratch.name)
        compare.extract_kit([KIT_INV], cls.folder / "kit")
        cls.inv = compare.Cell(KIT_INV, cls.folder / "kit" / f"{KIT_INV}.spice", compare.KIT_LEF, "Y", "not A")
        cls.fo4 = {}

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def measured(self, cell, vdd):
        key = (cell.name, vdd)
        if key not in self.fo4:
            corner = ngspice.CORNERS["tt"].with_vdd(vdd)
            figures = compare.fo4(cell, only_arc(cell, "A"), corner, self.folder / f"fo4_{cell.name}_{vdd}")
            self.fo4[key] = figures, twin(cell, corner, self.folder / f"twin_{cell.name}_{vdd}", figures["load"])
        return self.fo4[key]

    def assert_ratio(self, second, first, band, what):
        ratio = second / first
        self.assertGreaterEqual(ratio, band[0], f"{what}: second bench {second:.4g}, script {first:.4g}")
        self.assertLessEqual(ratio, band[1], f"{what}: second bench {second:.4g}, script {first:.4g}")

    def assert_twin(self, cell, vdd, delay_band=TWIN_DELAY, slew_band=TWIN_SLEW):
        figures, other = self.measured(cell, vdd)
        for edge in ("rise", "fall"):
            self.assert_ratio(other[f"twin_{edge}"], figures[f"delay_{edge}"], delay_band, f"{edge} delay at {vdd} V")
            self.assert_ratio(other[f"twin_slew_{edge}"], figures[f"slew_{edge}"], slew_band, f"{edge} slew at {vdd} V")

    def test_fo4_delay_and_slew_at_1v2(self):
        self.assert_twin(self.inv, 1.20)

    def test_fo4_delay_and_slew_at_0v35(self):
        self.assert_twin(self.inv, 0.35)
        figures, _ = self.measured(self.inv, 0.35)
        self.assertGreater(figures["delay_rise"], 100 * self.measured(self.inv, 1.20)[0]["delay_rise"])

    def test_skewed_edges_not_swapped(self):
        # The narrow PMOS makes the rising output the slow one.
        skewed = compare.Cell("skewed_inv", CASES / "skewed_inv.spice", compare.KIT_LEF, "Y", "not A")
        self.assert_twin(skewed, 1.20, SKEWED_DELAY, SKEWED_SLEW)
        figures, _ = self.measured(skewed, 1.20)
        self.assertGreater(figures["delay_rise"], 1.3 * figures["delay_fall"])
        self.assertGreater(figures["slew_rise"], 2.0 * figures["slew_fall"])

    def test_energy_against_cv2_and_second_integration(self):
        figures, other = self.measured(self.inv, 1.20)
        vdd = 1.20
        load_cv2 = figures["load"] * vdd ** 2
        cycle = figures["energy_rise"] + figures["energy_fall"]
        self.assertLess(abs(cycle - other["twin_energy"]), TWIN_ENERGY * other["twin_energy"])
        self.assertGreater(figures["energy_rise"], load_cv2)
        self.assertLess(figures["energy_rise"], 1.4 * load_cv2)
        self.assertLess(abs(figures["energy_fall"]), 0.1 * load_cv2)

    def test_input_capacitance_against_constant_current(self):
        corner = ngspice.CORNERS["tt"]
        figures, _ = self.measured(self.inv, 1.20)
        second = constant_current_cin(self.inv, corner, self.folder / "cin")
        self.assertAlmostEqual(figures["cin"] / second, 1.0, delta=0.05)
        self.assertAlmostEqual(figures["load"], compare.FANOUT * figures["cin"], delta=1e-20)

    def test_leakage_states_against_forced_nets(self):
        corner = ngspice.CORNERS["tt"]
        powers = compare.leakage(self.inv, corner, self.folder / "leakage")
        for value in (0, 1):
            forced = forced_leakage(self.inv, {"A": value}, corner, self.folder / f"forced_{value}")
            self.assertAlmostEqual(powers[f"A={value}"] / forced, 1.0, delta=0.03)
        self.assertGreater(abs(powers["A=0"] / powers["A=1"] - 1), 0.1)
        summary = compare.leakage_summary(powers)
        self.assertAlmostEqual(summary["mean"], (powers["A=0"] + powers["A=1"]) / 2)

    def test_failed_measure_stops(self):
        stuck = compare.Cell("stuck_inv", CASES / "stuck_inv.spice", compare.KIT_LEF, "Y", "not A")
        with self.assertRaisesRegex(ngspice.SimulationError, r"measure\s+delay_\w+"):
            compare.fo4(stuck, only_arc(stuck, "A"), ngspice.CORNERS["tt"], self.folder / "stuck")


# ----------------------------------------------------------------------------
# Picks, parsing and stops
# ----------------------------------------------------------------------------

class Picks(unittest.TestCase):

    def arc(self, rise, fall):
        return {"delay_rise": rise, "delay_fall": fall, "slew_rise": 10 * rise, "slew_fall": 10 * fall}

    def test_worst_arc_in_both_orders(self):
        for order in (("A", "B"), ("B", "A")):
            arcs = {"A": self.arc(2.0, 1.0), "B": self.arc(1.0, 3.0)}
            summary = compare.fo4_summary({pin: arcs[pin] for pin in order})
            self.assertEqual((summary["rise"]["arc"], summary["rise"]["delay"], summary["rise"]["slew"]), ("A", 2.0, 20.0))
            self.assertEqual((summary["fall"]["arc"], summary["fall"]["delay"], summary["fall"]["slew"]), ("B", 3.0, 30.0))
            self.assertEqual(summary["fo4"], 2.5)

    def test_worst_side_level_of_a_non_unate_input(self):
        # Each side level is the slower at one edge, so a pick that kept one
        # level per pin would lose an edge in one of the two orders.
        arcs = {"A (B=0)": self.arc(3.0, 1.0), "A (B=1)": self.arc(2.0, 2.5),
                "B (A=0)": self.arc(1.0, 1.0), "B (A=1)": self.arc(1.5, 1.5)}
        for labels in (list(arcs), list(reversed(arcs))):
            summary = compare.fo4_summary({label: arcs[label] for label in labels})
            self.assertEqual((summary["rise"]["arc"], summary["rise"]["delay"]), ("A (B=0)", 3.0))
            self.assertEqual((summary["fall"]["arc"], summary["fall"]["delay"]), ("A (B=1)", 2.5))

    def test_worst_leakage_state_in_both_orders(self):
        for powers in ({"A=0 B=0": 1e-12, "A=1 B=1": 4e-12}, {"A=1 B=1": 1e-12, "A=0 B=0": 4e-12}):
            summary = compare.leakage_summary(powers)
            self.assertEqual(summary["state"], max(powers, key=powers.get))
            self.assertAlmostEqual(summary["worst"], 4e-12)
            self.assertAlmostEqual(summary["mean"], 2.5e-12)

    def test_other_input_held_at_steering_level(self):
        nand = compare.Cell("sg13g2_nand2_1", compare.KIT_CDL, compare.KIT_LEF, "Y", "not (A and B)")
        self.assertEqual([(arc.levels, arc.inverting) for arc in compare.arcs(nand, "A")], [({"B": 1}, True)])
        self.assertEqual([(arc.levels, arc.inverting) for arc in compare.arcs(nand, "B")], [({"A": 1}, True)])
        self.assertEqual([arc.label for arc in compare.cell_arcs(nand)], ["A (B=1)", "B (A=1)"])

    def test_non_unate_input_has_an_arc_per_side_level(self):
        xor = compare.Cell("sg13g2_xor2_1", compare.KIT_CDL, compare.KIT_LEF, "X", "A != B")
        found = [(arc.label, arc.inverting) for arc in compare.cell_arcs(xor)]
        self.assertEqual(found, [("A (B=0)", False), ("A (B=1)", True), ("B (A=0)", False), ("B (A=1)", True)])
        inverter = compare.Cell("skewed_inv", CASES / "skewed_inv.spice", compare.KIT_LEF, "Y", "not A")
        self.assertEqual([arc.label for arc in compare.cell_arcs(inverter)], ["A"])

    def test_bench_edges_follow_the_arc_sense(self):
        xor = compare.Cell("sg13g2_xor2_1", compare.KIT_CDL, compare.KIT_LEF, "X", "A != B")
        for arc in compare.arcs(xor, "A"):
            body, _, inverting = compare.fo4_body(xor, arc, ngspice.CORNERS["tt"])
            self.assertEqual(inverting, arc.inverting)
            rise = re.search(r"(?m)^\.meas tran delay_rise trig v\(n2\) val=\S+ (rise|fall)=1 targ v\(y\) val=\S+ rise=1$", body)
            self.assertIsNotNone(rise, arc.label)
            self.assertEqual(rise.group(1), "fall" if arc.inverting else "rise", arc.label)
            # the kit's port order is X A B VDD VSS
            held = re.search(r"(?m)^xdut y n2 (\S+) vdut 0 sg13g2_xor2_1$", body)
            self.assertIsNotNone(held, arc.label)
            self.assertEqual(held.group(1), "vdd" if arc.levels["B"] else "0", arc.label)

    def test_missing_measure_stops(self):
        with self.assertRaisesRegex(compare.CompareError, "delay_fall printed 0 times"):
            compare.single({"delay_rise": [1e-10]}, ["delay_rise", "delay_fall"], "case")
        with self.assertRaisesRegex(compare.CompareError, "delay_rise printed 2 times"):
            compare.single({"delay_rise": [1e-10, 2e-10]}, ["delay_rise"], "case")


class Parsing(unittest.TestCase):

    def test_plot_font_writes_any_date(self):
        canvas = compare.Canvas(2000, 40)
        names = "Mon Tue Wed Thu Fri Sat Sun Jan Feb Mar Apr May Jun Jul Aug Sep Oct Nov Dec UTC 0123456789:"
        canvas.text(5, 5, names, scale=1)
        with self.assertRaisesRegex(compare.CompareError, "no glyph for 'Q'"):
            canvas.text(5, 5, "Q", scale=1)

    def test_area_from_lef_size(self):
        self.assertAlmostEqual(compare.lef_area(CASES / "good.lef", "case_inv_1"), 0.96 * 3.78)
        self.assertAlmostEqual(compare.lef_area(CASES / "good.lef", "case_nand2_1"), 2.4 * 3.78)
        self.assertAlmostEqual(compare.lef_area(compare.KIT_LEF, "sg13g2_nand2_1"), 1.92 * 3.78)

    def test_missing_size_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "0 SIZE lines"):
            compare.lef_area(CASES / "no_size.lef", "case_inv_1")

    def test_garbled_size_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "cannot read"):
            compare.lef_area(CASES / "garbled_size.lef", "case_inv_1")

    def test_missing_macro_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "no MACRO"):
            compare.lef_area(CASES / "good.lef", "case_nor2_1")

    def test_missing_netlist_stops_script(self):
        with tempfile.TemporaryDirectory(prefix="compare_") as folder:
            doc = Path(folder) / "compare.rst"
            done = subprocess.run([sys.executable, str(ROOT / "char" / "compare.py"), "--build", folder, "--doc", str(doc),
                                   "--figure", str(Path(folder) / "compare.png")],
                                  cwd=ROOT, capture_output=True, text=True, timeout=60)
            self.assertNotEqual(done.returncode, 0)
            self.assertRegex(done.stderr, r"usted_inv_1\.spice.*make extract")
            self.assertFalse(doc.exists())


# ----------------------------------------------------------------------------
# Latch benches on the behavioural stand-in
# ----------------------------------------------------------------------------

# element values of ideal_latch in tests/cases/compare/ideal_latch.spice
IDEAL_UP, IDEAL_DOWN = 20e3, 40e3
IDEAL_CQ, IDEAL_CD, IDEAL_CCLK = 1e-15, 1e-15, 2e-15
IDEAL_GATE_TAU = 20e3 * 2e-15
IDEAL_GATE_ON = 0.6
IDEAL_LEAK, IDEAL_QHOLD, IDEAL_CLKHOLD = 1e9, 1e9, 2e9
IDEAL_DELAY = 0.03


def ideal_figures(vdd):
    """Hand figures of ideal_latch with four of its D inputs on Q."""
    load = IDEAL_CQ + compare.FANOUT * IDEAL_CD
    data = {"rise": IDEAL_UP * load * math.log(2), "fall": IDEAL_DOWN * load * math.log(2)}
    gate = IDEAL_GATE_TAU * math.log(1 / (1 - IDEAL_GATE_ON))
    return {
        "data": data,
        "clock": {edge: gate + delay for edge, delay in data.items()},
        "slew": {"rise": IDEAL_UP * load * math.log(4), "fall": IDEAL_DOWN * load * math.log(4)},
        "energy_rise": load * vdd ** 2,
    }


def ideal_leakage(state, vdd):
    clock, _, stored = state
    return vdd ** 2 * (1 / IDEAL_LEAK + stored / IDEAL_QHOLD + clock / IDEAL_CLKHOLD)


def ideal(name="ideal_latch", flags=()):
    return compare.Latch(name, CASES / "ideal_latch.spice", compare.KIT_LEF, "CLK", flags)


class LatchBenches(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="compare_latch_")
        cls.folder = Path(cls.scratch.name)
        cls.corner = ngspice.CORNERS["tt"]
        cls.latch = ideal()
        cls.flagged = ideal("ideal_flagged_latch", ("ERROR",))
        cls.data_raw, cls.data_timing, _ = compare.latch_data_run(cls.latch, cls.corner, cls.folder / "data")
        cls.clock_raw, cls.clock_timing, _ = compare.latch_clock_run(cls.flagged, cls.corner, cls.folder / "clock")
        cls.leakage_raw, _ = compare.latch_leakage_run(cls.flagged, cls.corner, cls.folder / "leakage")

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def data_figures(self, **changes):
        raw = {**self.data_raw, **changes}
        return compare.fo4_figures(raw, self.data_timing, False, self.corner.vdd, "case")

    def clock_figures(self, **changes):
        raw = {**self.clock_raw, **changes}
        return compare.clock_figures(raw, self.clock_timing, self.flagged, self.corner.vdd, "case")

    def leakage_figures(self, **changes):
        raw = {**self.leakage_raw, **changes}
        return compare.latch_leakage_figures(raw, self.flagged, self.corner.vdd, "case")

    def assert_near(self, found, expected, tolerance, what):
        self.assertLessEqual(abs(found / expected - 1), tolerance, f"{what}: {found:.4g} against {expected:.4g}")

    # known figures

    def test_d_to_q_against_hand_calculation(self):
        # rise and fall differ by a factor of 2, so a swapped edge fails as a doubled delay does
        expected = ideal_figures(self.corner.vdd)
        figures = self.data_figures()
        for edge in ("rise", "fall"):
            self.assert_near(figures[f"delay_{edge}"], expected["data"][edge], IDEAL_DELAY, f"D to Q {edge}")
            self.assert_near(figures[f"slew_{edge}"], expected["slew"][edge], IDEAL_DELAY, f"slew {edge}")
        self.assert_near(figures["cin"], IDEAL_CD, 0.02, "D capacitance")

    def test_clock_to_q_against_hand_calculation(self):
        expected = ideal_figures(self.corner.vdd)
        figures = self.clock_figures()
        for edge in ("rise", "fall"):
            self.assert_near(figures[f"delay_{edge}"], expected["clock"][edge], IDEAL_DELAY, f"CLK to Q {edge}")
        self.assert_near(figures["cin"], IDEAL_CCLK, 0.02, "clock capacitance")

    def test_energy_against_charge_of_the_load(self):
        # Q is pulled up from VDD and down to VSS, so only the rise draws energy
        expected = ideal_figures(self.corner.vdd)["energy_rise"]
        data, clock = self.data_figures(), self.clock_figures()
        for figures in (data, clock):
            self.assert_near(figures["energy_rise"], expected, 0.02, "energy of the rise")
            self.assertLess(abs(figures["energy_fall"]), 0.01 * expected)
        self.assertLess(abs(clock["energy_static"]), 0.01 * expected)

    def test_leakage_per_state_against_resistors(self):
        powers = self.leakage_figures()
        self.assertEqual(list(powers), list(compare.LATCH_STATES))
        for state, power in powers.items():
            self.assert_near(power, ideal_leakage(state, self.corner.vdd), 0.01, str(state))
        summary = compare.leakage_summary(powers)
        self.assertAlmostEqual(summary["mean"], sum(powers.values()) / 6)
        self.assertEqual(summary["state"], (1, 1, 1))

    def test_flags_of_the_data_bench(self):
        figures = compare.latch_data(self.flagged, self.corner, self.folder / "flagged_data")
        self.assertEqual(figures["flags"], {"ERROR_first": 0, "ERROR_second": 0, "ERROR_end": 0})

    def test_kit_latch_holds_every_state(self):
        with tempfile.TemporaryDirectory(prefix="compare_kit_") as folder:
            compare.extract_kit(["sg13g2_dlhq_1"], Path(folder))
            kit = compare.Latch("sg13g2_dlhq_1", Path(folder) / "sg13g2_dlhq_1.spice", compare.KIT_LEF, "GATE")
            powers = compare.latch_leakage(kit, self.corner, Path(folder) / "leakage")
        self.assertEqual(len(powers), len(compare.LATCH_STATES))
        self.assertNotAlmostEqual(powers[(0, 0, 0)] / powers[(0, 0, 1)], 1.0, delta=0.01)

    # bounds of the D-to-Q bench

    def test_data_settle_bound(self):
        vdd = self.corner.vdd
        self.data_figures(out_end_1=vdd * (1 - compare.SETTLED) + 1e-6)
        with self.assertRaisesRegex(compare.CompareError, "out_end_1 .* has not settled"):
            self.data_figures(out_end_1=vdd * (1 - compare.SETTLED) - 1e-6)
        self.data_figures(in_end_2=vdd * compare.SETTLED - 1e-6)
        with self.assertRaisesRegex(compare.CompareError, "in_end_2 .* has not settled"):
            self.data_figures(in_end_2=vdd * compare.SETTLED + 1e-6)

    def test_data_delay_inside_window(self):
        window = self.data_timing.window
        self.data_figures(delay_fall=window * 0.999)
        with self.assertRaisesRegex(compare.CompareError, "delay_fall .* outside its window"):
            self.data_figures(delay_fall=window * 1.001)
        with self.assertRaisesRegex(compare.CompareError, "delay_rise .* outside its window"):
            self.data_figures(delay_rise=-1e-15)

    def test_data_crossings_inside_windows(self):
        first, second, _ = self.data_timing.edges
        self.data_figures(cross_1=first * 1.0001)
        with self.assertRaisesRegex(compare.CompareError, "crossings lie outside"):
            self.data_figures(cross_1=first * 0.9999)
        with self.assertRaisesRegex(compare.CompareError, "crossings lie outside"):
            self.data_figures(cross_2=second * 0.9999)

    def test_flag_level_at_a_rail(self):
        vdd = self.corner.vdd
        raw = {"error_first": compare.SETTLED * vdd - 1e-6, "error_second": vdd * (1 - compare.SETTLED) + 1e-6,
               "error_end": 0.0}
        levels = compare.flag_levels(raw, self.flagged, compare.FLAG_SAMPLES, vdd, "case")
        self.assertEqual(levels, {"ERROR_first": 0, "ERROR_second": 1, "ERROR_end": 0})
        for value in (compare.SETTLED * vdd + 1e-6, vdd * (1 - compare.SETTLED) - 1e-6):
            with self.assertRaisesRegex(compare.CompareError, "at neither rail"):
                compare.flag_levels({**raw, "error_end": value}, self.flagged, compare.FLAG_SAMPLES, vdd, "case")

    # bounds of the CLK-to-Q bench

    def test_clock_settle_bounds(self):
        vdd = self.corner.vdd
        limit = compare.SETTLED * vdd
        for measure, target in (("out_low_1", 0), ("out_high_1", vdd), ("out_end_2", 0), ("clock_high_3", vdd),
                                ("out_end_0", 0), ("error_end_0", 0), ("error_high_2", 0)):
            inside = target - limit + 1e-6 if target else limit - 1e-6
            outside = target - limit - 1e-6 if target else limit + 1e-6
            self.clock_figures(**{measure: inside})
            with self.assertRaisesRegex(compare.CompareError, f"{measure} .* has not settled"):
                self.clock_figures(**{measure: outside})

    def test_clock_phases(self):
        _, rise, fall, closes = self.clock_timing.window_times(1)
        self.clock_figures(clock_rise_1=rise * 1.00001)
        with self.assertRaisesRegex(compare.CompareError, "outside its phases in window 1"):
            self.clock_figures(clock_rise_1=rise * 0.99999)
        self.clock_figures(clock_fall_1=closes * 0.99999)
        with self.assertRaisesRegex(compare.CompareError, "outside its phases in window 1"):
            self.clock_figures(clock_fall_1=closes * 1.00001)
        with self.assertRaisesRegex(compare.CompareError, "outside its phases in window 1"):
            self.clock_figures(clock_fall_1=fall * 0.99999)

    def test_clock_delay_inside_high_phase(self):
        _, _, fall, _ = self.clock_timing.window_times(2)
        high = fall - self.clock_raw["clock_rise_2"]
        self.clock_figures(delay_2=high * 0.999)
        with self.assertRaisesRegex(compare.CompareError, "delay_2 .* outside the clock's high phase"):
            self.clock_figures(delay_2=high * 1.001)
        with self.assertRaisesRegex(compare.CompareError, "delay_1 .* outside the clock's high phase"):
            self.clock_figures(delay_1=-1e-15)

    def test_flag_peak_bound(self):
        vdd = self.corner.vdd
        self.clock_figures(error_max_3=vdd / 2 - 1e-6)
        with self.assertRaisesRegex(compare.CompareError, "ERROR rose .* in window 3"):
            self.clock_figures(error_max_3=vdd / 2 + 1e-6)

    def test_clock_charge_sign(self):
        with self.assertRaisesRegex(compare.CompareError, "clock charge .* wrong sign"):
            self.clock_figures(cin_rise=1e-18)
        with self.assertRaisesRegex(compare.CompareError, "clock charge .* wrong sign"):
            self.clock_figures(cin_fall=-1e-18)

    def test_clock_energy_takes_out_each_phase(self):
        opens, _, _, closes = self.clock_timing.window_times(3)
        base = self.clock_figures()["energy_static"]
        shifted = self.clock_figures(static_high_3=self.clock_raw["static_high_3"] + 1e-9)
        high = self.clock_raw["clock_fall_3"] - self.clock_raw["clock_rise_3"]
        self.assertAlmostEqual((shifted["energy_static"] - base) / (self.corner.vdd * 1e-9 * high), 1.0, places=6)

    # bounds of the leakage bench

    def test_leakage_hold_bounds(self):
        vdd = self.corner.vdd
        limit = compare.SETTLED * vdd
        self.leakage_figures(level_4=vdd - limit + 1e-6)
        with self.assertRaisesRegex(compare.CompareError, r"Q = .* in CLK=0 D=0 Q=1 does not hold"):
            self.leakage_figures(level_4=vdd - limit - 1e-6)
        self.leakage_figures(level_3=limit - 1e-6)
        with self.assertRaisesRegex(compare.CompareError, r"Q = .* in CLK=0 D=1 Q=0 does not hold"):
            self.leakage_figures(level_3=limit + 1e-6)
        self.leakage_figures(error_1=limit - 1e-6)
        with self.assertRaisesRegex(compare.CompareError, r"ERROR = .* in CLK=1 D=1 Q=1 is not low"):
            self.leakage_figures(error_1=limit + 1e-6)

    def test_leakage_settle_bound(self):
        late = self.leakage_raw["leak_2_supply_late"]
        for factor, fails in ((1 - 0.99 * compare.LEAK_SETTLED, False), (1 - 1.01 * compare.LEAK_SETTLED, True),
                              (1 + 0.99 * compare.LEAK_SETTLED, False), (1 + 1.01 * compare.LEAK_SETTLED, True)):
            # clock and D are low in state 2, so the supply alone delivers its power
            changes = {"leak_2_supply_early": late * factor}
            if fails:
                with self.assertRaisesRegex(compare.CompareError, "CLK=0 D=0 Q=0 moved"):
                    self.leakage_figures(**changes)
            else:
                self.leakage_figures(**changes)

    def test_leakage_counts_inputs_held_high(self):
        vdd = self.corner.vdd
        base = self.leakage_figures()
        extra = 1e-12
        changed = self.leakage_figures(
            leak_1_clock_early=self.leakage_raw["leak_1_clock_early"] - extra,
            leak_1_clock_late=self.leakage_raw["leak_1_clock_late"] - extra,
            leak_2_clock_early=self.leakage_raw["leak_2_clock_early"] - extra,
            leak_2_clock_late=self.leakage_raw["leak_2_clock_late"] - extra)
        self.assertAlmostEqual((changed[(1, 1, 1)] - base[(1, 1, 1)]) / (vdd * extra), 1.0, places=6)
        self.assertEqual(changed[(0, 0, 0)], base[(0, 0, 0)])

    def test_leakage_without_power_fails(self):
        changes = {f"leak_5_supply_{sample}": 1e-12 for sample, _ in compare.LEAK_SAMPLES}
        with self.assertRaisesRegex(compare.CompareError, "no power delivered to the cell in CLK=0 D=1 Q=1"):
            self.leakage_figures(**changes)

    # failing latches and garbled inputs

    def test_latch_that_ignores_its_clock_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "out_low_1 .* has not settled"):
            compare.latch_clock(ideal("ideal_open_latch"), self.corner, self.folder / "open")

    def test_false_error_fails(self):
        latch = ideal("ideal_false_error_latch", ("ERROR",))
        with self.assertRaisesRegex(compare.CompareError, "ERROR .* not low|ERROR rose"):
            compare.latch_clock(latch, self.corner, self.folder / "false_clock")
        with self.assertRaisesRegex(compare.CompareError, r"ERROR = .* in CLK=1 D=0 Q=0 is not low"):
            compare.latch_leakage(latch, self.corner, self.folder / "false_leakage")

    def test_misnamed_clock_pin_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "ports D G Q VDD VSS .* expected CLK D Q VDD VSS"):
            ideal("ideal_misnamed_latch").ports

    def test_flag_that_the_netlist_lacks_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "expected CLK D ERROR Q VDD VSS"):
            ideal("ideal_latch", ("ERROR",)).ports

    def test_missing_latch_netlist_fails(self):
        latch = compare.Latch("ideal_latch", CASES / "no_such_latch.spice", compare.KIT_LEF, "CLK")
        with self.assertRaisesRegex(compare.CompareError, "no_such_latch.spice is missing"):
            compare.latch_data_body(latch, self.corner)

    def test_garbled_measure_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "delay_1 = 1.2e-10s is not a number"):
            ngspice.values("delay_1 = 1.2e-10s\n")

    def test_missing_clock_measure_fails(self):
        names = compare.clock_measure_names(self.flagged)
        found = {name: [value] for name, value in self.clock_raw.items() if name != "error_max_2"}
        with self.assertRaisesRegex(compare.CompareError, "error_max_2 printed 0 times"):
            compare.single(found, names, "case")


class LatchPicks(unittest.TestCase):

    def test_worst_edge_in_both_orders(self):
        for rise, fall, edge in ((2.0, 1.0, "rise"), (1.0, 2.0, "fall")):
            summary = compare.latch_summary({"delay_rise": rise, "delay_fall": fall})
            self.assertEqual((summary["edge"], summary["worst"], summary["rise"], summary["fall"]), (edge, 2.0, rise, fall))

    def test_worst_leakage_state_in_both_orders(self):
        for high, low in (((0, 0, 1), (0, 0, 0)), ((0, 0, 0), (0, 0, 1))):
            summary = compare.leakage_summary({high: 4e-12, low: 1e-12})
            self.assertEqual(summary["state"], high)
            self.assertAlmostEqual(summary["mean"], 2.5e-12)

    def test_clock_waveforms_follow_the_windows(self):
        timing = compare.ClockTiming(1e-9, 2e-9, 80e-9)
        clock, data = compare.clock_waveforms(timing, 1.2)
        clock_points = [tuple(map(float, pair.split())) for pair in re.findall(r"\S+ \S+", clock[4:-1])]
        data_points = [tuple(map(float, pair.split())) for pair in re.findall(r"\S+ \S+", data[4:-1])]
        self.assertEqual(len(clock_points), 1 + 4 * (len(compare.CLOCK_WINDOWS) + 1))
        # D rises where the rising window opens, falls where the falling one opens
        self.assertEqual(data_points, [(0.0, 0.0), (82e-9, 0.0), (83e-9, 1.2), (162e-9, 1.2), (163e-9, 0.0)])
        for index in range(len(compare.CLOCK_WINDOWS) + 1):
            _, rise, fall, _ = timing.window_times(index)
            self.assertIn((float(compare.seconds(rise)), 0.0), clock_points)
            self.assertIn((float(compare.seconds(fall)), 1.2), clock_points)

    def test_leakage_waveforms_write_then_hold(self):
        for state in compare.LATCH_STATES:
            clock, data = compare.latch_leakage_waveforms(state, 1e-9, 1.2)
            clock_levels = [float(pair.split()[1]) for pair in re.findall(r"\S+ \S+", clock[4:-1])]
            data_levels = [float(pair.split()[1]) for pair in re.findall(r"\S+ \S+", data[4:-1])]
            self.assertEqual(max(clock_levels), 1.2, state)
            self.assertEqual(clock_levels[-1], 1.2 * state[0], state)
            self.assertEqual((data_levels[0], data_levels[-1]), (1.2 * state[2], 1.2 * state[1]), state)


if __name__ == "__main__":
    unittest.main()
