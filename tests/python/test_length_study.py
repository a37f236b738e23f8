# ----------------------------------------------------------------------------
# test_length_study.py    checks of the gate-length study
# ----------------------------------------------------------------------------

import contextlib
import functools
import io
import itertools
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import length_study  # noqa: E402
import ngspice  # noqa: E402
from length_study import LENGTHS, Point, Quoted, StudyError  # noqa: E402
from ngspice import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "length"
TT = Point("mos_tt", 25, 0.35)
TT_HIGH = Point("mos_tt", 25, 1.20)

THRESHOLD_V = 1e-3
ON_RELATIVE = 2e-3
OFF_RELATIVE = 0.03


@functools.lru_cache(maxsize=None)
def study_figures(point):
    with tempfile.TemporaryDirectory(prefix="length_") as folder:
        return length_study.simulate(point, length_study.DECK, folder)


def second(point, body):
    """Figures of a deck of the test's own, at the point's section, temperature and supply."""
    with tempfile.TemporaryDirectory(prefix="length_second_") as folder:
        log = ngspice.run("length study second method", ngspice.header(point.corner, []) + body, folder)
        return {name: found[0] for name, found in ngspice.values(log).items()}


def fake(values):
    """Figures of every device and length from one value per (device, figure) and length."""
    return {(device, figure, length): value(length) for (device, figure), value in values.items() for length in LENGTHS}


# ----------------------------------------------------------------------------
# Deck form
# ----------------------------------------------------------------------------

class DeckForm(unittest.TestCase):

    def test_title_line_comes_first(self):
        title, _ = length_study.deck_parts(length_study.DECK)
        self.assertTrue(title and title[0] not in "*.")

    def test_models_and_supply_come_from_outside(self):
        text = length_study.DECK.read_text()
        self.assertIsNone(re.search(r"(?im)^\s*\.(inc\w*|lib|temp)\b", text))
        self.assertIsNone(re.search(r"(?im)^\s*\.param\s+vdd\b", text))

    def test_each_device_has_its_own_sources(self):
        text = length_study.DECK.read_text()
        for device, model in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
            with self.subTest(device=device):
                self.assertRegex(text, rf"(?m)^x\w+\s+drain_{device}\s+gate_{device}\s+0\s+0\s+{model}\s+w=1u\s")
                self.assertRegex(text, rf"(?m)^vdrain_{device}\s+drain_{device}\s+0\s")
                self.assertRegex(text, rf"(?m)^vgate_{device}\s+gate_{device}\s+0\s")

    def test_deck_steps_the_study_lengths(self):
        found = re.search(r"(?m)^foreach\s+nm\s+(.*)$", length_study.DECK.read_text())
        self.assertEqual(tuple(int(word) for word in found.group(1).split()), LENGTHS)


# ----------------------------------------------------------------------------
# Figures against a second method
# ----------------------------------------------------------------------------

