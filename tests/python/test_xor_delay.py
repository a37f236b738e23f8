# ----------------------------------------------------------------------------
# test_xor_delay.py    xor2 FO4 delay against a hand estimate
# ----------------------------------------------------------------------------

import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import compare  # noqa: E402
import ngspice  # noqa: E402

CELL = "usted_xor2_1"
TT = ngspice.CORNERS["tt"]
PARAMETERS = ngspice.MODELS.parent / "sg13g2_moslv_parm.lib"

# The band is 3/4 to 4/3 of the estimate. Because (4/3) squared is below 2,
# a delay inside it leaves it when doubled or halved. A quarter below to a
# third above is what the switch model is good for, because its pieces (the
# 3/4 VDD / Idsat resistance, 2R for a stack of two, zero-bias junctions,
# full channel charge on every gate, the ramp term) each err by 10% to 20%.
BAND = (0.75, 4 / 3)

# Each edge of A, with B low, passes two stages, given as the node that moves
# and the devices between it and a rail as (type, gate, one side, other
# side). Net directions give the Miller factor of each coupling.
STAGES = {
    "rise": (("nx", (("n", "A", "nx", "VSS"),)),
             ("X", (("p", "nx", "X", "p1"), ("p", "B", "p1", "VDD")))),
    "fall": (("nx", (("p", "A", "q", "VDD"), ("p", "B", "nx", "q"))),
             ("X", (("n", "nx", "X", "VSS"),))),
}
DIRECTIONS = {
    "rise": {"A": 1, "nx": -1, "X": 1},
    "fall": {"A": -1, "nx": 1, "X": -1},
}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


# ----------------------------------------------------------------------------
# Netlist and model card
# ----------------------------------------------------------------------------

def number(word):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnu]?)", word, re.I)
    if not found:
        raise AssertionError(f"cannot read the number '{word}'")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


class Netlist:
    """Devices and coupling capacitors of one extracted cell."""

    def __init__(self, path):
        if not path.exists():
            raise AssertionError(f"{path} is missing; run 'make extract'")
        self.devices, self.capacitors = [], []
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith(("*", ".")):
                continue
            if re.fullmatch(r"sg13_lv_[np]mos", words[5] if len(words) > 5 else ""):
                values = dict(word.split("=", 1) for word in words[6:])
                self.devices.append({"name": words[0], "type": words[5][8], "drain": words[1], "gate": words[2],
                                     "source": words[3], "bulk": words[4], "values": values,
                                     "text": " ".join(words[6:])})
            elif words[0].upper().startswith("C") and len(words) == 4:
                self.capacitors.append((words[1], words[2], number(words[3])))
            else:
                raise AssertionError(f"{path}: cannot read '{line.strip()}'")

    def device(self, kind, gate, side, other):
        found = [device for device in self.devices if device["type"] == kind and device["gate"] == gate
                 and {device["drain"], device["source"]} == {side, other}]
        if len(found) != 1:
            raise AssertionError(f"{len(found)} {kind}mos devices with gate {gate} between {side} and {other}")
        return found[0]

    def gated(self, net):
        return [device for device in self.devices if device["gate"] == net]

    def diffusions(self, net):
        """(type, area, perimeter) of every drain or source on net."""
        found = []
        for device in self.devices:
            for end, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
                if device[end] == net:
                    found.append((device["type"], number(device["values"][area]), number(device["values"][perimeter])))
        return found

    def couplings(self, net):
        """(other net, capacitance) of every capacitor on net."""
        return [(second if first == net else first, value) for first, second, value in self.capacitors
                if net in (first, second) and first != second]


