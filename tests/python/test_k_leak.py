# ----------------------------------------------------------------------------
# test_k_leak.py    leakage at K of the extracted TED latch
# ----------------------------------------------------------------------------

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "k_leak"
sys.path.insert(0, str(ROOT / "char"))

import k_leak  # noqa: E402
import ngspice  # noqa: E402

GOOD_SPEC = CASES / "spec" / "good"

# extracted over device-level leakage at tt, 25 C, 0.35 V
FACTOR = 1.5


def log_with(name, value):
    """The good log with one printed value replaced."""
    lines = []
    for line in (CASES / "good.txt").read_text().splitlines():
        if line.startswith(f"{name} = "):
            line = f"{name} = {value:e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

class Rewrite(unittest.TestCase):

    def rewrite(self, case):
        return k_leak.with_k_port((CASES / case).read_text())

    def test_k_becomes_last_port(self):
        lines = self.rewrite("good.spice").splitlines()
        self.assertEqual(lines[1], ".subckt usted_tedl_1_k D CLK Q ERROR VDD VSS k")
        self.assertEqual(lines[-1], ".ends usted_tedl_1_k")
        self.assertEqual(lines[2:-1], (CASES / "good.spice").read_text().splitlines()[2:-1])

    def test_continued_port_list(self):
        lines = self.rewrite("continued.spice").splitlines()
        self.assertEqual(lines[1:3], [".subckt usted_tedl_1_k D CLK Q", "+ ERROR VDD VSS k"])
        self.assertEqual(lines[-1], ".ends usted_tedl_1_k")

    def test_no_net_k_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "no net k"):
            self.rewrite("no_k.spice")

    def test_k_only_as_model_or_parameter_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "no net k"):
            self.rewrite("k_in_model.spice")

    def test_no_subckt_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "0 .subckt lines"):
            self.rewrite("no_subckt.spice")

    def test_two_subckts_fail(self):
        with self.assertRaisesRegex(k_leak.LeakError, "2 .subckt lines"):
            self.rewrite("two_subckt.spice")

    def test_k_already_a_port_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "already a port"):
            self.rewrite("k_port.spice")

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory(prefix="k_leak_") as folder:
            with self.assertRaisesRegex(k_leak.LeakError, "is missing"):
                k_leak.write_netlist(CASES / "absent.spice", folder)


# ----------------------------------------------------------------------------
# ngspice results
# ----------------------------------------------------------------------------

class Results(unittest.TestCase):

    def test_good_log(self):
        found = k_leak.extracted_leaks((CASES / "good.txt").read_text(), "good")
        self.assertEqual(found, {"leak_out_pa": 27.30197, "leak_in_pa": 2.845198})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "leak_in_pa is printed 0 times"):
            k_leak.extracted_leaks((CASES / "missing.txt").read_text(), "missing")

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "not a number"):
            k_leak.extracted_leaks((CASES / "garbled.txt").read_text(), "garbled")

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "leak_out_pa is printed 2 times"):
            k_leak.extracted_leaks((CASES / "twice.txt").read_text(), "twice")

    def test_swapped_sense_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "not positive"):
            k_leak.extracted_leaks((CASES / "swapped.txt").read_text(), "swapped")

    def test_empty_log_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "printed 0 times"):
            k_leak.extracted_leaks("", "empty")

    def test_leak_limit_at_zero(self):
        for name in k_leak.LEAKS:
            with self.subTest(name=name):
                self.assertGreater(k_leak.extracted_leaks(log_with(name, 1e-6), "inside")[name], 0)
                with self.assertRaisesRegex(k_leak.LeakError, f"{name} = 0 is not positive"):
                    k_leak.extracted_leaks(log_with(name, 0), "at zero")

    def test_state_limits(self):
        for name, least, greatest in k_leak.STATES:
            limit = least if least is not None else greatest
            step = -0.001 if least is not None else 0.001
            with self.subTest(name=name):
                k_leak.extracted_leaks(log_with(name, limit - step), "inside")
                with self.assertRaisesRegex(k_leak.LeakError, name):
                    k_leak.extracted_leaks(log_with(name, limit + step), "past")

    def test_failed_run_fails(self):
        point = k_leak.POINTS[0]
        with tempfile.TemporaryDirectory(prefix="k_leak_") as folder:
            with self.assertRaisesRegex(ngspice.SimulationError, "nokit_nmos"):
                k_leak.simulate(point, CASES / "nokit.spice", folder)


# ----------------------------------------------------------------------------
# Detection margin from a sign-off run
# ----------------------------------------------------------------------------

