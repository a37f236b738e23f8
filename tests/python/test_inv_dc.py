# ----------------------------------------------------------------------------
# test_inv_dc.py    checks of the inverter threshold bench
# ----------------------------------------------------------------------------

import functools
import itertools
import math
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import ngspice  # noqa: E402

BENCH = ROOT / "benches" / "inv_dc.sp"
CASES = ROOT / "tests" / "cases" / "inv_dc"

SUPPLIES = (1.20, 0.35)
LIMIT_PCT = 5.0
AGREEMENT_V = 2e-3

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
FAILED = re.compile(r"^\s*(?:error\b|\.meas.*\bfailed!)", re.I | re.M)

# ----------------------------------------------------------------------------
# Second method
# ----------------------------------------------------------------------------

# Bisection on the input with an operating point at each step, and the
# inverter with its output tied to its input, which settles exactly at VM.
OTHER_METHODS = """
vsupply  vdd  0  {{vdd}}
vinput   a    0  0
xforced  a y  vdd 0  usted_inv_1
xself    m m  vdd 0  usted_inv_1

.control
set low = 0
set high = {vdd}
repeat 30
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vinput dc = $middle
  op
  if v(y) > $middle
    set low = $middle
  else
    set high = $middle
  end
end
echo "vm_bisection = $middle"
let vm_self = v(m)
print vm_self
.endc
"""


# ----------------------------------------------------------------------------
# Wrapper and runs
# ----------------------------------------------------------------------------

def bench_body(text):
    """The deck as the sign-off tool takes it: without its title line and .end."""
    return "\n".join(line for line in text.splitlines()[1:] if line.strip().lower() != ".end")


@functools.lru_cache(maxsize=None)
def simulate(body, cell, vdd):
    with tempfile.TemporaryDirectory(prefix="inv_dc_") as folder:
        header = ngspice.header(ngspice.CORNERS["tt"].with_vdd(vdd), [])
        return ngspice.launch("inv_dc test wrapper", f"{header}{cell}\n{body}", folder)


def figures(log):
    found = {}
    for name, word in VALUE.findall(log):
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        found.setdefault(name.lower(), []).append(value)
    return found


def is_void(code, log):
    """A run counts only if ngspice ran clean and every measure found its value."""
    return code != 0 or bool(FAILED.search(log))


def case(name):
    return (CASES / name).read_text()


def schematic():
    """The library's own inverter schematic, with its devices as kit subcircuits."""
    text = (ROOT / "cells" / "usted_inv_1" / "usted_inv_1.cdl").read_text()
    return re.sub(r"(?m)^M", "XM", text)


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class InverterThresholdBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if not shutil.which("ngspice") or not ngspice.MODELS.exists():
            raise RuntimeError(f"ngspice and the kit's models under {ngspice.KIT} are needed")
        cls.body = bench_body(BENCH.read_text())

    def measure(self, cell, vdd):
        code, log = simulate(self.body, cell, vdd)
        self.assertFalse(is_void(code, log), f"run at {vdd} V is void:\n{log[-2000:]}")
        values = figures(log)
        self.assertEqual(len(values.get("vm_error_pct", [])), 1, log[-2000:])
        return values["vm"][0], values["vm_error_pct"][0]

    def assert_void(self, body, vdd):
        code, log = simulate(body, schematic(), vdd)
        self.assertTrue(is_void(code, log), log[-2000:])
        printed = figures(log).get("vm_error_pct", [])
        self.assertFalse(any(math.isfinite(value) for value in printed), f"a figure was printed: {printed}")

    # Deck form

    def test_title_line_comes_first(self):
        first = BENCH.read_text().splitlines()[0]
        self.assertTrue(first.strip() and first[0] not in "*.", first)

    def test_no_models_or_cells_of_its_own(self):
        text = BENCH.read_text()
        self.assertIsNone(re.search(r"(?im)^\s*\.(inc\w*|lib|subckt|temp)\b", text))
        self.assertIsNone(re.search(r"(?im)^\s*\.param\s+vdd\b", text))
        self.assertRegex(text, r"(?im)^xdut\s+a\s+y\s+vdd\s+vss\s+usted_inv_1\s*$")

    # Chosen and skewed sizings

    def test_chosen_sizing_within_limit(self):
        for vdd in SUPPLIES:
            with self.subTest(vdd=vdd):
                threshold, error = self.measure(schematic(), vdd)
                self.assertLess(error, LIMIT_PCT)
                self.assertAlmostEqual(error, abs(threshold - vdd / 2) / vdd * 100, places=4)

    def test_skewed_sizing_just_past_limit(self):
        for vdd in SUPPLIES:
            with self.subTest(vdd=vdd):
                threshold, error = self.measure(case("skewed.spice"), vdd)
                self.assertGreater(error, LIMIT_PCT)
                self.assertLess(error, LIMIT_PCT + 1)
                self.assertLess(threshold, vdd / 2)

    # Broken decks

    def test_misnamed_output_voids_run(self):
        body, count = re.subn(r"(?im)^(xdut\s+a\s+)y(\s)", r"\1out\2", self.body)
        self.assertEqual(count, 1)
        self.assert_void(body, 0.35)

    def test_missing_crossing_voids_run(self):
        # A sweep that stops at VDD/4 never reaches the crossing.
        body, count = re.subn(r"(?im)^(\.dc\s+\w+\s+0\s+)\{vdd\}", r"\1{vdd/4}", self.body)
        self.assertEqual(count, 1)
        self.assert_void(body, 1.20)

    # Second method

    def test_threshold_agrees_with_operating_points(self):
        # The skewed case sits far enough from mid-supply that taking the
        # input at which Y = VDD/2 instead of Y = A would show here.
        for name, vdd in itertools.product(("schematic", "skewed.spice"), SUPPLIES):
            with self.subTest(case=name, vdd=vdd):
                cell = schematic() if name == "schematic" else case(name)
                threshold, _ = self.measure(cell, vdd)
                code, log = simulate(OTHER_METHODS.format(vdd=vdd), cell, vdd)
                self.assertFalse(is_void(code, log), log[-2000:])
                values = figures(log)
                self.assertAlmostEqual(values["vm_bisection"][0], threshold, delta=AGREEMENT_V)
                self.assertAlmostEqual(values["vm_self"][0], threshold, delta=AGREEMENT_V)


if __name__ == "__main__":
    unittest.main()