def junction(kind):
    """Zero-bias bottom (F/m2) and STI-edge (F/m) junction capacitance at tt."""
    card = re.search(rf"(?ms)^\.model\s+sg13g2_lv_{kind}mos_psp\s.*?(?=^\.model|\Z)", PARAMETERS.read_text())
    if not card:
        raise AssertionError(f"{PARAMETERS} has no model sg13g2_lv_{kind}mos_psp")
    section = re.search(rf"(?ms)^\.LIB\s+{TT.section}\s*$(.*?)^\.ENDL", ngspice.MODELS.read_text())
    if not section:
        raise AssertionError(f"{ngspice.MODELS} has no section {TT.section}")
    values = []
    for name in ("cjorbot", "cjorsti"):
        found = re.search(rf"\b{name}\s*=\s*'([-+\d.eE]+)\*(\w+)'", card.group(0))
        if not found:
            raise AssertionError(f"sg13g2_lv_{kind}mos_psp: cannot read {name}")
        factor = re.search(rf"(?m)^\s*\.param\s+{found.group(2)}\s*=\s*([-+\d.eE]+)\s*$", section.group(1))
        if not factor:
            raise AssertionError(f"section {TT.section} does not set {found.group(2)}")
        values.append(float(found.group(1)) * float(factor.group(1)))
    return values


# ----------------------------------------------------------------------------
# Device figures
# ----------------------------------------------------------------------------

def device_figures(devices, folder):
    """Saturation current and gate capacitance of each device alone, as drawn.

    Idsat is taken at |Vgs| = |Vds| = VDD. The gate capacitance is the charge
    drawn by the gate over a full swing with drain, source and bulk on the
    device's own rail, so it holds the channel charge but no Miller share.
    """
    vdd = TT.vdd
    lines = [f"vsupply vdd 0 {vdd}", f"vramp ramp 0 pwl(0 0 1n {vdd})"]
    for device in devices:
        name = device["name"].lower()
        rail, gate_on, drain_on = ("0", "vdd", "vdd") if device["type"] == "n" else ("vdd", "0", "0")
        lines += [
            f"vdrive_{name} drive_{name} 0 {vdd if drain_on == 'vdd' else 0}",
            f"xdrive_{name} drive_{name} {gate_on} {rail} {rail} sg13_lv_{device['type']}mos {device['text']}",
            f"vgate_{name} gate_{name} ramp 0",
            f"xgate_{name} {rail} gate_{name} {rail} {rail} sg13_lv_{device['type']}mos {device['text']}",
        ]
    lines += [".control", "op"]
    for device in devices:
        name = device["name"].lower()
        lines += [f"let idsat_{name} = abs(i(vdrive_{name}))", f'echo "idsat_{name} = $&idsat_{name}"']
    lines.append("tran 1p 1n")
    lines += [f"meas tran charge_{device['name'].lower()} integ i(vgate_{device['name'].lower()}) from=0 to=1n"
              for device in devices]
    lines.append(".endc")
    log = ngspice.run("xor2 device figures", ngspice.header(TT, []) + "\n".join(lines) + "\n", folder)
    found = ngspice.values(log)
    figures = {}
    for device in devices:
        name = device["name"].lower()
        raw = compare.single(found, [f"idsat_{name}", f"charge_{name}"], "device figures")
        if raw[f"idsat_{name}"] <= 0 or raw[f"charge_{name}"] >= 0:
            raise AssertionError(f"device figures of {device['name']}: {raw}")
        figures[device["name"]] = {"idsat": raw[f"idsat_{name}"], "gate": -raw[f"charge_{name}"] / vdd}
    return figures


# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

def miller(net, other, directions):
    """A coupling counts twice to a net that moves the other way, never to one that moves along."""
    return 1 - directions.get(other, 0) / directions[net]


def node_load(netlist, figures, junctions, net, directions):
    gates = sum(figures[device["name"]]["gate"] for device in netlist.gated(net))
    diffusion = sum(junctions[kind][0] * area + junctions[kind][1] * perimeter
                    for kind, area, perimeter in netlist.diffusions(net))
    wiring = sum(value * miller(net, other, directions) for other, value in netlist.couplings(net))
    return {"gates": gates, "diffusion": diffusion, "wiring": wiring}