class Margin(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="k_leak_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def copy(self):
        spec = self.folder / "spec"
        shutil.copytree(GOOD_SPEC, spec)
        return spec / "ted_detect"

    def test_low_supply_points_read(self):
        found = k_leak.margins(GOOD_SPEC, CASES / "good.spice")
        self.assertEqual([point.label() for point in found],
                         [point.label() for point in k_leak.POINTS if point.vdd == 0.35])
        self.assertEqual(found[k_leak.POINTS[3]], {"w_ns": 250.0, "t_dis_ns": 150.0})

    def test_no_signoff_run_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "no sign-off run"):
            k_leak.margins(self.folder / "spec", CASES / "good.spice")

    def test_missing_point_fails(self):
        shutil.rmtree(self.copy() / "fs_temp_125_vdd_0.35")
        with self.assertRaisesRegex(k_leak.LeakError, "no run at fs, 125 C"):
            k_leak.margins(self.folder / "spec", CASES / "good.spice")

    def test_garbled_run_log_fails(self):
        log = self.copy() / "sf_temp_25_vdd_0.35" / "run.log"
        log.write_text(log.read_text().replace("t_dis_ns = 2.03", "t_dis_ns = 2,03"))
        with self.assertRaisesRegex(k_leak.LeakError, "not a number"):
            k_leak.margins(self.folder / "spec", CASES / "good.spice")

    def test_missing_figure_fails(self):
        log = self.copy() / "tt_temp_-40_vdd_0.35" / "run.log"
        log.write_text(log.read_text().replace("w_ns", "width_ns"))
        with self.assertRaisesRegex(k_leak.LeakError, "no w_ns"):
            k_leak.margins(self.folder / "spec", CASES / "good.spice")

    def test_zero_discharge_time_fails(self):
        log = self.copy() / "fs_temp_25_vdd_0.35" / "run.log"
        log.write_text("w_ns = 61.2\nt_dis_ns = 0\n")
        with self.assertRaisesRegex(k_leak.LeakError, "must both be positive"):
            k_leak.margins(self.folder / "spec", CASES / "good.spice")

    def test_other_netlist_fails(self):
        with self.assertRaisesRegex(k_leak.LeakError, "is not the extracted netlist"):
            k_leak.margins(GOOD_SPEC, CASES / "continued.spice")

    def test_missing_cells_netlist_fails(self):
        (self.copy() / "tt_temp_25_vdd_0.35" / "cells.spice").unlink()
        with self.assertRaisesRegex(k_leak.LeakError, "is missing"):
            k_leak.margins(self.folder / "spec", CASES / "good.spice")

    def test_script_stops_before_simulating(self):
        doc = self.folder / "k_leak.rst"
        code = k_leak.main(["--spec", str(self.folder / "spec"), "--runs", str(self.folder / "runs"),
                            "--doc", str(doc)])
        self.assertEqual(code, 1)
        self.assertFalse(doc.exists())
        self.assertFalse((self.folder / "runs").exists())


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

class Document(unittest.TestCase):

    def test_each_figure_in_its_column(self):
        results = {point: {"extracted": {"leak_out_pa": 20.0 + index, "leak_in_pa": 3.0},
                           "schematic": {"leak_out_pa": 40.0 + 2 * index, "leak_in_pa": 1.5}}
                   for index, point in enumerate(k_leak.POINTS)}
        detection = k_leak.margins(GOOD_SPEC, CASES / "good.spice")
        record = {"date": "date", "commit": "commit", "command": "command", "ngspice": "45"}
        text = k_leak.document(results, detection, record, GOOD_SPEC, 1.0, 3)
        rows = [line.split() for line in text.splitlines() if line.startswith(("tt ", "sf ", "fs "))]
        self.assertEqual(rows[1], ["tt", "-40", "0.35", "21.0", "42.0", "0.50", "3.00", "1.50", "2.00"])
        self.assertEqual(rows[3], ["sf", "-40", "0.35", "23.0", "46.0", "0.50", "3.00", "1.50", "2.00"])
        self.assertEqual(rows[6], ["tt", "25", "1.20", "26.0", "52.0", "0.50", "3.00", "1.50", "2.00"])
        self.assertEqual(rows[10], ["sf", "-40", "0.35", "250", "150", "1.67"])
        self.assertEqual(len(rows), 13)


# ----------------------------------------------------------------------------
# Extracted latch against the device-level deck
# ----------------------------------------------------------------------------

class AgainstDevices(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="k_leak_"))
        netlist = k_leak.write_netlist(k_leak.EXTRACTED, cls.folder)
        cls.point = k_leak.POINTS[0]
        cls.found = k_leak.simulate(cls.point, netlist, cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def check(self, name):
        extracted = self.found["extracted"][name]
        schematic = self.found["schematic"][name]
        self.assertTrue(1 / FACTOR <= extracted / schematic <= FACTOR,
                        f"{name} at {self.point.label()}: extracted {extracted:.3g} pA, devices {schematic:.3g} pA")

    def test_point(self):
        self.assertEqual(self.point.label(), "tt, 25 C, 0.35 V")

    def test_leak_out_of_k(self):
        self.check("leak_out_pa")

    def test_leak_into_k(self):
        self.check("leak_in_pa")


if __name__ == "__main__":
    unittest.main()
