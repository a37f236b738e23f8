# ----------------------------------------------------------------------------
# test_characterise.py    checks of the characteriser and specify writer
# ----------------------------------------------------------------------------

import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char"
sys.path.insert(0, str(ROOT / "char"))

import characterise
import liberty
import ngspice
import specify
from characterise import CharacterisationError, Edge, Grid, Table, lookup

TT = ngspice.CORNERS["tt"]
GRID = Grid((0.02, 0.2), (0.002, 0.02))


def test_cell(netlist):
    """usted_inv_1 from its own Verilog over one of the test netlists."""
    module, inputs, outputs, functions = characterise.read_verilog(ROOT / "cells" / "usted_inv_1" / "usted_inv_1.v")
    ports = characterise.subckt_ports(CASES / netlist, module)
    return characterise.Cell(module, inputs, outputs, functions, ports, CASES / netlist, 5.4432)


def edge(delay, slew):
    return Edge(list(delay), list(slew), [0.0] * len(delay), [0.0] * len(delay))


# ----------------------------------------------------------------------------
# Functions and arcs
# ----------------------------------------------------------------------------

class Functions(unittest.TestCase):

    def read(self, body):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.v"
            path.write_text(f"module cell (A, B, X);\n    input A;\n    input B;\n    output X;\n{body}\nendmodule\n")
            return characterise.read_verilog(path)

    def test_gate_and_assign_agree(self):
        _, _, _, gate = self.read("    xor g0 (X, A, B);")
        _, _, _, assign = self.read("    wire n;\n    assign n = ~(A & B) & (A | B);\n    assign X = ~~n;")
        for a in (0, 1):
            for b in (0, 1):
                state = {"A": a, "B": b}
                self.assertEqual(characterise.evaluate(gate["X"], state), a ^ b)
                self.assertEqual(characterise.evaluate(assign["X"], state), a ^ b)

    def test_unknown_statement_is_refused(self):
        with self.assertRaisesRegex(CharacterisationError, "only gate primitives"):
            self.read("    always @(A) X = B;")

    def test_xor_has_both_senses_per_pin(self):
        _, inputs, outputs, functions = self.read("    xor g0 (X, A, B);")
        cell = characterise.Cell("cell", inputs, outputs, functions, ["A", "B", "X", "VDD", "VSS"], Path("x"), 1.0)
        found = {(arc.pin, characterise.condition(arc.side), arc.sense) for arc in characterise.plan(cell)}
        self.assertEqual(found, {("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
                                 ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")})


# ----------------------------------------------------------------------------
# Merging side states
# ----------------------------------------------------------------------------

class WorstSideState(unittest.TestCase):

    # Each state is the slower at some entries, so a pick that kept the first
    # or the last state would show in one of the two orders.
    first = edge([0.10, 0.30, 0.50, 0.20], [0.05, 0.40, 0.10, 0.30])
    second = edge([0.20, 0.10, 0.60, 0.15], [0.08, 0.20, 0.30, 0.25])

    def test_pick_is_the_worst_in_both_orders(self):
        for states in ([self.first, self.second], [self.second, self.first]):
            with self.subTest(order=[id(state) for state in states]):
                worst = characterise.pick_worst(states)
                self.assertEqual(worst.delay, [0.20, 0.30, 0.60, 0.20])
                self.assertEqual(worst.slew, [0.08, 0.40, 0.30, 0.30])

    def test_merged_pin_of_one_sense(self):
        cell = characterise.Cell("cell", ["A", "B", "S"], ["X"], {}, [], Path("x"), 1.0)
        low = characterise.Arc(cell, "A", "X", (("B", 0), ("S", 0)), "positive_unate")
        high = characterise.Arc(cell, "A", "X", (("B", 1), ("S", 0)), "positive_unate")
        for simulated in ([(low, {"rise": self.first, "fall": self.second}),
                           (high, {"rise": self.second, "fall": self.first})],
                          [(high, {"rise": self.second, "fall": self.first}),
                           (low, {"rise": self.first, "fall": self.second})]):
            [(sense, when, merged)] = characterise.merge(simulated)
            self.assertEqual((sense, when), ("positive_unate", None))
            self.assertEqual(merged["rise"].delay, [0.20, 0.30, 0.60, 0.20])
            self.assertEqual(merged["fall"].slew, [0.08, 0.40, 0.30, 0.30])

    def test_pin_of_both_senses_is_split_by_when(self):
        cell = characterise.Cell("cell", ["A", "B"], ["X"], {}, [], Path("x"), 1.0)
        positive = characterise.Arc(cell, "A", "X", (("B", 0),), "positive_unate")
        negative = characterise.Arc(cell, "A", "X", (("B", 1),), "negative_unate")
        for simulated in ([(positive, {"rise": self.first, "fall": self.second}),
                           (negative, {"rise": self.second, "fall": self.first})],
                          [(negative, {"rise": self.second, "fall": self.first}),
                           (positive, {"rise": self.first, "fall": self.second})]):
            groups = characterise.merge(simulated)
            self.assertEqual([(sense, when) for sense, when, _ in groups],
                             [("positive_unate", "!B"), ("negative_unate", "B")])
            self.assertEqual(groups[0][2]["rise"].delay, self.first.delay)
            self.assertEqual(groups[1][2]["rise"].delay, self.second.delay)


# ----------------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------------

class Lookup(unittest.TestCase):

    table = Table((0.01, 0.1, 1.0), (0.001, 0.01, 0.1), [[1, 2, 3], [4, 5, 6], [7, 8, 9]])

    def test_grid_points_and_between(self):
        self.assertAlmostEqual(lookup(self.table, 0.1, 0.01), 5)
        self.assertAlmostEqual(lookup(self.table, 1.0, 0.1), 9)
        self.assertAlmostEqual(lookup(self.table, 0.055, 0.0055), 3)

    def test_just_past_the_range_is_refused(self):
        for slew, load in ((1.0 * (1 + 1e-6), 0.01), (0.01 * (1 - 1e-6), 0.01),
                           (0.1, 0.1 * (1 + 1e-6)), (0.1, 0.001 * (1 - 1e-6))):
            with self.subTest(slew=slew, load=load):
                with self.assertRaisesRegex(ValueError, "outside the table's range"):
                    lookup(self.table, slew, load)


# ----------------------------------------------------------------------------
# Simulation and failures
# ----------------------------------------------------------------------------

class Characterisation(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if not shutil.which("ngspice") or not ngspice.MODELS.exists():
            raise RuntimeError(f"ngspice and the kit's models under {ngspice.KIT} are needed")
        cls.runs = Path(tempfile.mkdtemp(prefix="char_"))
        cls.text = characterise.characterise([test_cell("inv.spice")], TT, GRID, cls.runs, workers=2)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.runs, ignore_errors=True)

    def arc(self, netlist):
        return characterise.plan(test_cell(netlist))[0]

    def test_reduced_library_reads_back(self):
        library = liberty.parse(self.text)
        cell = library.child("cell", "usted_inv_1")
        self.assertEqual(cell.attributes["area"], "5.4432")
        self.assertEqual(len(cell.children("leakage_power")), 2)
        arcs = liberty.timing_arcs(cell)
        self.assertEqual([(output, pin, sense) for output, pin, sense, _, _ in arcs], [("Y", "A", "negative_unate")])
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = liberty.table(arcs[0][4].children(kind)[0])
            self.assertEqual((table.slews, table.loads), (GRID.slews, GRID.loads))
            self.assertTrue(all(value > 0 for row in table.values for value in row), kind)
            self.assertLess(table.values[0][0], table.values[1][1])

    def test_missing_netlist_stops(self):
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaisesRegex(CharacterisationError, r"usted_inv_1: extracted netlist .* not found"):
                characterise.load_cell("usted_inv_1", extracted=Path(empty))
        cell = test_cell("inv.spice")
        cell.netlist = CASES / "absent.spice"
        with self.assertRaisesRegex(CharacterisationError, r"usted_inv_1 .*netlist not found"):
            characterise.characterise([cell], TT, GRID, self.runs / "absent", workers=1)

    def test_failed_run_stops(self):
        with self.assertRaisesRegex(CharacterisationError, r"usted_inv_1 A to Y \(1\) at tt: ngspice run failed"):
            characterise.simulate_arc(self.arc("broken.spice"), TT, GRID.points(), self.runs / "broken")

    def test_failed_measure_stops(self):
        message = r"usted_inv_1 A to Y \(1\) at tt: measure failed at point 0 \(slew 0.02 ns, load 0.002 pF"
        with self.assertRaisesRegex(CharacterisationError, message):
            characterise.characterise([test_cell("stuck.spice")], TT, GRID, self.runs / "stuck", workers=1)

    def test_missing_measure_stops(self):
        log = (self.runs / "tt" / "usted_inv_1" / "A_Y_alone" / "ngspice.txt").read_text()
        for dropped in ("slew_f3", "delay_r0"):
            with self.subTest(dropped=dropped):
                lines = [line for line in log.splitlines() if not line.startswith(dropped)]
                with mock.patch.object(ngspice, "run", return_value="\n".join(lines)):
                    with self.assertRaisesRegex(CharacterisationError,
                                                rf"usted_inv_1 A to Y .* {dropped} printed 0 values at point"):
                        characterise.simulate_arc(self.arc("inv.spice"), TT, GRID.points(), self.runs / "dropped")

    def test_zero_delay_stops(self):
        log = (self.runs / "tt" / "usted_inv_1" / "A_Y_alone" / "ngspice.txt").read_text()
        lines = ["delay_r1 = 0" if line.startswith("delay_r1") else line for line in log.splitlines()]
        with mock.patch.object(ngspice, "run", return_value="\n".join(lines)):
            results = characterise.simulate_arc(self.arc("inv.spice"), TT, GRID.points(), self.runs / "zero")
        leakage = {(0,): 50.0, (1,): 50.0}
        with self.assertRaisesRegex(CharacterisationError, r"point 1 \(slew 0.02 ns, load 0.02 pF"):
            characterise.reduce_arc(self.arc("inv.spice"), TT, GRID.points(), results, leakage)


# ----------------------------------------------------------------------------
# Specify writer
# ----------------------------------------------------------------------------

class Specify(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="specify_"))
        for name in ("usted_inv_1", "usted_nand2_1"):
            (self.folder / name).mkdir()
            shutil.copy(ROOT / "cells" / name / f"{name}.v", self.folder / name)

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def test_library_missing_a_cell_is_rejected(self):
        before = {path: path.read_text() for path in self.folder.glob("*/*.v")}
        with self.assertRaisesRegex(specify.SpecifyError, "has no cell usted_nand2_1"):
            specify.write(CASES / "inv_only.lib", self.folder)
        self.assertEqual(before, {path: path.read_text() for path in self.folder.glob("*/*.v")})

    def test_middle_entries_are_written_once(self):
        shutil.rmtree(self.folder / "usted_nand2_1")
        for _ in range(2):
            specify.write(CASES / "inv_only.lib", self.folder)
        text = (self.folder / "usted_inv_1" / "usted_inv_1.v").read_text()
        self.assertEqual(text.count(specify.BEGIN), 1)
        self.assertEqual([line.strip() for line in text.splitlines()].count("specify"), 1)
        self.assertIn("(A => Y) = (0.057, 0.043);", text)
        self.assertLess(text.index(specify.END), text.index("endmodule"))

    def test_out_folder_leaves_the_models_alone(self):
        shutil.rmtree(self.folder / "usted_nand2_1")
        source = self.folder / "usted_inv_1" / "usted_inv_1.v"
        before = source.read_text()
        out = self.folder / "built"
        written = specify.write(CASES / "inv_only.lib", self.folder, out)
        self.assertEqual(written, [out / "usted_inv_1" / "usted_inv_1.v"])
        self.assertEqual(source.read_text(), before)
        self.assertIn("(A => Y) = (0.057, 0.043);", written[0].read_text())


if __name__ == "__main__":
    unittest.main()
