# ----------------------------------------------------------------------------
# test_characterise.py    checks of the characteriser and specify writer
# ----------------------------------------------------------------------------

import contextlib
import functools
import io
import re
import shutil
import subprocess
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
from characterise import CharacterisationError, Edge, Grid, InputError, Table, lookup
from liberty import LibertyError

TT = ngspice.CORNERS["tt"]
GRID = Grid((0.02, 0.2), (0.002, 0.02))


def test_cell(netlist):
    """usted_inv_1 from its own Verilog over one of the test netlists."""
    module, inputs, outputs, functions = characterise.read_verilog(ROOT / "cells" / "usted_inv_1" / "usted_inv_1.v")
    ports = characterise.subckt_ports(CASES / netlist, module)
    return characterise.Cell(module, inputs, outputs, functions, ports, CASES / netlist, 5.4432)


def operating_point(folder, level):
    """Currents in pA of an inverter deck of the test's own, with A at level."""
    vdd = TT.vdd
    body = "\n".join([
        f".lib {ngspice.MODELS} {TT.section}",
        f".temp {TT.temp}",
        f".include {CASES / 'inv.spice'}",
        f"v_top top 0 {vdd}",
        "v_bottom bottom 0 0",
        f"v_gate gate 0 {vdd * level}",
        "x_inverter gate out top bottom usted_inv_1",
        ".control",
        "op",
        "let returned = i(v_bottom)*1e12",
        "let from_top = -i(v_top)*1e12",
        "let from_gate = -i(v_gate)*1e12",
        "print returned",
        "print from_top",
        "print from_gate",
        ".endc"])
    found = ngspice.values(ngspice.run("inverter operating point", body, folder))
    return {name: found[name][0] for name in ("returned", "from_top", "from_gate")}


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

class RunnerErrors(unittest.TestCase):

    def test_error_lines_and_error_nodes(self):
        for line in ("Error: no such vector d_ns", "error: measure delay failed", "Error on line 8 or its substitute:",
                     " meas tran dq_rise trig v(d) failed!"):
            self.assertTrue(ngspice.FAILED.search(line), line)
        for line in ("error                              1.580000e-07", "error_at_fall = 3.5e-01"):
            self.assertFalse(ngspice.FAILED.search(line), line)

    def test_gmin_failure_counts_only_without_source_stepping(self):
        gmin = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
        done = "Note: Starting source stepping\nNote: Source stepping completed\n"
        self.assertIsNone(ngspice.failure(gmin + done))
        self.assertEqual(ngspice.failure(gmin), "Warning: Dynamic gmin stepping failed")
        self.assertEqual(ngspice.failure(gmin + "Warning: source stepping failed\n"),
                         "Warning: Dynamic gmin stepping failed")
        # a completion before the warning does not cover it
        self.assertEqual(ngspice.failure(done + gmin), "Warning: Dynamic gmin stepping failed")
        self.assertEqual(ngspice.failure(gmin + done + "Error: no such vector x\n"), "Error: no such vector x")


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

    def test_slow_cell_takes_a_longer_allowance(self):
        arc, results = characterise.simulate_settled(self.arc("slow.spice"), TT, GRID.points(), self.runs / "slow")
        self.assertEqual(arc.own, characterise.OWN_NS[1])
        self.assertIsNone(characterise.unsettled(arc, TT, GRID.points(), results))
        short = characterise.simulate_arc(self.arc("slow.spice"), TT, GRID.points(), self.runs / "short")
        self.assertIsNotNone(characterise.unsettled(self.arc("slow.spice"), TT, GRID.points(), short))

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
# Leakage
# ----------------------------------------------------------------------------

