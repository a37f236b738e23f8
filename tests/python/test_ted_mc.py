# ----------------------------------------------------------------------------
# test_ted_mc.py    Monte Carlo bench, failure list and mismatch probe
# ----------------------------------------------------------------------------

import contextlib
import io
import math
import os
import random
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import mc_failures  # noqa: E402
import mismatch_probe  # noqa: E402
import ngspice  # noqa: E402

BENCH = ROOT / "benches" / "ted_mc.sp"
CASES = ROOT / "tests" / "cases" / "mc"
STAND_INS = ROOT / "tests" / "cases" / "ted"
HEADER = "row,where,value,unit,netlist"
WORKERS = min(int(os.environ.get("JOBS", os.cpu_count() or 1)), os.cpu_count() or 1)

COUNTS = ("strobes", "missed_errors", "false_errors", "clear_faults", "q_errors", "correct")

# Every run, as (netlist, seed, extra .param lines); all at tt, 25 C, 1.2 V.
RUNS = {
    "drawn_1":     (CASES / "behave_drawn.sp", 1, []),
    "drawn_2":     (CASES / "behave_drawn.sp", 2, []),
    "drawn_3":     (CASES / "behave_drawn.sp", 3, []),
    "level_below": (CASES / "error_level.sp", None, ["bh_level=0.49"]),
    "level_above": (CASES / "error_level.sp", None, ["bh_level=0.51"]),
    "q_inverted":  (STAND_INS / "q_inverted.sp", None, []),
    "no_clkd":     (STAND_INS / "no_clkd.sp", None, []),
    "clkd_high":   (CASES / "clkd_high.sp", None, []),
}

results = {}
folder = None


# ----------------------------------------------------------------------------
# Runs of the deck
# ----------------------------------------------------------------------------

def deck(netlist, seed, parameters):
    title, body = ngspice.deck_parts(BENCH)
    header = [f".lib {ngspice.MODELS} mos_tt", ".temp 25", ".param vdd=1.2"]
    if seed is not None:
        header.append(f".option seed={seed}")
    header += [f".param {line}" for line in parameters]
    header.append(f".include {netlist}")
    return title, "\n".join(header) + "\n" + body


def simulate(name):
    title, body = deck(*RUNS[name])
    code, log = ngspice.launch(title, body, folder / name)
    figures = {key: values[-1] for key, values in ngspice.values(log).items()}
    return name, (code, log, figures)


def setUpModule():
    global folder
    folder = Path(tempfile.mkdtemp(prefix="ted_mc_"))
    results.update(ngspice.pool_map(simulate, list(RUNS), workers=WORKERS))


def tearDownModule():
    if folder:
        shutil.rmtree(folder, ignore_errors=True)


def counts(name):
    code, log, figures = results[name]
    return {key: figures.get(key) for key in COUNTS}


def expect(strobes=34, missed=0, false=0, clear=0, q=0):
    correct = int(strobes == 34 and missed == false == clear == q == 0)
    return dict(zip(COUNTS, (strobes, missed, false, clear, q, correct)))


class Deck(unittest.TestCase):
    """
    The sequence has 10 cycles: error cycles 0, 3, 5, 6, 8 and 9, clean
    cycles 1, 2, 4 and 7, and a strobe in CLK high for cycles 0, 3, 6 and
    9, so 3 * 10 + 4 = 34 strobes. A clean cycle is strobed at falling CLK
    and at the end of CLK low.
    """

    def valid(self, name):
        code, log, _ = results[name]
        self.assertEqual(code, 0, f"{name}: {ngspice.failure(log)}")
        self.assertIsNone(ngspice.failure(log), name)

    def test_drawn_width_fails_only_its_sample(self):
        # seed 3 draws a pulse narrower than the discharge time, so each of
        # the 6 error cycles is missed and nothing else
        for name in ("drawn_1", "drawn_2", "drawn_3"):
            self.valid(name)
        self.assertEqual(counts("drawn_1"), expect())
        self.assertEqual(counts("drawn_2"), expect())
        self.assertEqual(counts("drawn_3"), expect(missed=6))

    def test_error_just_below_half(self):
        # read low at every strobe: every error cycle missed
        self.valid("level_below")
        self.assertEqual(counts("level_below"), expect(missed=6))

    def test_error_just_above_half(self):
        # read high at every strobe: 4 clean cycles at 2 strobes each, and
        # none of the 6 error cycles clears
        self.valid("level_above")
        self.assertEqual(counts("level_above"), expect(false=8, clear=6))

    def test_q_inverted(self):
        self.valid("q_inverted")
        self.assertEqual(counts("q_inverted"), expect(q=10))

    def test_no_clkd_voids(self):
        code, log, figures = results["no_clkd"]
        self.assertNotEqual(code, 0)
        self.assertIn("error: CLKd never rose within the last window", log)
        for name in COUNTS:
            self.assertNotIn(name, figures)

    def test_clkd_high_voids(self):
        # CLKd is high at the end of the first window but never rises in it
        code, log, figures = results["clkd_high"]
        self.assertNotEqual(code, 0)
        self.assertIn("error: the coarse CLK to CLKd measure failed", log)
        for name in COUNTS:
            self.assertNotIn(name, figures)