def estimate(netlist, figures, junctions, edge):
    """Switch-level delay of A to X with B low: 0.69 R C per stage plus half the input ramp.

    The input ramp is the output edge of an identical driver, a 20% to 80%
    time of ln(4) R C, stretched to 0% to 100%. The NOR stage is far faster
    than that ramp, so nx follows A and moves only once the opposing devices
    have let go near the end of it, which is counted as half the ramp after
    A's midpoint.
    """
    directions = DIRECTIONS[edge]
    vdd = TT.vdd
    stages = []
    for net, chain in STAGES[edge]:
        resistance = sum(0.75 * vdd / figures[netlist.device(*device)["name"]]["idsat"] for device in chain)
        load = node_load(netlist, figures, junctions, net, directions)
        if net == "X":
            pin = node_load(netlist, figures, junctions, "A", directions)
            load["fanout"] = compare.FANOUT * (pin["gates"] + pin["wiring"])
        stages.append({"node": net, "resistance": resistance, "load": load,
                       "capacitance": sum(load.values())})
    for stage in stages:
        stage["delay"] = 0.69 * stage["resistance"] * stage["capacitance"]
    output = stages[-1]
    ramp = math.log(4) * output["resistance"] * output["capacitance"] / (compare.SLEW_HIGH - compare.SLEW_LOW)
    total = sum(stage["delay"] for stage in stages) + ramp / 2
    return {"stages": stages, "ramp": ramp, "delay": total, "pin": output["load"]["fanout"] / compare.FANOUT}


def hand_figures(folder):
    netlist = Netlist(compare.BUILD / "extracted" / f"{CELL}.spice")
    needed = {netlist.device(*device)["name"]: netlist.device(*device)
              for edge in STAGES for _, chain in STAGES[edge] for device in chain}
    for net in ("A", "nx"):
        needed |= {device["name"]: device for device in netlist.gated(net)}
    figures = device_figures(list(needed.values()), folder)
    junctions = {kind: junction(kind) for kind in ("n", "p")}
    return {edge: estimate(netlist, figures, junctions, edge) for edge in STAGES}, figures


def simulated(folder):
    """The comparison's FO4 bench for A with B low."""
    pairs = [pair for pair in compare.PAIRS if pair.usted == CELL]
    if len(pairs) != 1:
        raise AssertionError(f"the comparison lists {CELL} {len(pairs)} times")
    cell = compare.sides(pairs)[0]["usted"]
    arc = [arc for arc in compare.arcs(cell, "A") if arc.levels == {"B": 0}]
    if len(arc) != 1:
        raise AssertionError(f"{CELL} has no single arc of A with B low")
    return compare.fo4(cell, arc[0], TT, folder)


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class XorDelay(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="xor_delay_")
        folder = Path(cls.scratch.name)
        cls.hand, cls.figures = hand_figures(folder / "devices")
        cls.bench = simulated(folder / "fo4")

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def ratio(self, simulated_edge, estimated_edge, factor=1.0):
        return factor * self.bench[f"delay_{simulated_edge}"] / self.hand[estimated_edge]["delay"]

    def inside(self, ratio):
        return BAND[0] <= ratio <= BAND[1]

    def test_band_catches_a_factor_of_two(self):
        self.assertLess(BAND[1] / BAND[0], 2)
        self.assertLess(BAND[1] ** 2, 2)

    def test_delay_matches_estimate(self):
        for edge in ("rise", "fall"):
            ratio = self.ratio(edge, edge)
            self.assertTrue(self.inside(ratio), f"A {edge} with B low: simulated "
                            f"{self.bench[f'delay_{edge}'] * 1e12:.1f} ps, estimated "
                            f"{self.hand[edge]['delay'] * 1e12:.1f} ps, ratio {ratio:.3f} outside {BAND}")

    def test_doubled_or_halved_delay_falls_outside(self):
        for edge in ("rise", "fall"):
            for factor in (2.0, 0.5):
                self.assertFalse(self.inside(self.ratio(edge, edge, factor)), f"{edge} times {factor}")

    def test_swapped_edge_falls_outside(self):
        self.assertFalse(self.inside(self.ratio("fall", "rise")))
        self.assertFalse(self.inside(self.ratio("rise", "fall")))

    def test_input_capacitance_matches_hand_sum(self):
        # The hand sum counts every gate at its full channel charge, so it may
        # lie above the bench's charge-over-swing figure, never far below it.
        ratio = self.hand["rise"]["pin"] / self.bench["cin"]
        self.assertGreaterEqual(ratio, 0.9, f"hand {self.hand['rise']['pin']:.4g} F, bench {self.bench['cin']:.4g} F")
        self.assertLessEqual(ratio, 1.25, f"hand {self.hand['rise']['pin']:.4g} F, bench {self.bench['cin']:.4g} F")


if __name__ == "__main__":
    unittest.main()