class Leakage(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if not shutil.which("ngspice") or not ngspice.MODELS.exists():
            raise RuntimeError(f"ngspice and the kit's models under {ngspice.KIT} are needed")
        cls.runs = Path(tempfile.mkdtemp(prefix="leakage_"))
        cls.supply, cls.total = characterise.simulate_leakage(test_cell("inv.spice"), TT, cls.runs)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.runs, ignore_errors=True)

    def test_high_input_counts_its_gate_current(self):
        # Every source away from 0 V sits at VDD, so by Kirchhoff the power
        # delivered is VDD times the current returned through VSS.
        point = operating_point(self.runs / "high", 1)
        expected = TT.vdd * point["returned"]
        self.assertAlmostEqual(self.total[(1,)], expected, delta=0.005 * expected)
        self.assertAlmostEqual(self.supply[(1,)], TT.vdd * point["from_top"], delta=0.005 * expected)

        # the gate's share must be well above the tolerance to catch a dropped term
        self.assertGreater(point["from_gate"], 0.1 * point["returned"])

    def test_low_input_adds_no_power(self):
        # The grounded input sinks gate current from the PMOS channel, which
        # must neither add to nor subtract from the power drawn from VDD.
        point = operating_point(self.runs / "low", 0)
        self.assertLess(point["from_gate"], -0.1 * point["from_top"])
        expected = TT.vdd * point["from_top"]
        self.assertAlmostEqual(self.total[(0,)], expected, delta=0.005 * expected)
        self.assertAlmostEqual(self.supply[(0,)], expected, delta=0.005 * expected)

    def test_liberty_carries_the_totals(self):
        cell = test_cell("inv.spice")
        text = "\n".join(characterise.cell_text(cell, GRID, self.total, {"Y": []}, {"A": (0.001, 0.001)}))
        library = liberty.parse(f"library (case) {{\n{text}\n}}\n")
        found = library.child("cell", "usted_inv_1")
        states = {group.attributes["when"]: float(group.attributes["value"])
                  for group in found.children("leakage_power")}
        self.assertEqual(set(states), {"!A", "A"})
        self.assertAlmostEqual(states["A"], self.total[(1,)], delta=1e-4 * self.total[(1,)])
        self.assertAlmostEqual(float(found.attributes["cell_leakage_power"]),
                               (self.total[(0,)] + self.total[(1,)]) / 2, delta=1e-3)

    def test_missing_current_stops(self):
        log = (self.runs / "tt" / "usted_inv_1" / "leakage" / "ngspice.txt").read_text()
        lines = [line for line in log.splitlines() if not line.startswith("drawn_a_1")]
        with mock.patch.object(ngspice, "run", return_value="\n".join(lines)):
            with self.assertRaisesRegex(CharacterisationError, r"state A printed 0 currents for A"):
                characterise.simulate_leakage(test_cell("inv.spice"), TT, self.runs / "dropped")


# ----------------------------------------------------------------------------
# Unusable input
# ----------------------------------------------------------------------------

def no_traceback(test, text):
    test.assertNotIn("Traceback", text)