# ----------------------------------------------------------------------------
# Failure list
# ----------------------------------------------------------------------------

def failures(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = mc_failures.main([str(item) for item in arguments])
    return code, output.getvalue(), errors.getvalue()


def spec_folder(values, logs):
    """A values.csv with run folders beside it, as signoff leaves them."""
    target = Path(tempfile.mkdtemp(prefix="mc_spec_"))
    shutil.copy(values, target / "values.csv")
    for run, log in logs.items():
        (target / "ted_mc" / run).mkdir(parents=True)
        shutil.copy(CASES / "logs" / log, target / "ted_mc" / run / "run.log")
    return target


class FailureList(unittest.TestCase):

    def setUp(self):
        self.folders = []

    def tearDown(self):
        for path in self.folders:
            shutil.rmtree(path, ignore_errors=True)

    def listed(self, output):
        """Seeds listed under each row."""
        found = {}
        row = None
        for line in output.splitlines():
            if line.startswith("mc_") and not line.startswith("mc:"):
                row = line.split()[0]
                found[row] = []
            elif line.startswith("  seed "):
                found[row].append(int(line.split()[1]))
        return found

    def test_all_correct(self):
        code, output, _ = failures(CASES / "all_correct.csv", "--samples", 3)
        self.assertEqual(code, 0, output)
        self.assertEqual(self.listed(output), {"mc_tt": [], "mc_skew": [], "mc_cold": []})
        self.assertIn("mc: 0 of 9 samples failing or void", output)

    def test_one_failing(self):
        code, output, _ = failures(CASES / "one_failing.csv", "--samples", 3)
        self.assertEqual(code, 1)
        self.assertEqual(self.listed(output), {"mc_tt": [], "mc_skew": [2], "mc_cold": []})
        self.assertIn("fs vdd=0.35", output)
        self.assertIn("2 of 3 correct", output)

    def test_failing_counts_from_log(self):
        target = spec_folder(CASES / "one_failing.csv", {"fs_vdd_0.35_sample_2": "missed.txt"})
        self.folders.append(target)
        code, output, _ = failures(target / "values.csv", "--samples", 3)
        self.assertEqual(code, 1)
        self.assertIn("seed 2      correct = 0; strobes 34, missed errors 3, false errors 0", output)

    def test_missing_sample_fails(self):
        code, output, _ = failures(CASES / "missing_sample.csv", "--samples", 3)
        self.assertEqual(code, 1)
        self.assertEqual(self.listed(output)["mc_tt"], [3])
        self.assertIn("no value; no run log", output)

    def test_void_row(self):
        # signoff leaves no line of a row one of whose runs was void, so
        # every sample is listed, and the logs tell the void one
        logs = {"sf_temp_-40_vdd_0.35_sample_1": "correct.txt", "sf_temp_-40_vdd_0.35_sample_2": "void.txt",
                "sf_temp_-40_vdd_0.35_sample_3": "correct.txt"}
        target = spec_folder(CASES / "void_row.csv", logs)
        self.folders.append(target)
        code, output, _ = failures(target / "values.csv", "--samples", 3)
        self.assertEqual(code, 1)
        self.assertEqual(self.listed(output)["mc_cold"], [1, 2, 3])
        lines = {int(line.split()[1]): line for line in output.splitlines() if line.startswith("  seed ")}
        self.assertIn("void: meas tran delay_fine", lines[2])
        self.assertIn("its log reads correct = 1", lines[1])
        self.assertIn("mc: 3 of 9 samples failing or void", output)

    def test_seeded_run(self):
        code, output, _ = failures(CASES / "seeded.csv", "--samples", 3, "--seed", 7)
        self.assertEqual(code, 0, output)
        code, _, errors = failures(CASES / "seeded.csv", "--samples", 3)
        self.assertEqual(code, 2)
        self.assertIn("sample 70001 is not one of seeds 1 to 3", errors)

    def test_bad_inputs_fail(self):
        for case, message in (("not_binary.csv", "neither 0 nor 1"), ("garbled_value.csv", "'1.O' is not a number"),
                              ("garbled_where.csv", "names no sample"), ("extra_field.csv", "6 fields"),
                              ("no_value_column.csv", "no column 'value'"), ("empty.csv", "is empty"),
                              ("twice.csv", "given twice"), ("stray_seed.csv", "sample 4 is not one of"),
                              ("absent.csv", "is missing")):
            with self.subTest(case=case):
                code, output, errors = failures(CASES / case, "--samples", 3)
                self.assertEqual(code, 2, output)
                self.assertIn(message, errors)
                self.assertEqual(output, "")

    def test_limits_without_rows_fail(self):
        code, _, errors = failures(CASES / "all_correct.csv", "--limits", CASES / "no_rows.toml")
        self.assertEqual(code, 2)
        self.assertIn("no sampled row on ted_mc.correct", errors)

    def test_full_count_by_default(self):
        # the rows ask for 50 samples, so a file of 3 lacks 47 in each row
        code, output, _ = failures(CASES / "all_correct.csv")
        self.assertEqual(code, 1)
        self.assertIn("mc: 141 of 150 samples failing or void", output)


class DeckToList(unittest.TestCase):
    """The drawn stand-in's three runs, written as signoff writes them."""

    def test_list_names_seed_three(self):
        target = Path(tempfile.mkdtemp(prefix="mc_spec_"))
        self.addCleanup(shutil.rmtree, target, True)
        lines = [HEADER]
        for seed in (1, 2, 3):
            code, log, figures = results[f"drawn_{seed}"]
            self.assertEqual(code, 0)
            where = f"tt vdd=1.2 sample {seed}"
            lines.append(f"mc_tt,{where},{figures['correct']:g},,layout")
            run = target / "ted_mc" / where.replace(" ", "_").replace("=", "_")
            run.mkdir(parents=True)
            (run / "run.log").write_text(log)
        limits = target / "limits.toml"
        limits.write_text('[[spec]]\nname = "mc_tt"\nfigure = "ted_mc.correct"\nmin = 1\nsamples = 3\n'
                          'corners = ["tt"]\n')
        (target / "values.csv").write_text("\n".join(lines) + "\n")
        code, output, _ = failures(target / "values.csv", "--limits", limits)
        self.assertEqual(code, 1, output)
        seeds = [line.split()[1] for line in output.splitlines() if line.startswith("  seed ")]
        self.assertEqual(seeds, ["3"])
        self.assertIn("missed errors 6", output)


# ----------------------------------------------------------------------------
# Mismatch probe comparison
# ----------------------------------------------------------------------------

SIZES = (("n", 150, 130), ("n", 470, 200), ("n", 500, 500), ("p", 150, 130), ("p", 300, 300), ("p", 1120, 130))
KIT = {"n": 0.0039, "p": 0.0022}


def unit_draws(count, generator, against=None):
    """Draws of mean 0 and sample sigma exactly 1, orthogonal to against."""
    values = [generator.gauss(0, 1) for _ in range(count)]
    mean = sum(values) / count
    values = [value - mean for value in values]
    if against is not None:
        scale = sum(a * b for a, b in zip(values, against)) / sum(b * b for b in against)
        values = [a - scale * b for a, b in zip(values, against)]
    sigma = math.sqrt(sum(value * value for value in values) / (count - 1))
    return [value / sigma for value in values]


def probe_file(path, count=50, scale=None, same_pair=False, drop=()):
    """Probe rows whose sigma is the kit's, or scale times it for named rows."""
    scale = scale or {}
    generator = random.Random(5)
    lines = [HEADER]
    for kind, width, length in SIZES:
        sigma = KIT[kind] / math.sqrt(width * length * 1e-6)
        first = unit_draws(count, generator)
        second = first if same_pair else unit_draws(count, generator, first)
        for twin, draws in (("a", first), ("b", second)):
            row = f"probe_vth_{kind}{width}x{length}{twin}"
            if row in drop:
                continue
            factor = scale.get(row, 1)
            for seed, draw in enumerate(draws, start=1):
                lines.append(f"{row},tt vdd=0.35 sample {seed},{0.4 + factor * sigma * draw:.9f},V,layout")
    if "probe_inverter_vm" not in drop:
        estimate = 0.5 * math.hypot(KIT["n"] / math.sqrt(0.47 * 0.20), KIT["p"] / math.sqrt(1.12 * 0.13))
        for seed, draw in enumerate(unit_draws(count, generator), start=1):
            lines.append(f"probe_inverter_vm,tt vdd=0.35 sample {seed},{0.175 + estimate * draw:.9f},V,layout")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def probe(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = mismatch_probe.main([str(item) for item in arguments])
    return code, output.getvalue(), errors.getvalue()


class MismatchProbe(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="mc_probe_"))
        self.addCleanup(shutil.rmtree, self.folder, True)

    def failed(self, output):
        return [line.rsplit(None, 4)[0].strip() for line in output.splitlines() if line.endswith("FAIL")]

    def test_kit_coefficients(self):
        coefficients = mismatch_probe.threshold_coefficients(mismatch_probe.MODELS)
        self.assertEqual(coefficients, KIT)

    def test_kit_sigma_passes(self):
        code, output, _ = probe(probe_file(self.folder / "values.csv"))
        self.assertEqual(code, 0, output)
        self.assertIn("mismatch probe: 0 failed of 19", output)
        self.assertIn("n150x130 (a-b)/sqrt2       27.93    27.93   1.000", output)

    def test_just_inside_and_past_the_band(self):
        low, high = mismatch_probe.band(50)
        for factor, failing in ((high * 0.99, []), (high * 1.01, ["p300x300 a"]),
                                (low * 1.01, []), (low * 0.99, ["p300x300 a"])):
            with self.subTest(factor=factor):
                path = probe_file(self.folder / "values.csv", scale={"probe_vth_p300x300a": factor})
                code, output, _ = probe(path)
                self.assertEqual(self.failed(output), failing, output)
                self.assertEqual(code, 1 if failing else 0)

    def test_one_shift_for_both_devices_fails(self):
        # a pair that draws the same shift has no spread between its devices
        code, output, _ = probe(probe_file(self.folder / "values.csv", same_pair=True))
        self.assertEqual(code, 1)
        self.assertEqual([name for name in self.failed(output) if "(a-b)" in name],
                         [f"{kind}{width}x{length} (a-b)/sqrt2" for kind, width, length in SIZES])

    def test_inverter_band(self):
        for factor, code_wanted in ((1.9, 0), (2.1, 1), (0.55, 0), (0.45, 1)):
            with self.subTest(factor=factor):
                path = probe_file(self.folder / "values.csv", scale={})
                text = path.read_text().splitlines()
                rows = [line for line in text if line.startswith("probe_inverter_vm")]
                values = [float(line.split(",")[2]) for line in rows]
                mean = sum(values) / len(values)
                scaled = [f"probe_inverter_vm,{line.split(',')[1]},{mean + factor * (value - mean):.9f},V,layout"
                          for line, value in zip(rows, values)]
                path.write_text("\n".join([line for line in text if line not in rows] + scaled) + "\n")
                code, output, _ = probe(path)
                self.assertEqual(code, code_wanted, output)

    def garbled(self):
        path = probe_file(self.folder / "garbled.csv")
        lines = path.read_text().splitlines()
        fields = lines[7].split(",")
        lines[7] = ",".join(fields[:2] + ["0.4O"] + fields[3:])
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_bad_inputs_fail(self):
        cases = (
            (probe_file(self.folder / "no_b.csv", drop={"probe_vth_n470x200b"}), [], "lacks its b device"),
            (probe_file(self.folder / "no_inverter.csv", drop={"probe_inverter_vm"}), [], "no row probe_inverter_vm"),
            (probe_file(self.folder / "short.csv", count=49), [], "lacks sample 50"),
            (probe_file(self.folder / "kit.csv"), ["--models", CASES / "kit_formula"], "no longer draws delvto"),
            (probe_file(self.folder / "kit.csv"), ["--models", CASES / "kit_no_param"], "sets no sg13g2_lv_pmos"),
            (self.garbled(), [], "'0.4O' is not a number"),
            (CASES / "garbled_value.csv", [], "holds no probe_vth_ row"),
            (CASES / "absent.csv", [], "is missing"),
        )
        for path, extra, message in cases:
            with self.subTest(message=message):
                code, output, errors = probe(path, *extra)
                self.assertEqual(code, 2, output)
                self.assertIn(message, errors)


if __name__ == "__main__":
    unittest.main()
