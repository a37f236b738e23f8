# ----------------------------------------------------------------------------
# test_compare.py    checks of the library comparison against the kit
# ----------------------------------------------------------------------------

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


if __name__ == "__main__":
    unittest.main()