class InputFiles(unittest.TestCase):

    name = "usted_inv_1"

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="inputs_"))
        self.cells, self.lef, self.extracted = (self.folder / part for part in ("cells", "lef", "extracted"))
        for folder in (self.cells / self.name, self.lef, self.extracted):
            folder.mkdir(parents=True)
        self.verilog = self.cells / self.name / f"{self.name}.v"
        self.stick = self.cells / self.name / f"{self.name}.stk"
        self.macro = self.lef / f"{self.name}.lef"
        self.netlist = self.extracted / f"{self.name}.spice"
        shutil.copy(ROOT / "cells" / self.name / f"{self.name}.v", self.verilog)
        shutil.copy(ROOT / "cells" / self.name / f"{self.name}.stk", self.stick)
        shutil.copy(ROOT / "lef" / f"{self.name}.lef", self.macro)
        shutil.copy(CASES / "inv.spice", self.netlist)

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def load(self):
        return characterise.load_cell(self.name, self.extracted, self.lef, self.cells)

    def resize(self, size):
        text = self.macro.read_text()
        self.assertIn("SIZE 1.44 BY 3.78 ;", text)
        self.macro.write_text(text.replace("SIZE 1.44 BY 3.78 ;", f"SIZE {size} ;"))

    def test_good_copy_loads(self):
        self.assertAlmostEqual(self.load().area, 1.44 * 3.78)

    def test_binary_files_are_refused(self):
        for target, case, line in ((self.netlist, "nul.spice", 5), (self.netlist, "latin1.spice", 2),
                                   (self.macro, "nul.lef", 14), (self.macro, "latin1.lef", 2),
                                   (self.verilog, "nul.v", 10), (self.verilog, "latin1.v", 2)):
            with self.subTest(case=case):
                original = target.read_bytes()
                shutil.copy(CASES / case, target)
                with self.assertRaisesRegex(InputError, rf"{re.escape(str(target))}:{line}: .*(NUL|not UTF-8)"):
                    self.load()
                target.write_bytes(original)

    def test_binary_stick_file_is_refused(self):
        self.stick.write_bytes(self.stick.read_bytes().replace(b"nets", b"n\xe9ts"))
        with self.assertRaisesRegex(InputError, rf"{re.escape(str(self.stick))}:6: stick file is not UTF-8"):
            self.load()

    def test_script_stops_on_binary_input_with_exit_2(self):
        shutil.copy(CASES / "nul.spice", self.netlist)
        loader = functools.partial(characterise.load_cell, extracted=self.extracted, lef_folder=self.lef,
                                   cells=self.cells)
        errors = io.StringIO()
        with mock.patch.object(characterise, "load_cell", loader), contextlib.redirect_stderr(errors):
            code = characterise.main(["--corner", "tt", "--cells", self.name, "--workers", "1",
                                      "--out", str(self.folder / "out"), "--runs", str(self.folder / "runs")])
        self.assertEqual(code, 2)
        self.assertIn(f"{self.netlist}:5: extracted netlist holds a NUL byte", errors.getvalue())
        self.assertFalse((self.folder / "out").exists())

    def test_tenfold_width_is_refused(self):
        shutil.copy(CASES / "wide.lef", self.macro)
        message = (rf"{re.escape(str(self.macro))}:9: SIZE 14.4 BY 3.78 of usted_inv_1 disagrees with "
                   rf"{re.escape(str(self.stick))}:5, which gives 3 sites of 0.48 um \(1.44 um\)")
        with self.assertRaisesRegex(InputError, message):
            self.load()

    def test_width_one_grid_step_off_is_refused(self):
        for size, reason in (("1.445 BY 3.78", "disagrees with"), ("1.435 BY 3.78", "disagrees with"),
                             ("1.442 BY 3.78", "off the 5 nm grid"), ("1.44 BY 3.785", "disagrees with"),
                             ("1.44 BY 3.775", "disagrees with")):
            with self.subTest(size=size):
                self.resize(size)
                with self.assertRaisesRegex(InputError, reason):
                    self.load()
                shutil.copy(ROOT / "lef" / f"{self.name}.lef", self.macro)

    def test_rows_follow_the_stick_file(self):
        self.stick.write_text(self.stick.read_text().replace("sites   3\n", "sites   3\nrows    2\n"))
        with self.assertRaisesRegex(InputError, rf"{re.escape(str(self.stick))}:6, which gives 2 rows of 3.78 um"):
            self.load()
        self.resize("1.44 BY 7.56")
        self.assertAlmostEqual(self.load().area, 1.44 * 7.56)

    def test_stick_file_without_sites_takes_whole_sites(self):
        self.stick.write_text(self.stick.read_text().replace("sites   3\n", ""))
        self.assertAlmostEqual(self.load().area, 1.44 * 3.78)
        self.resize("1.445 BY 3.78")
        with self.assertRaisesRegex(InputError, r"no whole number of 0.48 um sites"):
            self.load()
        self.stick.unlink()
        with self.assertRaisesRegex(InputError, rf"stick file {re.escape(str(self.stick))} is missing"):
            self.load()


