# ----------------------------------------------------------------------------
# test_clkdly.py    delay chain schematic and stick net order
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = "usted_clkdly_1"
CELLS = ROOT / "cells"
TOOL = ROOT / "build" / "tools" / "usted-cell"

# outputs of the twelve stages; the TED latch uses clkb and clkdb
OUTPUTS = ("clkb", "ck2", "ck3", "ck4", "ck5", "ck6", "ck7", "ck8", "ck9", "ck10", "clkdb", "CLKd")


def devices(name):
    """(drain, gate, source, bulk, model, w, l) of every card in the cell's CDL."""
    text = (CELLS / name / f"{name}.cdl").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not body:
        raise AssertionError(f"{name}.cdl holds no .subckt {name}")
    found = {}
    for line in body.group(1).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        card = re.fullmatch(r"(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)", line.strip())
        if not card:
            raise AssertionError(f"{name}.cdl: cannot read '{line.strip()}'")
        found[card.group(1)] = card.groups()[1:]
    return found


def run_tool(root):
    return subprocess.run([str(TOOL), CELL, "--root", str(root), "--out", str(root / "build")],
                          capture_output=True, text=True, timeout=600)


class Schematic(unittest.TestCase):

    def test_twelve_inverters_in_series(self):
        cards = devices(CELL)
        self.assertEqual(len(cards), 24)
        net = "CLK"
        for stage, output in enumerate(OUTPUTS):
            with self.subTest(stage=stage):
                for kind, rail in (("N", "VSS"), ("P", "VDD")):
                    drain, gate, source, bulk, *_ = cards[f"M{kind}{stage}"]
                    self.assertEqual((drain, gate, source, bulk), (output, net, rail, rail))
            net = output

    def test_stages_sized_as_the_inverter(self):
        inverter = devices("usted_inv_1")
        for name, (*_, model, w, l) in devices(CELL).items():
            with self.subTest(device=name):
                self.assertEqual((model, w, l), inverter[f"M{name[1]}0"][4:])


class StickOrder(unittest.TestCase):
    """The cell routes with its nets listed from either end."""

    @classmethod
    def setUpClass(cls):
        if not TOOL.exists():
            raise AssertionError(f"{TOOL} is not built (make tools)")
        cls.folder = tempfile.TemporaryDirectory()
        root = Path(cls.folder.name)
        (root / "rules").mkdir()
        shutil.copy(ROOT / "rules" / "sg13g2.rules", root / "rules")
        cell = root / "cells" / CELL
        cell.mkdir(parents=True)
        shutil.copy(CELLS / CELL / f"{CELL}.cdl", cell)

        # the cell's own stick with its internal nets listed from the input end
        text = (CELLS / CELL / f"{CELL}.stk").read_text()
        listed = re.search(r"(?m)^nets\s+(.*)$", text)
        if not listed:
            raise AssertionError(f"{CELL}.stk has no nets line")
        names = listed.group(1).split()
        internal = [net for net in OUTPUTS if net in names and net != "CLKd"]
        if sorted(internal) != sorted(names[2:]):
            raise AssertionError(f"{CELL}.stk lists nets {names}")
        forward = "nets    " + " ".join(names[:2] + internal)
        (cell / f"{CELL}.stk").write_text(text[:listed.start()] + forward + text[listed.end():])
        cls.forward = run_tool(root)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_committed_order_routes(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            shutil.copytree(ROOT / "rules", root / "rules")
            shutil.copytree(CELLS / CELL, root / "cells" / CELL)
            result = run_tool(root)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertTrue((root / "build" / "gds" / f"{CELL}.gds").exists())

    def test_input_end_order_fails_only_in_the_router(self):
        if self.forward.returncode != 0:
            self.assertRegex(self.forward.stderr, r"net \w+: not routed within \d+ rip-ups")

    def test_input_end_order_routes(self):
        self.assertEqual(self.forward.returncode, 0, self.forward.stderr)


if __name__ == "__main__":
    unittest.main()