class SecondMethod(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if not shutil.which("ngspice") or not ngspice.MODELS.exists():
            raise RuntimeError(f"ngspice and the kit's models under {ngspice.KIT} are needed")

    def test_nmos_threshold_from_own_sweep(self):
        # 100 nA x 1 um / 0.5 um is 200 nA; L = 0.5 um is not the deck's first length,
        # so a length that alterparam failed to set would show.
        found = second(TT, """
vdrain  drain  0  0.05
vgate   gate   0  0
xn      drain  gate  0  0  sg13_lv_nmos  w=1u  l=0.5u
.dc vgate 0 1.2 0.5m
.meas dc gate_at find v(gate) when i(vdrain)=-200n
""")
        self.assertAlmostEqual(study_figures(TT)[("nmos", "vth", 500)], found["gate_at"], delta=THRESHOLD_V)

    def test_pmos_threshold_from_own_sweep(self):
        # Source and NWell at VDD here, unlike the deck; 100 nA / 0.13 is 769.23 nA.
        found = second(TT, """
vsupply  supply  0  0.35
vdrain   drain   0  0.30
vgate    gate    0  0.35
xp       drain  gate  supply  supply  sg13_lv_pmos  w=1u  l=0.13u
.dc vgate 0.35 -0.85 -0.5m
.meas dc gate_at find v(gate) when i(vdrain)=769.23n
""")
        self.assertAlmostEqual(study_figures(TT)[("pmos", "vth", 130)], 0.35 - found["gate_at"], delta=THRESHOLD_V)

    def test_on_current_from_lone_devices(self):
        for point, length in ((TT, 260), (TT_HIGH, 130)):
            vdd = point.vdd
            found = second(point, f"""
vdrain_n  drain_n  0  {vdd}
xn        drain_n  drain_n  0  0  sg13_lv_nmos  w=1u  l={length}n
vsupply   supply   0  {vdd}
vdrain_p  drain_p  0  0
xp        drain_p  drain_p  supply  supply  sg13_lv_pmos  w=1u  l={length}n
.op
.control
run
let nmos_on = -i(vdrain_n)
let pmos_on = -i(vsupply)
print nmos_on pmos_on
.endc
""")
            for device in ("nmos", "pmos"):
                with self.subTest(vdd=vdd, device=device):
                    expected = found[f"{device}_on"]
                    self.assertGreater(expected, 0)
                    self.assertAlmostEqual(study_figures(point)[(device, "ion", length)] / expected, 1, delta=ON_RELATIVE)

    def test_off_current_from_charge_on_capacitor(self):
        # Leakage moves 1 pF by a few mV in 300 us, so the drain stays within
        # 2% of its start and the current is the slope times the capacitance.
        found = second(TT, """
cstore_n  drain_n  0  1p
xn        drain_n  0  0  0  sg13_lv_nmos  w=1u  l=0.13u
vsupply   supply   0  0.35
cstore_p  drain_p  0  1p
xp        drain_p  supply  supply  supply  sg13_lv_pmos  w=1u  l=0.13u
.ic v(drain_n)=0.35 v(drain_p)=0
.tran 1u 400u uic
.meas tran nmos_early find v(drain_n) at=100u
.meas tran nmos_late  find v(drain_n) at=400u
.meas tran pmos_early find v(drain_p) at=100u
.meas tran pmos_late  find v(drain_p) at=400u
""")
        integrated = {
            "nmos": 1e-12 * (found["nmos_early"] - found["nmos_late"]) / 300e-6,
            "pmos": 1e-12 * (found["pmos_late"] - found["pmos_early"]) / 300e-6,
        }
        for device, expected in integrated.items():
            with self.subTest(device=device):
                self.assertGreater(expected, 0)
                self.assertLess(abs(found[f"{device}_late"] - found[f"{device}_early"]), 0.35 * 0.02)
                self.assertAlmostEqual(study_figures(TT)[(device, "ioff", 130)] / expected, 1, delta=OFF_RELATIVE)

    def test_threshold_does_not_follow_supply(self):
        for device, length in itertools.product(("nmos", "pmos"), (130, 1000)):
            with self.subTest(device=device, length=length):
                self.assertAlmostEqual(study_figures(TT)[(device, "vth", length)],
                                       study_figures(TT_HIGH)[(device, "vth", length)], delta=1e-6)


# ----------------------------------------------------------------------------
# Broken runs and figures
# ----------------------------------------------------------------------------

class BrokenRuns(unittest.TestCase):

    def simulate(self, case):
        with tempfile.TemporaryDirectory(prefix="length_case_") as folder:
            return length_study.simulate(TT, CASES / case, folder)

    def assert_stops(self, case, error, message):
        with self.assertRaisesRegex(error, message):
            self.simulate(case)

    def test_complete_fake_figures_are_read(self):
        found = self.simulate("complete.sp")
        self.assertEqual(len(found), 42)
        self.assertAlmostEqual(found[("pmos", "ioff", 1000)], 1e-11)
        self.assertAlmostEqual(found[("nmos", "vth", 130)], 0.487)

    def test_missing_figure_stops(self):
        self.assert_stops("missing.sp", StudyError, "pmos_ioff_l1000 is missing")

    def test_garbled_figure_stops(self):
        self.assert_stops("garbled.sp", StudyError, "nmos_ion_l260 = 1,36e-06 is not a number")

    def test_figure_printed_twice_stops(self):
        self.assert_stops("twice.sp", StudyError, "nmos_vth_l500 is printed 2 times")

    def test_negative_figure_stops(self):
        self.assert_stops("negative.sp", StudyError, "nmos_ioff_l130 = -1.1e-11 is not positive")

    def test_zero_figure_stops(self):
        self.assert_stops("zero.sp", StudyError, "pmos_ion_l350 = 0 is not positive")

    def test_figure_of_unstudied_length_stops(self):
        self.assert_stops("stray.sp", StudyError, "pmos_vth_l140")

    def test_failed_measure_stops(self):
        self.assert_stops("short_sweep.sp", SimulationError, "nmos_vth_l130 .* failed")

    def test_failed_run_stops(self):
        self.assert_stops("unknown_model.sp", SimulationError, "nokit_nmos")

    def test_untitled_deck_stops(self):
        with tempfile.TemporaryDirectory(prefix="length_case_") as folder:
            deck = Path(folder) / "untitled.sp"
            deck.write_text("* no title\n" + (CASES / "complete.sp").read_text())
            with self.assertRaisesRegex(StudyError, "title line"):
                length_study.simulate(TT, deck, folder)

    def test_script_stops_and_writes_nothing(self):
        with tempfile.TemporaryDirectory(prefix="length_main_") as folder:
            document = Path(folder) / "study.rst"
            arguments = ["--workers", "3", "--deck", str(CASES / "unknown_model.sp"),
                         "--runs", folder, "--doc", str(document)]
            with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as stopped:
                length_study.main(arguments)
            self.assertIn("nokit_nmos", str(stopped.exception.code))
            self.assertFalse(document.exists())

    def test_script_writes_document_from_fake_figures(self):
        with tempfile.TemporaryDirectory(prefix="length_main_") as folder:
            document = Path(folder) / "study.rst"
            arguments = ["--workers", "3", "--deck", str(CASES / "complete.sp"), "--runs", folder, "--doc", str(document)]
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(length_study.main(arguments), 0)
            text = document.read_text()
            for title in ("1. Testbench", "2. Length as threshold flavour", "6. Comparison with the design review", "7. Run"):
                self.assertIn(title, text)
            # the fake threshold falls with length and the fake currents rise
            self.assertIn("The highest threshold is at L = 0.13 um at all 15 corners.", text)
            self.assertIn("The greatest on current per um is at L = 1.00 um at all 15 corners.", text)
            self.assertRegex(text, r"NMOS off current\s+0\.13\s+tt 27 C\s+11 pA\s+1\.30 pA\s+no")
            self.assertIn("The review's statement that the LV PMOS behaves as usual does not hold", text)
            self.assertIn("The review gives an NMOS off current of 11 pA at L = 0.13 um (tt, 27 C), "
                          "and this study measures 1.30 pA.", text)


# ----------------------------------------------------------------------------
# Picks, ratios and agreement
# ----------------------------------------------------------------------------

class Picks(unittest.TestCase):

    def test_extreme_length_both_orders(self):
        rising = fake({("nmos", "ion"): lambda length: length * 1e-9})
        falling = fake({("nmos", "ion"): lambda length: 1e-6 / length})
        self.assertEqual(length_study.extreme_length(rising, "nmos", "ion", True), 1000)
        self.assertEqual(length_study.extreme_length(rising, "nmos", "ion", False), 130)
        self.assertEqual(length_study.extreme_length(falling, "nmos", "ion", True), 130)
        self.assertEqual(length_study.extreme_length(falling, "nmos", "ion", False), 1000)

    def test_extreme_length_inside_the_range(self):
        peak = fake({("nmos", "ion"): lambda length: -abs(length - 500)})
        dip = fake({("nmos", "ion"): lambda length: abs(length - 260)})
        self.assertEqual(length_study.extreme_length(peak, "nmos", "ion", True), 500)
        self.assertEqual(length_study.extreme_length(dip, "nmos", "ion", False), 260)

    def test_tie_goes_to_shorter_length(self):
        flat = fake({("nmos", "vth"): lambda length: 0.3})
        self.assertEqual(length_study.extreme_length(flat, "nmos", "vth", True), 130)
        self.assertEqual(length_study.extreme_length(flat, "nmos", "vth", False), 130)

    def test_tally_orders_by_count_both_orders(self):
        self.assertEqual(length_study.tally([500, 1000, 500]), [(500, 2), (1000, 1)])
        self.assertEqual(length_study.tally([1000, 500, 1000]), [(1000, 2), (500, 1)])

    def test_picks_sentence_names_the_other_corners_both_orders(self):
        cold, warm, hot = (Point("mos_ss", temp, 0.35) for temp in (-40, 25, 125))
        self.assertEqual(length_study.picks_sentence([(500, cold), (1000, warm), (500, hot)], 3, "X"),
                         "X is at L = 0.50 um at 2 of the 3 corners, and otherwise at 1.00 um (ss 25 C).")
        self.assertEqual(length_study.picks_sentence([(1000, cold), (500, warm), (1000, hot)], 3, "X"),
                         "X is at L = 1.00 um at 2 of the 3 corners, and otherwise at 0.50 um (ss 25 C).")
        self.assertEqual(length_study.picks_sentence([(130, cold), (130, warm), (130, hot)], 3, "X"),
                         "X is at L = 0.13 um at all 3 corners.")

    def test_falls_with_length_both_orders(self):
        falling = fake({("pmos", "ioff"): lambda length: 1 / length})
        rising = fake({("pmos", "ioff"): lambda length: length})
        bump = dict(falling)
        bump[("pmos", "ioff", 150)] = falling[("pmos", "ioff", 130)] * 1.01
        self.assertTrue(length_study.falls_with_length(falling, "pmos", "ioff"))
        self.assertFalse(length_study.falls_with_length(rising, "pmos", "ioff"))
        self.assertFalse(length_study.falls_with_length(bump, "pmos", "ioff"))

    def test_ratios_by_hand(self):
        found = fake({("nmos", "ioff"): lambda length: 1, ("nmos", "ion"): lambda length: 1,
                      ("pmos", "ioff"): lambda length: 1})
        found.update({("nmos", "ioff", 130): 11e-12, ("nmos", "ioff", 500): 132e-12,
                      ("nmos", "ion", 130): 0.15e-6, ("nmos", "ion", 500): 2.25e-6,
                      ("pmos", "ioff", 130): 20.7e-12, ("pmos", "ioff", 500): 4.14e-12, ("pmos", "ioff", 1000): 2.3e-12})
        ratios = length_study.ratios(found)
        self.assertAlmostEqual(ratios["nmos_ioff"], 12.0)
        self.assertAlmostEqual(ratios["nmos_ion"], 15.0)
        self.assertAlmostEqual(ratios["pmos_ioff_medium"], 5.0)
        self.assertAlmostEqual(ratios["pmos_ioff_long"], 9.0)

    def test_agreement_just_inside_and_past_the_digits(self):
        cases = (
            ("11", "pA", 11.49e-12, True), ("11", "pA", 11.51e-12, False),
            ("11", "pA", 10.51e-12, True), ("11", "pA", 10.49e-12, False),
            ("0.15", "uA", 0.1549e-6, True), ("0.15", "uA", 0.1551e-6, False),
            ("13.7", "nA", 13.651e-9, True), ("13.7", "nA", 13.649e-9, False),
        )
        for text, unit, measured, expected in cases:
            with self.subTest(text=text, measured=measured):
                quoted = Quoted(TT, "nmos", "ioff", 130, text, unit)
                self.assertIs(length_study.agrees(measured, quoted), expected)


if __name__ == "__main__":
    unittest.main()