class ScriptArguments(unittest.TestCase):

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "char" / "characterise.py"), "--corner", "tt", *arguments],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)

    def test_bad_configuration_stops_with_exit_2(self):
        for config, message in (("garbled.toml", r"garbled\.toml:6:1: Unclosed array"),
                                ("no_library.toml", r"no_library\.toml: no cells list under \[library\]"),
                                ("absent.toml", r"sign-off configuration .*absent\.toml is missing"),
                                ("nul.spice", r"nul\.spice:5: sign-off configuration holds a NUL byte")):
            with self.subTest(config=config):
                done = self.run_script("--config", str(CASES / config), "--out", str(CASES / "never"))
                self.assertEqual(done.returncode, 2, done.stderr)
                self.assertRegex(done.stderr, message)
                no_traceback(self, done.stderr)
        self.assertFalse((CASES / "never").exists())

    def test_cells_that_are_no_list_are_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "usted.toml"
            for line in ('cells = "usted_inv_1"', "cells = []", 'cells = ["../usted_inv_1"]'):
                with self.subTest(line=line):
                    config.write_text(f"[library]\n{line}\n")
                    with self.assertRaisesRegex(InputError, "is not a list of cell names"):
                        characterise.library_cells(config)

    def test_workers_below_one_are_refused(self):
        for arguments in (["--workers", "-1"], ["--workers=0"], ["--workers", "two"]):
            with self.subTest(arguments=arguments):
                done = self.run_script(*arguments, "--config", str(CASES / "absent.toml"))
                self.assertEqual(done.returncode, 2, done.stderr)
                self.assertRegex(done.stderr, r"argument --workers: needs a whole number of at least 1")
                no_traceback(self, done.stderr)
        with self.assertRaisesRegex(CharacterisationError, "0 workers"):
            characterise.characterise([test_cell("inv.spice")], TT, GRID, Path("unused"), workers=0)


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

    def test_binary_files_are_refused(self):
        model = self.folder / "usted_inv_1" / "usted_inv_1.v"
        before = {path: path.read_bytes() for path in self.folder.glob("*/*.v")}
        for case, line in (("nul.v", 10), ("latin1.v", 2)):
            with self.subTest(case=case):
                shutil.copy(CASES / case, model)
                errors = io.StringIO()
                with contextlib.redirect_stderr(errors):
                    code = specify.main([str(CASES / "inv_only.lib"), str(self.folder)])
                self.assertEqual(code, 1)
                self.assertIn(f"{model}:{line}: Verilog model ", errors.getvalue())
        model.write_bytes(before[model])

        library = self.folder / "latin1.lib"
        library.write_bytes((CASES / "inv_only.lib").read_bytes().replace(b"library", b"library /* 25\xb0C */", 1))
        with self.assertRaisesRegex(LibertyError, rf"{re.escape(str(library))}:\d+: Liberty file is not UTF-8"):
            specify.write(library, self.folder)
        self.assertEqual(before, {path: path.read_bytes() for path in self.folder.glob("*/*.v")})

    def test_middle_entries_are_written_once(self):
        shutil.rmtree(self.folder / "usted_nand2_1")
        for _ in range(2):
            specify.write(CASES / "inv_only.lib", self.folder)
        text = (self.folder / "usted_inv_1" / "usted_inv_1.v").read_text()
        self.assertEqual(text.count(specify.BEGIN), 1)
        self.assertEqual([line.strip() for line in text.splitlines()].count("specify"), 1)
        self.assertIn("(A => Y) = (0.057, 0.043);", text)
        self.assertLess(text.index(specify.END), text.index("endmodule"))

    def test_named_cells_only(self):
        out = self.folder / "built"
        written = specify.write(CASES / "inv_only.lib", self.folder, out, ["usted_inv_1"])
        self.assertEqual(written, [out / "usted_inv_1" / "usted_inv_1.v"])
        with self.assertRaisesRegex(specify.SpecifyError, "no model for usted_tedl_1"):
            specify.write(CASES / "inv_only.lib", self.folder, out, ["usted_inv_1", "usted_tedl_1"])

    def test_out_folder_leaves_the_models_alone(self):
        shutil.rmtree(self.folder / "usted_nand2_1")
        source = self.folder / "usted_inv_1" / "usted_inv_1.v"
        before = source.read_text()
        out = self.folder / "built"
        written = specify.write(CASES / "inv_only.lib", self.folder, out)
        self.assertEqual(written, [out / "usted_inv_1" / "usted_inv_1.v"])
        self.assertEqual(source.read_text(), before)
        self.assertIn("(A => Y) = (0.057, 0.043);", written[0].read_text())


class LatchSpecify(unittest.TestCase):
    """The latch's model from tedl_only.lib, whose D constraints are tables
    over 0.015, 0.075, 0.32, 0.65 and 1.3 ns: setup 0.285156 ... 0.516381
    (rise) and 0.362031 ... 0.586586 (fall), hold 0.263114 ... 0.45939 and
    0.186239 ... 0.378799, and setup to rising CLK -0.147754 ... 0.110437
    and -0.108379 ... 0.116757 ns."""

    SETUP_RISE = 'values ("0.285156, 0.307656, 0.38331, 0.443783, 0.516381")'
    SETUP_FALL = 'values ("0.362031, 0.386937, 0.458294, 0.513988, 0.586586")'
    HOLD_RISE = 'values ("0.263114, 0.287489, 0.352196, 0.399122, 0.45939")'
    QUIET_RISE = 'values ("-0.147754, -0.125254, -0.0426074, 0.0243378, 0.110437")'
    QUIET_FALL = 'values ("-0.108379, -0.0834727, -0.0131569, 0.0434201, 0.116757")'

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="specify_latch_"))
        (self.folder / "usted_tedl_1").mkdir()
        self.model = self.folder / "usted_tedl_1" / "usted_tedl_1.v"
        shutil.copy(ROOT / "cells" / "usted_tedl_1" / "usted_tedl_1.v", self.model)
        self.library = self.folder / "tedl.lib"
        self.library.write_text((CASES / "tedl_only.lib").read_text())

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def written(self):
        specify.write(self.library, self.folder)
        return self.model.read_text()

    def replaced(self, *pairs):
        text = (CASES / "tedl_only.lib").read_text()
        for old, new in pairs:
            self.assertEqual(text.count(old), 1, old)
            text = text.replace(old, new)
        self.library.write_text(text)

    def test_paths_checks_and_delayed_clock(self):
        # the largest entry of each check, and the no-error arrival of the
        # first entries, the smallest transitions: the larger of 0.148, 0.108
        text = self.written()
        for line in ("(D => Q) = (0.215, 0.220);", "(CLK => Q) = (0.192, 0.241);",
                     "(D => ERROR) = (0.403, 0.403);", "(CLK => ERROR) = (0.929, 0.929);",
                     "$setup(D, negedge CLK, 0.587);", "$hold(negedge CLK, D, 0.459);",
                     "parameter real CLKD_NS = 0.108;"):
            with self.subTest(line=line):
                self.assertEqual(text.count(line), 1)
        # the no-error setup is the delayed clock, not a timing check
        self.assertNotIn("posedge CLK", text)
        self.assertEqual(text, self.written())

    def test_larger_constraint_of_either_order(self):
        for rise, fall in (("0.4, 0.7, 0.5, 0.2, 0.1", "0.3, 0.6, 0.65, 0.2, 0.1"), ("0.3, 0.6, 0.65, 0.2, 0.1", "0.4, 0.7, 0.5, 0.2, 0.1")):
            with self.subTest(rise=rise, fall=fall):
                self.replaced((self.SETUP_RISE, f'values ("{rise}")'), (self.SETUP_FALL, f'values ("{fall}")'))
                self.assertIn("$setup(D, negedge CLK, 0.700);", self.written())
        for rise, fall, arrival in (("-0.05, 0.1, 0.2, 0.3, 0.4", "-0.2, 0.3, 0.4, 0.5, 0.6", "0.050"),
                                    ("-0.2, 0.3, 0.4, 0.5, 0.6", "-0.05, 0.1, 0.2, 0.3, 0.4", "0.050")):
            with self.subTest(rise=rise, fall=fall):
                self.replaced((self.QUIET_RISE, f'values ("{rise}")'), (self.QUIET_FALL, f'values ("{fall}")'))
                self.assertIn(f"parameter real CLKD_NS = {arrival};", self.written())

    def test_model_without_parameter_block_is_refused(self):
        source = self.model.read_text()
        self.model.write_text(source.replace(f"    {specify.PARAMETERS}\n", "")
                              .replace(f"    {specify.PARAMETERS_END}\n", ""))
        with self.assertRaisesRegex(specify.SpecifyError, "no generated parameter block"):
            self.written()

    def test_parameter_block_without_constraint_is_refused(self):
        text = self.library.read_text()
        start = text.index("timing_type : setup_rising;")
        begin = text.rindex("timing () {", 0, start)
        end = text.index("}\n      }\n", start) + len("}\n      }\n")
        self.library.write_text(text[:begin] + text[end:])
        with self.assertRaisesRegex(specify.SpecifyError, "gives no no-error setup"):
            self.written()

    def test_garbled_constraint_is_refused(self):
        self.replaced((self.HOLD_RISE, 'values ("0.2, 0.3")'))
        with self.assertRaisesRegex(specify.SpecifyError, "holds 2 values for 5 by 1 index points"):
            self.written()


if __name__ == "__main__":
    unittest.main()
