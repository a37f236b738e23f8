#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare.py    USTED cells against the kit's nearest cells
# ----------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import shutil
import struct
import subprocess
import sys
import time
import zlib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from rst import heading, significant, table  # noqa: E402
from lef import LefError, macro_size  # noqa: E402
from ngspice import Corner, SimulationError  # noqa: E402

ROOT = ngspice.ROOT
STDCELL = ngspice.KIT / "libs.ref" / "sg13g2_stdcell"
KIT_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
KIT_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"


# ----------------------------------------------------------------------------
# Cell pairs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    usted: str
    kit: str
    output: str
    function: str
    kit_output: str = ""
    kit_function: str = ""

    @property
    def kit_side(self):
        """Output and function under the kit cell's own pin names."""
        return self.kit_output or self.output, self.kit_function or self.function


# function is a Python expression over the input pins; a kit cell whose pins
# are named otherwise gives its own output and function
PAIRS = (
    Pair("usted_inv_1",    "sg13g2_inv_1",         "Y",    "not A"),
    Pair("usted_nand2_1",  "sg13g2_nand2_1",       "Y",    "not (A and B)"),
    Pair("usted_xor2_1",   "sg13g2_xor2_1",        "X",    "A != B"),
    Pair("usted_clkdly_1", "sg13g2_dlygate4sd3_1", "CLKd", "CLK", "X", "A"),
)


@dataclass(frozen=True)
class LatchPair:
    usted: str
    kit: str
    clock: str
    kit_clock: str
    flags: tuple = ()


# flags are USTED outputs that the kit's latch lacks; they are left open and
# must stay low in every cycle without a late D edge
LATCH_PAIRS = (
    LatchPair("usted_tedl_1", "sg13g2_dlhq_1", "CLK", "GATE", ("ERROR",)),
)


# ----------------------------------------------------------------------------
# Corners and bench settings
# ----------------------------------------------------------------------------

REPORTED = (
    ("tt", 1.20),
    ("ss", 1.08),
    ("tt", 0.35),
)
SWEEP = (1.20, 1.00, 0.80, 0.60, 0.50, 0.40, 0.35)

FANOUT = 4
STAGES_AHEAD = 3
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED = 0.05

# Expected FO4 inverter delay at tt against supply. Every bench time is a
# multiple of it, so that the 0.35 V runs are as many steps long as the
# 1.2 V runs. A settle check catches an estimate that is far too short.
EXPECTED_DELAY = (
    (0.35, 25e-9),
    (0.40, 8e-9),
    (0.50, 2e-9),
    (0.60, 0.8e-9),
    (0.80, 0.25e-9),
    (1.00, 0.12e-9),
    (1.20, 0.08e-9),
)
SECTION_FACTOR = {"mos_ss": 2.0}
WINDOW_UNITS = 40
STEPS_PER_UNIT = 20

# Every ideal clock source of the latch benches starts low, so that the TED
# latch's K is precharged at the operating point, and the copies around the
# cell under test are clocked from 1 unit on. In the D-to-Q bench the cell's
# own clock rises later, once the chain has settled, because a copy that
# stored Q = 1 at the operating point would give its D an edge, which the
# TED latch flags.
LEAD_UNITS = 30
DATA_CLOCK_UNITS = 10

# Clock bench, in units from the D edge that opens each window; a first
# window with D low stores Q = 0. The clock reaches the cell through three
# latches, which take up to 25 units at 0.35 V, so the windows are twice
# as long as the FO4 bench's.
CLOCK_WINDOW_UNITS = 80
CLOCK_RISE_UNITS = 10
CLOCK_FALL_UNITS = 50
CLOCK_WINDOWS = (
    ("rise", 0, 1),
    ("fall", 1, 0),
    ("static", 0, 0),
)

# leakage states of a latch: clock, D and the stored Q
LATCH_STATES = (
    (1, 0, 0),
    (1, 1, 1),
    (0, 0, 0),
    (0, 1, 0),
    (0, 0, 1),
    (0, 1, 1),
)

# leakage bench: clock high, clock low for the opaque states and D to its
# held level, in units, then a hold sampled twice, in seconds
LEAK_RISE_UNITS = 2
LEAK_FALL_UNITS = 12
LEAK_DATA_UNITS = 27
LEAK_SAMPLES = (("early", 0.1), ("late", 1.0))
LEAK_SETTLED = 0.02


class CompareError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Cells, netlists and LEF
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    lef: Path
    output: str
    function: str

    @property
    def ports(self):
        return subckt_ports(self.netlist, self.name)

    @property
    def inputs(self):
        return sorted(port for port in self.ports if port.upper() not in ("VDD", "VSS") and port != self.output)

    def evaluate(self, levels):
        try:
            return int(bool(eval(self.function, {"__builtins__": {}}, dict(levels))))
        except NameError as error:
            raise CompareError(f"{self.name}: function '{self.function}' names a pin that the netlist lacks ({error})")


def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.exists():
        raise CompareError(f"extracted netlist {netlist} is missing; run 'make extract' (or 'make compare')")
    found = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist.read_text())
    if not found:
        raise CompareError(f"{netlist} holds no .subckt {cell}")
    return found.group(1).split()


def lef_area(lef, cell):
    """Width times height from the macro's SIZE, in square micrometres."""
    try:
        width, height = macro_size(lef, cell)
    except LefError as error:
        raise CompareError(str(error))
    return width * height


def sides(pairs):
    """Library cells of each pair: {"usted": Cell, "kit": Cell}, per pair."""
    return [{
        "usted": Cell(pair.usted, BUILD / "extracted" / f"{pair.usted}.spice", BUILD / "lef" / f"{pair.usted}.lef",
                      pair.output, pair.function),
        "kit": Cell(pair.kit, KIT_NETLISTS / f"{pair.kit}.spice", KIT_LEF, *pair.kit_side),
    } for pair in pairs]


def check_netlists(cells):
    missing = [str(cell.netlist) for cell in cells if not cell.netlist.exists()]
    if missing:
        raise CompareError("extracted netlists missing: " + ", ".join(missing) + "; run 'make extract' first")


@dataclass(frozen=True)
class Latch:
    name: str
    netlist: Path
    lef: Path
    clock: str
    flags: tuple = ()
    data: str = "D"
    output: str = "Q"

    @property
    def ports(self):
        ports = subckt_ports(self.netlist, self.name)
        expected = sorted([self.data, self.clock, self.output, *self.flags, "VDD", "VSS"])
        found = sorted(port.upper() if port.upper() in ("VDD", "VSS") else port for port in ports)
        if found != expected:
            raise CompareError(f"{self.name}: ports {' '.join(ports)} in {self.netlist}, expected "
                               f"{' '.join(expected)}")
        return ports


def latch_sides(pairs):
    """Latches of each pair: {"usted": Latch, "kit": Latch}, per pair."""
    return [{
        "usted": Latch(pair.usted, BUILD / "extracted" / f"{pair.usted}.spice", BUILD / "lef" / f"{pair.usted}.lef",
                       pair.clock, pair.flags),
        "kit": Latch(pair.kit, KIT_NETLISTS / f"{pair.kit}.spice", KIT_LEF, pair.kit_clock),
    } for pair in pairs]


# ----------------------------------------------------------------------------
# Kit extraction
# ----------------------------------------------------------------------------

def extract_kit(names, folder):
    """The kit's cells through the same signoff extract, read where they lie."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "compare_kit.toml"
    listed = ", ".join(f'"{name}"' for name in names)
    config.write_text(
        "# compare_kit.toml    kit cells for the comparison, generated by char/compare.py\n"
        'kind = "cells"\n'
        'kit  = "ihp-sg13g2"\n\n'
        "[library]\n"
        f"cells     = [{listed}]\n"
        f'layout    = "{KIT_GDS}"\n'
        f'schematic = "{KIT_CDL}"\n'
        f'lef       = ["{KIT_LEF}"]\n')
    for path in (KIT_GDS, KIT_CDL, KIT_LEF):
        if not path.exists():
            raise CompareError(f"kit file {path} is missing")
    if not shutil.which("signoff"):
        raise CompareError("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", str(config), *names, "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CompareError(f"signoff extract of the kit cells failed:\n{done.stdout}{done.stderr}")
    for name in names:
        if not (folder / f"{name}.spice").exists():
            raise CompareError(f"signoff extract wrote no {folder / name}.spice")


# ----------------------------------------------------------------------------
# Arcs and instances
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin: str
    held: tuple
    inverting: bool

    @property
    def levels(self):
        return dict(self.held)

    @property
    def label(self):
        if not self.held:
            return self.pin
        return f"{self.pin} ({', '.join(f'{pin}={level}' for pin, level in self.held)})"

    @property
    def slug(self):
        return self.pin + "".join(f"_{pin}{level}" for pin, level in self.held)


def arcs(cell, pin):
    """Every level of the other inputs that lets pin steer the output, as one arc each."""
    others = [name for name in cell.inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low, high = cell.evaluate({**levels, pin: 0}), cell.evaluate({**levels, pin: 1})
        if low != high:
            found.append(Arc(pin, tuple(levels.items()), high == 0))
    if not found:
        raise CompareError(f"{cell.name}: pin {pin} never changes {cell.output}")
    return found


def cell_arcs(cell):
    return [found for pin in cell.inputs for found in arcs(cell, pin)]


def instance(name, cell, pin, net_in, net_out, supply, levels):
    nodes = []
    for port in cell.ports:
        if port.upper() == "VDD":
            nodes.append(supply)
        elif port.upper() == "VSS":
            nodes.append("0")
        elif port == pin:
            nodes.append(net_in)
        elif port == cell.output:
            nodes.append(net_out)
        elif port in levels:
            nodes.append("vdd" if levels[port] else "0")
        else:
            raise CompareError(f"{cell.name}: port {port} is neither input, output nor supply")
    return f"x{name} {' '.join(nodes)} {cell.name}"


def tree(name, cell, pin, net, count, rank, levels):
    """count copies on net, each loaded by four more, rank levels deep."""
    lines = []
    for index in range(1, count + 1):
        output = f"{net}_{index}"
        lines.append(instance(f"{name}{index}", cell, pin, net, output, "vdd", levels))
        if rank:
            lines += tree(f"{name}{index}_", cell, pin, output, FANOUT, rank - 1, levels)
    return lines


def time_unit(corner):
    supplies = [vdd for vdd, _ in EXPECTED_DELAY]
    if not supplies[0] <= corner.vdd <= supplies[-1]:
        raise CompareError(f"no expected delay for {corner.vdd} V")
    for (low, low_delay), (high, high_delay) in zip(EXPECTED_DELAY, EXPECTED_DELAY[1:]):
        if low <= corner.vdd <= high:
            share = (corner.vdd - low) / (high - low)
            delay = math.exp(math.log(low_delay) + share * (math.log(high_delay) - math.log(low_delay)))
            return delay * SECTION_FACTOR.get(corner.section, 1.0)


def seconds(value):
    return f"{value:.6e}"


# ----------------------------------------------------------------------------
# FO4 bench
# ----------------------------------------------------------------------------

FO4_MEASURES = (
    "delay_rise", "delay_fall", "slew_rise", "slew_fall", "in_slew_rise", "in_slew_fall",
    "cross_1", "cross_2", "charge_1", "charge_2", "static_0", "static_1", "static_2",
    "cin_1", "cin_2", "out_end_1", "out_end_2", "in_end_1", "in_end_2",
)


@dataclass(frozen=True)
class Timing:
    unit: float
    start: float
    window: float

    @property
    def edges(self):
        return self.start, self.start + self.window, self.start + 2 * self.window


def fo4_timing(corner):
    unit = time_unit(corner)
    return Timing(unit, 2 * unit, WINDOW_UNITS * unit)


def first_levels(inverting):
    """Levels of the cell's input and output after the source's rising edge."""
    source = 1
    for _ in range(STAGES_AHEAD):
        source ^= inverting
    return source, source ^ inverting


def edge_ramp(timing, vdd):
    first, second, _ = timing.edges
    unit = timing.unit
    return f"pwl(0 0 {seconds(first)} 0 {seconds(first + unit)} {vdd} {seconds(second)} {vdd} {seconds(second + unit)} 0)"


def edge_measures(timing, vdd, inverting, after=None):
    """Delay, slew, crossings, charge and settling of n2 to y over the two windows.

    With after, every crossing is looked for from that time on only.
    """
    first, second, end = timing.edges
    half = f"{vdd / 2:.6g}"
    low, high = f"{SLEW_LOW * vdd:.6g}", f"{SLEW_HIGH * vdd:.6g}"
    rise, fall = ("fall", "rise") if inverting else ("rise", "fall")
    td = "" if after is None else f" td={seconds(after)}"
    return [
        f".meas tran delay_rise trig v(n2) val={half}{td} {rise}=1 targ v(y) val={half}{td} rise=1",
        f".meas tran delay_fall trig v(n2) val={half}{td} {fall}=1 targ v(y) val={half}{td} fall=1",
        f".meas tran slew_rise trig v(y) val={low}{td} rise=1 targ v(y) val={high}{td} rise=1",
        f".meas tran slew_fall trig v(y) val={high}{td} fall=1 targ v(y) val={low}{td} fall=1",
        f".meas tran in_slew_rise trig v(n2) val={low}{td} rise=1 targ v(n2) val={high}{td} rise=1",
        f".meas tran in_slew_fall trig v(n2) val={high}{td} fall=1 targ v(n2) val={low}{td} fall=1",
        f".meas tran cross_1 when v(y)={half}{td} cross=1",
        f".meas tran cross_2 when v(y)={half}{td} cross=2",
        f".meas tran charge_1 integ i(vdut) from={seconds(first)} to={seconds(second)}",
        f".meas tran charge_2 integ i(vdut) from={seconds(second)} to={seconds(end)}",
        f".meas tran static_0 find i(vdut) at={seconds(first)}",
        f".meas tran static_1 find i(vdut) at={seconds(second)}",
        f".meas tran static_2 find i(vdut) at={seconds(end)}",
        f".meas tran cin_1 integ i(vcin) from={seconds(first)} to={seconds(second)}",
        f".meas tran cin_2 integ i(vcin) from={seconds(second)} to={seconds(end)}",
        f".meas tran out_end_1 find v(y) at={seconds(second)}",
        f".meas tran out_end_2 find v(y) at={seconds(end)}",
        f".meas tran in_end_1 find v(n2) at={seconds(second)}",
        f".meas tran in_end_2 find v(n2) at={seconds(end)}",
    ]


def fo4_body(cell, arc, corner):
    """The input ramp rises at the start of the first window and falls at the start of the second."""
    pin, levels, inverting = arc.pin, arc.levels, arc.inverting
    timing = fo4_timing(corner)
    end = timing.edges[2]
    unit, vdd = timing.unit, corner.vdd
    ramp = edge_ramp(timing, vdd)

    lines = [
        "* supplies and source",
        f"vsupply vdd 0 {vdd}",
        f"vdut vdut 0 {vdd}",
        f"vsource in 0 {ramp}",
        f"vcin cin 0 {ramp}",
        "",
        "* chain, each stage at fanout four",
        instance("shape", cell, pin, "in", "n0", "vdd", levels),
        instance("pre", cell, pin, "n0", "n1", "vdd", levels),
        *tree("preside", cell, pin, "n1", FANOUT - 1, 1, levels),
        instance("driver", cell, pin, "n1", "n2", "vdd", levels),
        *tree("side", cell, pin, "n2", FANOUT - 1, 1, levels),
        instance("dut", cell, pin, "n2", "y", "vdut", levels),
        *tree("load", cell, pin, "y", FANOUT, 1, levels),
        "",
        "* input charge",
        instance("cin", cell, pin, "cin", "cout", "vdd", levels),
        "",
        f".tran {seconds(unit / STEPS_PER_UNIT)} {seconds(end)}",
        *edge_measures(timing, vdd, inverting),
    ]
    return "\n".join(lines) + "\n", timing, inverting


def single(found, names, where):
    """One value per name; a missing or repeated measure stops the run."""
    result = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise CompareError(f"{where}: measure {name} printed {len(printed)} times, expected once")
        result[name] = printed[0]
    return result


def fo4_figures(raw, timing, inverting, vdd, where):
    """Delay, slew, input capacitance and supply energy of one arc from its measures."""
    first, second, end = timing.edges
    in_first, out_first = first_levels(inverting)
    for name, target in (("out_end_1", out_first * vdd), ("out_end_2", (1 - out_first) * vdd),
                         ("in_end_1", in_first * vdd), ("in_end_2", (1 - in_first) * vdd)):
        if abs(raw[name] - target) > SETTLED * vdd:
            raise CompareError(f"{where}: {name} = {raw[name]:.4g} V has not settled to {target:.4g} V "
                               f"within the {timing.window:.3g} s window")
    for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        if not 0 < raw[name] < timing.window:
            raise CompareError(f"{where}: {name} = {raw[name]:.4g} s lies outside its window")
    if not first < raw["cross_1"] < second < raw["cross_2"] < end:
        raise CompareError(f"{where}: the output crossings lie outside their windows")

    # Static current before and after each output crossing is taken out, so
    # that leakage over a long 0.35 V window does not count as switching.
    energies = []
    for index, (start, stop) in enumerate(((first, second), (second, end)), start=1):
        cross = raw[f"cross_{index}"]
        static = raw[f"static_{index - 1}"] * (cross - start) + raw[f"static_{index}"] * (stop - cross)
        energies.append(-vdd * (raw[f"charge_{index}"] - static))
    energy_rise, energy_fall = energies if out_first else energies[::-1]

    charge_rise, charge_fall = -raw["cin_1"], -raw["cin_2"]
    if charge_rise <= 0 or charge_fall >= 0:
        raise CompareError(f"{where}: input charge {charge_rise:.4g} C on the rise and {charge_fall:.4g} C "
                           f"on the fall has the wrong sign")
    return {
        "delay_rise": raw["delay_rise"], "delay_fall": raw["delay_fall"],
        "slew_rise": raw["slew_rise"], "slew_fall": raw["slew_fall"],
        "in_slew_rise": raw["in_slew_rise"], "in_slew_fall": raw["in_slew_fall"],
        "cin": (charge_rise - charge_fall) / (2 * vdd),
        "energy_rise": energy_rise, "energy_fall": energy_fall,
    }


def fo4(cell, arc, corner, folder):
    body, timing, inverting = fo4_body(cell, arc, corner)
    title = f"fo4 {cell.name} {arc.label} {corner.name} {corner.vdd:.2f} V"
    log = ngspice.run(title, ngspice.header(corner, [cell.netlist]) + body, folder)
    raw = single(ngspice.values(log), FO4_MEASURES, title)
    figures = fo4_figures(raw, timing, inverting, corner.vdd, title)
    figures["load"] = FANOUT * figures["cin"]
    return figures


# ----------------------------------------------------------------------------
# Leakage bench
# ----------------------------------------------------------------------------

def state_name(levels):
    return " ".join(f"{pin}={value}" for pin, value in levels.items())


def leakage_body(cell, corner):
    inputs = cell.inputs
    lines = [f"vsupply vdd 0 {corner.vdd}"]
    lines += [f"vin_{pin.lower()} in_{pin.lower()} 0 0" for pin in inputs]
    nodes = []
    for port in cell.ports:
        upper = port.upper()
        nodes.append("vdd" if upper == "VDD" else "0" if upper == "VSS" else
                     f"in_{port.lower()}" if port in inputs else "out")
    lines += [f"xcell {' '.join(nodes)} {cell.name}", "", ".control"]
    states = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, values))
        label = "leak_" + "".join(map(str, values))
        states.append((label, levels))
        lines += [f"alter vin_{pin.lower()} dc={corner.vdd if value else 0}" for pin, value in levels.items()]
        lines += ["op", "let drawn = -i(vsupply)", f'echo "{label} = $&drawn"']
        for pin in inputs:
            lines += [f"let drawn = -i(vin_{pin.lower()})", f'echo "{label}_{pin.lower()} = $&drawn"']
    lines.append(".endc")
    return "\n".join(lines) + "\n", states


def leakage(cell, corner, folder):
    """Static power per input state, delivered by VDD and by every input held high.

    Gate leakage of the LV devices flows from a high input as well, so its
    source counts. A low input delivers no power.
    """
    body, states = leakage_body(cell, corner)
    title = f"leakage {cell.name} {corner.name} {corner.vdd:.2f} V"
    log = ngspice.run(title, ngspice.header(corner, [cell.netlist]) + body, folder)
    labels = [label for label, _ in states]
    labels += [f"{label}_{pin.lower()}" for label, _ in states for pin in cell.inputs]
    raw = single(ngspice.values(log), labels, title)
    powers = {}
    for label, levels in states:
        drawn = raw[label] + sum(raw[f"{label}_{pin.lower()}"] for pin, value in levels.items() if value)
        powers[state_name(levels)] = corner.vdd * drawn
    negative = [state for state, power in powers.items() if power <= 0]
    if negative:
        raise CompareError(f"{title}: no power delivered to the cell in {', '.join(negative)}")
    return powers


# ----------------------------------------------------------------------------
# Latch benches
# ----------------------------------------------------------------------------

def latch_instance(name, cell, supply, data, clock, output):
    """One copy of a latch; each flag goes on an open net of its own, name_flag."""
    roles = {cell.data: data, cell.clock: clock, cell.output: output}
    nodes = []
    for port in cell.ports:
        if port.upper() == "VDD":
            nodes.append(supply)
        elif port.upper() == "VSS":
            nodes.append("0")
        elif port in roles:
            nodes.append(roles[port])
        else:
            nodes.append(f"{name}_{port.lower()}")
    return f"x{name} {' '.join(nodes)} {cell.name}"


def latch_tree(name, cell, net, count, rank, clock):
    """count copies with D on net, each loaded by four more D inputs, rank levels deep."""
    lines = []
    for index in range(1, count + 1):
        output = f"{net}_{index}"
        lines.append(latch_instance(f"{name}{index}", cell, "vdd", net, clock, output))
        if rank:
            lines += latch_tree(f"{name}{index}_", cell, output, FANOUT, rank - 1, clock)
    return lines


def latch_chain(cell):
    """Source-shaping copy, the stage before the driver at fanout four, and the driver onto n2."""
    return [latch_instance("shape", cell, "vdd", "in", "stage", "n0"),
            latch_instance("pre", cell, "vdd", "n0", "stage", "n1"),
            *latch_tree("preside", cell, "n1", FANOUT - 1, 1, "stage"),
            latch_instance("driver", cell, "vdd", "n1", "stage", "n2")]


def latch_run(cell, corner, folder, title, body, names):
    """Every named measure of one latch bench, run on the cell's netlist."""
    log = ngspice.run(title, ngspice.header(corner, [cell.netlist]) + body, folder)
    return single(ngspice.values(log), names, title)


def flag_levels(raw, cell, names, vdd, where):
    """Each flag sample as 0 or 1; a level off both rails by more than SETTLED stops the run."""
    levels = {}
    for flag in cell.flags:
        for name in names:
            value = raw[f"{flag.lower()}_{name}"]
            if abs(value) <= SETTLED * vdd:
                levels[f"{flag}_{name}"] = 0
            elif abs(value - vdd) <= SETTLED * vdd:
                levels[f"{flag}_{name}"] = 1
            else:
                raise CompareError(f"{where}: {flag} = {value:.4g} V at {name} is at neither rail")
    return levels


def clock_start(unit, vdd, units=1):
    return f"pwl(0 0 {seconds(units * unit)} 0 {seconds((units + 1) * unit)} {vdd})"


# ----------------------------------------------------------------------------
# D to Q bench, latch transparent
# ----------------------------------------------------------------------------

FLAG_SAMPLES = ("first", "second", "end")


def latch_data_timing(corner):
    unit = time_unit(corner)
    return Timing(unit, LEAD_UNITS * unit, WINDOW_UNITS * unit)


def latch_data_body(cell, corner):
    """The FO4 chain of transparent latches; every clock rises long before the first D edge."""
    timing = latch_data_timing(corner)
    first, _, end = timing.edges
    unit, vdd = timing.unit, corner.vdd
    ramp = edge_ramp(timing, vdd)

    lines = [
        "* supplies, clocks and source",
        f"vsupply vdd 0 {vdd}",
        f"vdut vdut 0 {vdd}",
        f"vstage stage 0 {clock_start(unit, vdd)}",
        f"vclock clk 0 {clock_start(unit, vdd, DATA_CLOCK_UNITS)}",
        f"vsource in 0 {ramp}",
        f"vcin cin 0 {ramp}",
        "",
        "* chain of transparent latches, each stage at fanout four",
        *latch_chain(cell),
        *latch_tree("side", cell, "n2", FANOUT - 1, 1, "stage"),
        latch_instance("dut", cell, "vdut", "n2", "clk", "y"),
        *latch_tree("load", cell, "y", FANOUT, 1, "stage"),
        "",
        "* input charge",
        latch_instance("cin", cell, "vdd", "cin", "stage", "cout"),
        "",
        f".tran {seconds(unit / STEPS_PER_UNIT)} {seconds(end)}",
        *edge_measures(timing, vdd, False, after=first),
        *[f".meas tran {flag.lower()}_{name} find v(dut_{flag.lower()}) at={seconds(at)}"
          for flag in cell.flags for name, at in zip(FLAG_SAMPLES, timing.edges)],
    ]
    return "\n".join(lines) + "\n", timing


def latch_data_run(cell, corner, folder):
    """Measures of the D-to-Q bench, its timing and its title."""
    body, timing = latch_data_body(cell, corner)
    title = f"latch d to q {cell.name} {corner.name} {corner.vdd:.2f} V"
    names = [*FO4_MEASURES, *[f"{flag.lower()}_{name}" for flag in cell.flags for name in FLAG_SAMPLES]]
    return latch_run(cell, corner, folder, title, body, names), timing, title


def latch_data(cell, corner, folder):
    raw, timing, title = latch_data_run(cell, corner, folder)
    figures = fo4_figures(raw, timing, False, corner.vdd, title)
    figures["load"] = FANOUT * figures["cin"]
    figures["flags"] = flag_levels(raw, cell, FLAG_SAMPLES, corner.vdd, title)
    return figures


# ----------------------------------------------------------------------------
# CLK to Q bench, D changed while opaque
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ClockTiming:
    unit: float
    start: float
    window: float

    def window_times(self, index):
        """D edge, clock source rise, clock source fall and end of a window; window 0 stores Q = 0."""
        opens = self.start + index * self.window
        return (opens, opens + CLOCK_RISE_UNITS * self.unit, opens + CLOCK_FALL_UNITS * self.unit,
                opens + self.window)

    @property
    def end(self):
        return self.window_times(len(CLOCK_WINDOWS))[3]


def clock_timing(corner):
    unit = time_unit(corner)
    return ClockTiming(unit, 2 * unit, CLOCK_WINDOW_UNITS * unit)


def clock_waveforms(timing, vdd):
    """Clock source and D source; the clock pulses once a window, D changes where a window opens."""
    unit = timing.unit
    clock, data, level = ["0 0"], ["0 0"], 0
    for index in range(len(CLOCK_WINDOWS) + 1):
        opens, rise, fall, _ = timing.window_times(index)
        clock += [f"{seconds(rise)} 0", f"{seconds(rise + unit)} {vdd}", f"{seconds(fall)} {vdd}",
                  f"{seconds(fall + unit)} 0"]
        after = CLOCK_WINDOWS[index - 1][2] if index else 0
        if after != level:
            data += [f"{seconds(opens)} {level * vdd}", f"{seconds(opens + unit)} {after * vdd}"]
            level = after
    return f"pwl({' '.join(clock)})", f"pwl({' '.join(data)})"


def clock_measures(cell, timing, vdd):
    half = f"{vdd / 2:.6g}"
    low, high = f"{SLEW_LOW * vdd:.6g}", f"{SLEW_HIGH * vdd:.6g}"
    closes = seconds(timing.window_times(0)[3])
    lines = [f".meas tran out_end_0 find v(y) at={closes}"]
    lines += [f".meas tran {flag.lower()}_end_0 find v(dut_{flag.lower()}) at={closes}" for flag in cell.flags]
    for index, (name, before, after) in enumerate(CLOCK_WINDOWS, start=1):
        opens, rise, fall, closes = (seconds(at) for at in timing.window_times(index))
        lines += [
            f".meas tran clock_rise_{index} when v(n2)={half} rise=1 td={opens}",
            f".meas tran clock_fall_{index} when v(n2)={half} fall=1 td={opens}",
            f".meas tran charge_{index} integ i(vdut) from={opens} to={closes}",
            f".meas tran static_low_{index} find i(vdut) at={rise}",
            f".meas tran static_high_{index} find i(vdut) at={fall}",
            f".meas tran static_end_{index} find i(vdut) at={closes}",
            f".meas tran out_low_{index} find v(y) at={rise}",
            f".meas tran out_high_{index} find v(y) at={fall}",
            f".meas tran out_end_{index} find v(y) at={closes}",
            f".meas tran clock_low_{index} find v(n2) at={rise}",
            f".meas tran clock_high_{index} find v(n2) at={fall}",
            f".meas tran clock_end_{index} find v(n2) at={closes}",
        ]
        for flag in cell.flags:
            lines += [f".meas tran {flag.lower()}_max_{index} max v(dut_{flag.lower()}) from={opens} to={closes}",
                      f".meas tran {flag.lower()}_high_{index} find v(dut_{flag.lower()}) at={fall}"]
        if before != after:
            edge = "rise" if after else "fall"
            start, stop = (low, high) if after else (high, low)
            lines += [
                f".meas tran delay_{index} trig v(n2) val={half} td={opens} rise=1 "
                f"targ v(y) val={half} td={opens} {edge}=1",
                f".meas tran slew_{index} trig v(y) val={start} td={opens} {edge}=1 "
                f"targ v(y) val={stop} td={opens} {edge}=1",
            ]
        if name == "static":
            lines += [f".meas tran cin_rise integ i(vcin) from={opens} to={fall}",
                      f".meas tran cin_fall integ i(vcin) from={fall} to={closes}"]
    return lines


def clock_measure_names(cell):
    names = ["out_end_0", *[f"{flag.lower()}_end_0" for flag in cell.flags]]
    for index, (name, before, after) in enumerate(CLOCK_WINDOWS, start=1):
        names += [f"{kind}_{index}" for kind in (
            "clock_rise", "clock_fall", "charge", "static_low", "static_high", "static_end",
            "out_low", "out_high", "out_end", "clock_low", "clock_high", "clock_end")]
        names += [f"{flag.lower()}_{kind}_{index}" for flag in cell.flags for kind in ("max", "high")]
        if before != after:
            names += [f"delay_{index}", f"slew_{index}"]
        if name == "static":
            names += ["cin_rise", "cin_fall"]
    return names


def latch_clock_body(cell, corner):
    """The clock at the cell under test is a latch copy's Q at fanout four on clock pins; D comes from an ideal source."""
    timing = clock_timing(corner)
    unit, vdd = timing.unit, corner.vdd
    clock, data = clock_waveforms(timing, vdd)

    lines = [
        "* supplies, stage clock and sources",
        f"vsupply vdd 0 {vdd}",
        f"vdut vdut 0 {vdd}",
        f"vstage stage 0 {clock_start(unit, vdd)}",
        f"vsource in 0 {clock}",
        f"vcin cin 0 {clock}",
        f"vdata d 0 {data}",
        "",
        "* clock chain of transparent latches, the driver at fanout four on clock pins",
        *latch_chain(cell),
        *[latch_instance(f"side{index}", cell, "vdd", "0", "n2", f"side{index}_q") for index in range(1, FANOUT)],
        "",
        "* cell under test and its load of four D inputs",
        latch_instance("dut", cell, "vdut", "d", "n2", "y"),
        *latch_tree("load", cell, "y", FANOUT, 1, "stage"),
        "",
        "* clock charge",
        latch_instance("cin", cell, "vdd", "0", "cin", "cout"),
        "",
        f".tran {seconds(unit / STEPS_PER_UNIT)} {seconds(timing.end + unit)}",
        *clock_measures(cell, timing, vdd),
    ]
    return "\n".join(lines) + "\n", timing


def settled(raw, measure, target, vdd, where):
    if abs(raw[measure] - target * vdd) > SETTLED * vdd:
        raise CompareError(f"{where}: {measure} = {raw[measure]:.4g} V has not settled to {target * vdd:.4g} V")


def clock_figures(raw, timing, cell, vdd, where):
    """CLK-to-Q delays, slews, energies and clock capacitance from the clock bench's measures."""
    settled(raw, "out_end_0", 0, vdd, where)
    for flag in cell.flags:
        settled(raw, f"{flag.lower()}_end_0", 0, vdd, where)

    figures = {}
    for index, (name, before, after) in enumerate(CLOCK_WINDOWS, start=1):
        opens, rise, fall, closes = timing.window_times(index)
        for measure, target in ((f"out_low_{index}", before), (f"out_high_{index}", after),
                                (f"out_end_{index}", after), (f"clock_low_{index}", 0),
                                (f"clock_high_{index}", 1), (f"clock_end_{index}", 0)):
            settled(raw, measure, target, vdd, where)
        clock_rise, clock_fall = raw[f"clock_rise_{index}"], raw[f"clock_fall_{index}"]
        if not rise < clock_rise < fall < clock_fall < closes:
            raise CompareError(f"{where}: the clock at the cell crosses half VDD outside its phases in window {index}")
        for flag in cell.flags:
            peak = raw[f"{flag.lower()}_max_{index}"]
            if peak > vdd / 2:
                raise CompareError(f"{where}: {flag} rose to {peak:.4g} V in window {index}, without a late D edge")
            settled(raw, f"{flag.lower()}_high_{index}", 0, vdd, where)

        # static current of each phase taken out, as in the FO4 bench
        static = (raw[f"static_low_{index}"] * (clock_rise - opens)
                  + raw[f"static_high_{index}"] * (clock_fall - clock_rise)
                  + raw[f"static_end_{index}"] * (closes - clock_fall))
        figures[f"energy_{name}"] = -vdd * (raw[f"charge_{index}"] - static)
        if before != after:
            for measure in (f"delay_{index}", f"slew_{index}"):
                if not 0 < raw[measure] < fall - clock_rise:
                    raise CompareError(f"{where}: {measure} = {raw[measure]:.4g} s lies outside the clock's high phase")
            figures[f"delay_{name}"] = raw[f"delay_{index}"]
            figures[f"slew_{name}"] = raw[f"slew_{index}"]

    charge_rise, charge_fall = -raw["cin_rise"], -raw["cin_fall"]
    if charge_rise <= 0 or charge_fall >= 0:
        raise CompareError(f"{where}: clock charge {charge_rise:.4g} C on the rise and {charge_fall:.4g} C "
                           f"on the fall has the wrong sign")
    figures["cin"] = (charge_rise - charge_fall) / (2 * vdd)
    return figures


def latch_clock_run(cell, corner, folder):
    """Measures of the CLK-to-Q bench, its timing and its title."""
    body, timing = latch_clock_body(cell, corner)
    title = f"latch clock to q {cell.name} {corner.name} {corner.vdd:.2f} V"
    return latch_run(cell, corner, folder, title, body, clock_measure_names(cell)), timing, title


def latch_clock(cell, corner, folder):
    raw, timing, title = latch_clock_run(cell, corner, folder)
    return clock_figures(raw, timing, cell, corner.vdd, title)


# ----------------------------------------------------------------------------
# Latch leakage bench
# ----------------------------------------------------------------------------

def latch_state(cell, state):
    clock, data, stored = state
    return f"{cell.clock}={clock} D={data} Q={stored}"


def latch_leakage_waveforms(state, unit, vdd):
    """Clock and D of one state: Q is written while the clock is high, then the clock and D take their levels."""
    clock, data, stored = state
    at = {name: seconds(units * unit) for name, units in (
        ("rise", LEAK_RISE_UNITS), ("rose", LEAK_RISE_UNITS + 1), ("fall", LEAK_FALL_UNITS),
        ("fell", LEAK_FALL_UNITS + 1), ("data", LEAK_DATA_UNITS), ("moved", LEAK_DATA_UNITS + 1))}
    clock_points = ["0 0", f"{at['rise']} 0", f"{at['rose']} {vdd}"]
    if not clock:
        clock_points += [f"{at['fall']} {vdd}", f"{at['fell']} 0"]
    data_points = [f"0 {stored * vdd}"]
    if data != stored:
        data_points += [f"{at['data']} {stored * vdd}", f"{at['moved']} {data * vdd}"]
    return f"pwl({' '.join(clock_points)})", f"pwl({' '.join(data_points)})"


LEAK_PROBES = (("supply", "vsupply"), ("clock", "vclock"), ("data", "vdata"))


def latch_leakage_body(cell, corner):
    """One copy per state, each with supply and inputs of its own, sampled twice in the hold."""
    unit, vdd = time_unit(corner), corner.vdd
    lines = []
    for index, state in enumerate(LATCH_STATES):
        clock, data = latch_leakage_waveforms(state, unit, vdd)
        lines += [
            f"vsupply{index} vdd{index} 0 {vdd}",
            f"vclock{index} clk{index} 0 {clock}",
            f"vdata{index} d{index} 0 {data}",
            latch_instance(f"state{index}", cell, f"vdd{index}", f"d{index}", f"clk{index}", f"q{index}"),
        ]

    # The hold ends long after the leakage of isolated nodes has settled,
    # and the time step may grow over it. Gear integration keeps the large
    # steps from ringing in the capacitor currents.
    end = LEAK_SAMPLES[-1][1]
    lines += ["", ".option method=gear", f".tran {seconds(unit / STEPS_PER_UNIT)} {seconds(1.1 * end)} 0 {seconds(end / 10)}"]
    for index in range(len(LATCH_STATES)):
        for kind, source in LEAK_PROBES:
            for sample, at in LEAK_SAMPLES:
                lines.append(f".meas tran leak_{index}_{kind}_{sample} find i({source}{index}) at={seconds(at)}")
        lines.append(f".meas tran level_{index} find v(q{index}) at={seconds(end)}")
        lines += [f".meas tran {flag.lower()}_{index} find v(state{index}_{flag.lower()}) at={seconds(end)}"
                  for flag in cell.flags]
    return "\n".join(lines) + "\n"


def latch_leakage_names(cell):
    names = []
    for index in range(len(LATCH_STATES)):
        names += [f"leak_{index}_{kind}_{sample}" for kind, _ in LEAK_PROBES for sample, _ in LEAK_SAMPLES]
        names += [f"level_{index}", *[f"{flag.lower()}_{index}" for flag in cell.flags]]
    return names


def latch_leakage_figures(raw, cell, vdd, where):
    """Static power per state, delivered by VDD and by the inputs held high; Q and every flag must hold."""
    powers = {}
    for index, state in enumerate(LATCH_STATES):
        clock, data, stored = state
        name = latch_state(cell, state)
        if abs(raw[f"level_{index}"] - stored * vdd) > SETTLED * vdd:
            raise CompareError(f"{where}: Q = {raw[f'level_{index}']:.4g} V in {name} does not hold {stored * vdd:.4g} V")
        for flag in cell.flags:
            if abs(raw[f"{flag.lower()}_{index}"]) > SETTLED * vdd:
                raise CompareError(f"{where}: {flag} = {raw[f'{flag.lower()}_{index}']:.4g} V in {name} is not low")
        samples = {}
        for sample, _ in LEAK_SAMPLES:
            drawn = -(raw[f"leak_{index}_supply_{sample}"] + clock * raw[f"leak_{index}_clock_{sample}"]
                      + data * raw[f"leak_{index}_data_{sample}"])
            samples[sample] = vdd * drawn
        (early, _), (late, _) = LEAK_SAMPLES
        if samples[late] <= 0:
            raise CompareError(f"{where}: no power delivered to the cell in {name}")
        if abs(samples[late] - samples[early]) > LEAK_SETTLED * samples[late]:
            raise CompareError(f"{where}: static power in {name} moved from {samples[early]:.4g} W to "
                               f"{samples[late]:.4g} W between the two samples of the hold")
        powers[state] = samples[late]
    return powers


def latch_leakage_run(cell, corner, folder):
    """Measures of the leakage bench and its title."""
    title = f"latch leakage {cell.name} {corner.name} {corner.vdd:.2f} V"
    return latch_run(cell, corner, folder, title, latch_leakage_body(cell, corner), latch_leakage_names(cell)), title


def latch_leakage(cell, corner, folder):
    raw, title = latch_leakage_run(cell, corner, folder)
    return latch_leakage_figures(raw, cell, corner.vdd, title)


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def worst(values):
    """The key of the largest value, and the value."""
    if not values:
        raise CompareError("nothing to pick the worst of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def fo4_summary(per_arc):
    """Worst arc for each output edge, with that arc's slew."""
    summary = {}
    for edge in ("rise", "fall"):
        label, delay = worst({label: figures[f"delay_{edge}"] for label, figures in per_arc.items()})
        summary[edge] = {"arc": label, "delay": delay, "slew": per_arc[label][f"slew_{edge}"]}
    summary["fo4"] = (summary["rise"]["delay"] + summary["fall"]["delay"]) / 2
    return summary


def fo4_of_cell(results, cell, name, vdd):
    return fo4_summary({arc.label: results[("fo4", cell.name, name, vdd, arc.label)] for arc in cell_arcs(cell)})


def leakage_summary(powers):
    state, highest = worst(powers)
    return {"mean": sum(powers.values()) / len(powers), "worst": highest, "state": state}


def latch_summary(figures):
    """Rise and fall delay of one latch arc, with the worst of the two and its edge."""
    edge, delay = worst({"rise": figures["delay_rise"], "fall": figures["delay_fall"]})
    return {"rise": figures["delay_rise"], "fall": figures["delay_fall"], "worst": delay, "edge": edge}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    kind: str
    cell: Cell
    corner: Corner
    arc: Arc = None

    @property
    def folder(self):
        supply = f"{self.corner.vdd:.2f}".replace(".", "p")
        return RUNS / f"{self.cell.name}.{self.corner.name}_{supply}.{self.arc.slug if self.arc else self.kind}"

    @property
    def key(self):
        return self.kind, self.cell.name, self.corner.name, self.corner.vdd, self.arc.label if self.arc else ""


def run_job(job):
    if job.kind == "fo4":
        return fo4(job.cell, job.arc, job.corner, job.folder)
    bench = {"leakage": leakage, "latch_data": latch_data, "latch_clock": latch_clock, "latch_leakage": latch_leakage}
    return bench[job.kind](job.cell, job.corner, job.folder)


def points():
    """(corner, vdd) of every FO4 run: the reported corners and the tt sweep."""
    found = list(REPORTED)
    found += [("tt", vdd) for vdd in SWEEP if ("tt", vdd) not in found]
    return found


def corner_at(name, vdd):
    return ngspice.CORNERS[name].with_vdd(vdd)


def simulate(pairs, latches, workers):
    # the long latch runs go first, so that the short ones fill in behind them
    jobs = []
    for kind in ("latch_clock", "latch_data", "latch_leakage"):
        jobs += [Job(kind, latch, corner_at(name, vdd)) for name, vdd in REPORTED
                 for pair in latches for latch in pair.values()]
    for pair in pairs:
        for cell in pair.values():
            jobs += [Job("fo4", cell, corner_at(name, vdd), arc) for name, vdd in points() for arc in cell_arcs(cell)]
            jobs += [Job("leakage", cell, corner_at(name, vdd)) for name, vdd in REPORTED]
    results = ngspice.pool_map(run_job, jobs, workers)
    return {job.key: result for job, result in zip(jobs, results)}, len(jobs)


# ----------------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------------

def run_record(command):
    def output(*arguments):
        done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise CompareError(f"'{' '.join(arguments)}' failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = output("git", "rev-parse", "--short", "HEAD")
    if output("git", "status", "--porcelain"):
        commit += " with uncommitted changes"
    return {"command": command, "date": output("date", "-u"), "commit": commit}


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def logic(cell):
    words = (("not ", "!"), (" and ", " & "), (" or ", " | "), (" != ", " ^ "))
    text = cell.function
    for word, symbol in words:
        text = text.replace(word, symbol)
    return f"{cell.output} = {text}"


def latch_logic(cell):
    return f"{cell.output} = {cell.data} while {cell.clock} = 1"


def devices(cell):
    """Transistor sizes of an extracted netlist, as counts of W/L per model."""
    found = {}
    for line in cell.netlist.read_text().splitlines():
        model = re.search(r"\ssg13_lv_([np])mos\s", line)
        if not model:
            continue
        size = dict(re.findall(r"\b([wl])=([\d.]+)u\b", line))
        if set(size) != {"w", "l"}:
            raise CompareError(f"{cell.netlist}: no W and L in '{line.strip()}'")
        key = (model.group(1).upper(), float(size["w"]), float(size["l"]))
        found[key] = found.get(key, 0) + 1
    return ", ".join(f"{kind} {count} x {width:.2f}/{length:.2f}" for (kind, width, length), count in sorted(found.items()))


def document(pairs, latches, results, record, runs, elapsed, workers, figure):
    cells = [cell for pair in pairs for cell in pair.values()]
    reported = [(name, vdd, f"{name}, {vdd:.2f} V") for name, vdd in REPORTED]

    def fo4_of(cell, name, vdd):
        return fo4_of_cell(results, cell, name, vdd)

    out = []
    add = out.append
    add(f".. Generated by char/compare.py on {record['date']} from {record['commit']}.\n")
    add(heading("USTED cells against the kit", "#"))
    add("Every USTED cell is compared with the nearest cell of the kit's standard-cell library, as listed in "
        "the USTED architecture (Section 4). Both cells of a pair are extracted by the same ``signoff extract`` "
        "from their own GDS and schematic, and both are simulated by the same ngspice testbenches with the "
        "kit's ``cornerMOSlv.lib`` models. The kit's layouts and schematics are read where the PDK installs "
        "them. This document is generated by char/compare.py, and Section 9 names the run that made it.\n")

    # pairs
    add(heading("1. Cell pairs", "="))
    add("The pairs are listed below with the transistors of each extracted netlist (W/L in um) and the area "
        "given by the SIZE of each macro in its LEF.\n")
    rows = []
    for pair in pairs:
        for side in ("usted", "kit"):
            cell = pair[side]
            area = lef_area(cell.lef, cell.name)
            ratio = area / lef_area(pair["kit"].lef, pair["kit"].name)
            rows.append([f"``{cell.name}``", logic(cell), devices(cell), f"{area:.4f}", f"{ratio:.2f}"])
    for pair in latches:
        for side in ("usted", "kit"):
            cell = pair[side]
            area = lef_area(cell.lef, cell.name)
            ratio = area / lef_area(pair["kit"].lef, pair["kit"].name)
            rows.append([f"``{cell.name}``", latch_logic(cell), devices(cell), f"{area:.4f}", f"{ratio:.2f}"])
    add(table(["cell", "function", "transistors", "area (um2)", "to kit"], rows))

    # benches
    add(heading("2. Testbenches", "="))
    add(heading("2.1 Combinational cells", "-"))
    add(f"In the delay bench the cell under test is driven by a copy of itself and drives the same input of "
        f"{FANOUT} further copies (FO{FANOUT}). The two stages ahead of it carry the same load, and every "
        f"copy that loads a stage drives {FANOUT} copies of its own, so each edge in the chain has an "
        f"FO{FANOUT} slew. One more copy shapes the ideal ramp of the source. Inputs that do not switch are "
        f"held at a level that lets the switching input steer the output, and every such level is an arc "
        f"with a bench of its own. A non-unate input therefore has two arcs (the xor's A with B at 0 and "
        f"with B at 1), and each arc is measured for the rising and the falling output. The cell under "
        f"test has a supply of its own, from which its energy is taken.\n")
    add("The figures are defined as follows.\n")
    add(table(["figure", "definition"], [
        ["delay", "50% of the input to 50% of the output, for the rising and the falling output"],
        ["slew", f"{SLEW_LOW:.0%} to {SLEW_HIGH:.0%} of the supply at the output of the cell under test"],
        ["arc", "switching input, with the levels of the inputs held (in parentheses)"],
        ["worst arc", "for each output edge, the arc with the largest delay, given with its slew"],
        ["FO4 delay", "mean of the worst rise and the worst fall delay"],
        ["input capacitance", "charge drawn from an ideal ramp over a full swing, divided by the swing, per arc"],
        ["load", f"{FANOUT} times the input capacitance of the arc that switches"],
        ["leakage", "static power delivered by VDD and by every input held high, per input state, as the mean and the worst state"],
        ["energy", "energy drawn from the supply of the cell under test, per output edge"],
    ]))
    add("The energy of a rising output includes the charge delivered to the load, so its share of a rise "
        "and a fall together is the load's C V\\ :sup:`2`. The energy tables give that share in a column of "
        "its own and also the energy per transition without it. Static current before and after each output "
        "crossing is subtracted, because leakage over the long windows at 0.35 V would otherwise count as "
        "switching. A falling output can return a little charge to the supply through the coupling "
        "capacitance, so its energy can be slightly negative.\n")
    add(f"Bench times are multiples of an expected inverter delay at each supply, which runs from "
        f"{EXPECTED_DELAY[-1][1] * 1e12:.0f} ps at {EXPECTED_DELAY[-1][0]:.2f} V to "
        f"{EXPECTED_DELAY[0][1] * 1e9:.0f} ns at {EXPECTED_DELAY[0][0]:.2f} V and is doubled at ss. Each output "
        f"edge has a window of {WINDOW_UNITS} such units, and the time step is 1/{STEPS_PER_UNIT} of a unit, "
        f"so every run has the same number of steps. A run whose input or output has not settled within "
        f"{SETTLED:.0%} of the rail at the end of a window stops the script, as does a measure that fails.\n")
    out += latch_benches(latches)
    add(heading("2.3 Corners", "-"))
    add("The corners are listed below.\n")
    rows = []
    for name, vdd in REPORTED:
        corner = corner_at(name, vdd)
        rows.append([name, f"``{corner.section}``", f"{vdd:.2f}", f"{corner.temp:g}", "all"])
    swept = [vdd for vdd in SWEEP if ("tt", vdd) not in REPORTED]
    corner = ngspice.CORNERS["tt"]
    rows.append(["tt", f"``{corner.section}``", ", ".join(f"{vdd:.2f}" for vdd in swept), f"{corner.temp:g}", "FO4 delay"])
    add(table(["corner", "models", "VDD (V)", "temperature (C)", "figures"], rows))

    # delay
    add(heading("3. Delay and slew", "="))
    add("The FO4 delay and output slew are given below for each corner, with the worst arc of each "
        "output edge.\n")
    for number, (name, vdd, title) in enumerate(reported, start=1):
        scale, unit = (1e9, "ns") if vdd < 0.5 else (1e12, "ps")
        add(heading(f"3.{number} {title}", "-"))
        add(f"At {name} and {vdd:.2f} V the delays and slews, in {unit}, are as follows.\n")
        rows = []
        for cell in cells:
            summary = fo4_of(cell, name, vdd)
            rows.append([f"``{cell.name}``",
                         significant(summary["rise"]["delay"] * scale, 4), summary["rise"]["arc"],
                         significant(summary["fall"]["delay"] * scale, 4), summary["fall"]["arc"],
                         significant(summary["rise"]["slew"] * scale, 4), significant(summary["fall"]["slew"] * scale, 4),
                         significant(summary["fo4"] * scale, 4)])
        add(table(["cell", "rise", "arc", "fall", "arc", "rise slew", "fall slew", "FO4 delay"], rows))

    # every arc
    add(heading(f"3.{len(reported) + 1} Every arc", "-"))
    supplies = {unit: " and ".join(f"{vdd:.2f} V" for _, vdd, _ in reported if (vdd < 0.5) == (unit == "ns"))
                for unit in ("ps", "ns")}
    add("The delays of every arc are given below for each output edge, "
        + " and ".join(f"in {unit} at {text}" for unit, text in supplies.items() if text)
        + ". The worst of them per edge are the figures above.\n")
    rows = []
    for cell in cells:
        for arc in cell_arcs(cell):
            row = [f"``{cell.name}``", arc.label]
            for name, vdd, _ in reported:
                scale = 1e9 if vdd < 0.5 else 1e12
                figures = results[("fo4", cell.name, name, vdd, arc.label)]
                row += [significant(figures["delay_rise"] * scale, 4), significant(figures["delay_fall"] * scale, 4)]
            rows.append(row)
    add(table(["cell", "arc", *[f"{title} {edge}" for _, _, title in reported for edge in ("rise", "fall")]], rows))

    # supply sweep
    add(heading("4. Delay against supply", "="))
    add(f"The FO4 delay at tt and 25 C is given below from {max(SWEEP):.2f} V down to {min(SWEEP):.2f} V, in ns.\n")
    rows = [[f"``{cell.name}``", *[significant(fo4_of(cell, "tt", vdd)["fo4"] * 1e9, 3) for vdd in SWEEP]] for cell in cells]
    add(table(["cell", *[f"{vdd:.2f} V" for vdd in SWEEP]], rows))
    add(f".. figure:: {figure.name}\n   :alt: FO4 delay against supply\n\n"
        f"   FO4 delay against supply at tt and 25 C, USTED cells solid and kit cells dashed. It was drawn by "
        f"char/compare.py in the run of Section 8.\n")

    # input capacitance
    add(heading("5. Input capacitance", "="))
    add("The input capacitance of each arc, as charge over swing, is given below in fF.\n")
    rows = [[f"``{cell.name}``", arc.label,
             *[significant(results[("fo4", cell.name, name, vdd, arc.label)]["cin"] * 1e15, 3) for name, vdd, _ in reported]]
            for cell in cells for arc in cell_arcs(cell)]
    add(table(["cell", "arc", *[title for _, _, title in reported]], rows))

    # leakage
    add(heading("6. Leakage", "="))
    add("The static power delivered by VDD and by the inputs held high is given below in pW, as the mean "
        "over all input states and for the worst state.\n")
    rows = []
    for cell in cells:
        for name, vdd, title in reported:
            summary = leakage_summary(results[("leakage", cell.name, name, vdd, "")])
            rows.append([f"``{cell.name}``", title, significant(summary["mean"] * 1e12, 3),
                         significant(summary["worst"] * 1e12, 3), summary["state"]])
    add(table(["cell", "corner", "mean", "worst", "worst state"], rows))

    # energy
    add(heading("7. Energy per transition", "="))
    add("The energy drawn from the supply of the cell under test in the delay bench is given below for each "
        "corner and arc.\n")
    for number, (name, vdd, title) in enumerate(reported, start=1):
        add(heading(f"7.{number} {title}", "-"))
        add(f"At {name} and {vdd:.2f} V the energies, in fJ, and the load, in fF, are as follows.\n")
        rows = []
        for cell in cells:
            for arc in cell_arcs(cell):
                figures = results[("fo4", cell.name, name, vdd, arc.label)]
                cycle = figures["energy_rise"] + figures["energy_fall"]
                load = figures["load"] * vdd ** 2
                rows.append([f"``{cell.name}``", arc.label,
                             *[significant(value * 1e15, 3) for value in
                               (figures["energy_rise"], figures["energy_fall"], cycle / 2, figures["load"], load,
                                (cycle - load) / 2)]])
        add(table(["cell", "arc", "output rise", "output fall", "per transition", "load",
                   "load C V2", "per transition without load"], rows))

    out += latch_results(latches, results, reported)

    # run
    add(heading("9. Run", "="))
    add("This document and its figure were generated by char/compare.py in the run below.\n")
    add(table(["item", "value"], [
        ["command", f"``{record['command']}``"],
        ["date", record["date"]],
        ["commit", record["commit"]],
        ["ngspice runs", str(runs)],
        ["workers", str(workers)],
        ["extraction and simulation", f"{elapsed:.0f} s"],
    ]))
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Document, latches
# ----------------------------------------------------------------------------

def latch_benches(latches):
    out = []
    add = out.append
    flagged = [latch for pair in latches for latch in pair.values() if latch.flags]
    add(heading("2.2 Latches", "-"))
    add(f"The latch benches use the same chain with copies of the latch, the same time units and the same "
        f"time step. Every ideal clock source in a latch bench starts low, so that each latch on it is opaque "
        f"at the operating point and the TED latch's K is precharged, and the copies around the cell under "
        f"test are clocked from 1 unit on. Q of the cell under test drives the D inputs of {FANOUT} copies, "
        f"each loaded by {FANOUT} more, and the cell under test has a supply of its own.\n")
    add(f"In the D-to-Q bench every copy is transparent when D switches, and D reaches the cell under test through three "
        f"copies as in the FO4 bench, with the same side loads. The clock of the cell under test rises at "
        f"{DATA_CLOCK_UNITS} units, after the chain has settled, and the first D edge comes at {LEAD_UNITS} "
        f"units. Each D edge has a window of {WINDOW_UNITS} units, over which the energy is integrated.\n")
    add(f"In the CLK-to-Q bench the clock pin of the cell under test is driven by the Q of a transparent "
        f"copy, which also drives the clock pins of {FANOUT - 1} more copies and is fed through two copies "
        f"from an ideal ramp, so the clock edge is a latch output at a fanout of {FANOUT} clock pins. D comes "
        f"from an ideal source with a 1 unit ramp. The bench runs four windows of {CLOCK_WINDOW_UNITS} units. "
        f"In each, D changes at the start while the latch is opaque, the clock source rises at "
        f"{CLOCK_RISE_UNITS} units and falls at {CLOCK_FALL_UNITS} units. The first window stores Q = 0, the "
        f"second raises Q, the third lowers it, and the fourth clocks the latch with D and Q low, which gives "
        f"the energy of a clock cycle with D static. Each energy window runs from one D edge to the next, so "
        f"it holds the D edge, both clock edges and the Q edge. The static current is sampled where the clock "
        f"source starts to rise and to fall and at the end of the window, and subtracted phase by phase. A "
        f"window in which Q or the clock has not settled within {SETTLED:.0%} of the rail at these three "
        f"samples, or in which the clock crosses half VDD outside its phase, stops the script.\n")
    add(f"The leakage bench holds one copy of the latch per state, each with a supply and inputs of its own. "
        f"Each state is written by operating the latch: the clock rises at {LEAK_RISE_UNITS} units with D at "
        f"the stored value, falls at {LEAK_FALL_UNITS} units in the opaque states, and D then moves to its "
        f"held level at {LEAK_DATA_UNITS} units. The static power is sampled at "
        f"{LEAK_SAMPLES[0][1]:g} s and {LEAK_SAMPLES[1][1]:g} s. The hold is integrated by the gear method with "
        f"a time step that may grow, and the two samples must agree within {LEAK_SETTLED:.0%}, because "
        f"isolated nodes settle by leakage alone. Q must hold its level within {SETTLED:.0%} of the supply in every "
        f"state. The mean is taken over the {len(LATCH_STATES)} states with equal weight.\n")
    for latch in flagged:
        flags = ", ".join(latch.flags)
        add(f"The {flags} output of ``{latch.name}``, which the kit's latch lacks, is left open in every bench, "
            f"so it carries only its own wiring capacitance. It must be low in every state of the leakage bench. "
            f"In the CLK-to-Q bench, where no D edge arrives while CLKd is high, it must stay below half VDD over "
            f"every window and be low where the clock source starts to fall, else the script stops. "
            f"In the D-to-Q bench the clock is high long before the first D edge, so every D edge is a late edge "
            f"for the detector. The "
            f"level of {flags} at the first D edge and at the end of each window is given with the energies, "
            f"and the energy of its rise is part of the figure of that window.\n")
    add("The latch figures are defined as follows.\n")
    add(table(["figure", "definition"], [
        ["D to Q", "50% of D to 50% of Q with the latch transparent, for the rising and the falling Q"],
        ["CLK to Q", "50% of the rising clock to 50% of Q, with D changed while the latch was opaque"],
        ["worst", "the larger of the rise and the fall delay of an arc"],
        ["slew", f"{SLEW_LOW:.0%} to {SLEW_HIGH:.0%} of the supply at Q"],
        ["input capacitance", "charge drawn from an ideal ramp over a full swing, divided by the swing, for D "
                              "(transparent) and for the clock (D low)"],
        ["load", f"{FANOUT} times the input capacitance of D"],
        ["leakage", "static power delivered by VDD and by the inputs held high, per state and as the mean"],
        ["energy", "energy drawn from the supply of the cell under test over one window"],
    ]))
    return out


def latch_results(latches, results, reported):
    out = []
    add = out.append
    cells = [latch for pair in latches for latch in pair.values()]

    def figures(kind, cell, name, vdd):
        return results[(kind, cell.name, name, vdd, "")]

    add(heading("8. Latches", "="))
    add("The latches are compared below with the benches of Section 2.2. Because the load is four of the "
        "cell's own D inputs, the two latches drive different loads, which are given in fF in the energy table.\n")
    for number, (name, vdd, title) in enumerate(reported, start=1):
        scale, unit = (1e9, "ns") if vdd < 0.5 else (1e12, "ps")
        add(heading(f"8.{number} Delay, {title}", "-"))
        add(f"At {name} and {vdd:.2f} V the delays and slews of Q, in {unit}, are as follows.\n")
        rows = []
        for cell in cells:
            for arc, kind in ((f"{cell.data} to {cell.output}", "latch_data"),
                              (f"{cell.clock} to {cell.output}", "latch_clock")):
                found = figures(kind, cell, name, vdd)
                summary = latch_summary(found)
                rows.append([f"``{cell.name}``", arc, *[significant(summary[key] * scale, 4) for key in ("rise", "fall", "worst")],
                             summary["edge"], significant(found["slew_rise"] * scale, 4),
                             significant(found["slew_fall"] * scale, 4)])
        add(table(["cell", "arc", "rise", "fall", "worst", "worst edge", "rise slew", "fall slew"], rows))

    number = len(reported) + 1
    add(heading(f"8.{number} Input capacitance", "-"))
    add("The input capacitance of D and of the clock pin is given below in fF.\n")
    rows = []
    for cell in cells:
        for pin, kind in ((cell.data, "latch_data"), (cell.clock, "latch_clock")):
            rows.append([f"``{cell.name}``", pin,
                         *[significant(figures(kind, cell, name, vdd)["cin"] * 1e15, 3) for name, vdd, _ in reported]])
    add(table(["cell", "pin", *[title for _, _, title in reported]], rows))

    add(heading(f"8.{number + 1} Leakage", "-"))
    add("The static power of each state is given below in pW, with the mean over the states. The clock level "
        "sets the phase, and Q is the stored value.\n")
    rows = []
    for cell in cells:
        powers = {(name, vdd): figures("latch_leakage", cell, name, vdd) for name, vdd, _ in reported}
        for state in LATCH_STATES:
            clock, data, stored = state
            rows.append([f"``{cell.name}``", "transparent" if clock else "opaque", str(data), str(stored),
                         *[significant(powers[(name, vdd)][state] * 1e12, 3) for name, vdd, _ in reported]])
        rows.append([f"``{cell.name}``", "mean", "", "",
                     *[significant(leakage_summary(powers[(name, vdd)])["mean"] * 1e12, 3) for name, vdd, _ in reported]])
    add(table(["cell", "phase", "D", "Q", *[title for _, _, title in reported]], rows))

    add(heading(f"8.{number + 2} Energy", "-"))
    add("The energy per transition of Q is given below in fJ for each corner and arc, with the load in fF. "
        "A CLK-to-Q window holds a whole clock cycle, so the last column gives the energy per transition "
        "above that of a clock cycle with D static.\n")
    rows = []
    for cell in cells:
        for name, vdd, title in reported:
            data, clock = figures("latch_data", cell, name, vdd), figures("latch_clock", cell, name, vdd)
            load = data["load"] * vdd ** 2
            for arc, found in ((f"{cell.data} to {cell.output}", data), (f"{cell.clock} to {cell.output}", clock)):
                cycle = found["energy_rise"] + found["energy_fall"]
                above = cycle / 2 - clock["energy_static"] if found is clock else None
                rows.append([f"``{cell.name}``", title, arc,
                             *[significant(value * 1e15, 3) for value in
                               (found["energy_rise"], found["energy_fall"], cycle / 2, data["load"], load)],
                             significant((cycle - load) / 2 * 1e15, 3),
                             significant(above * 1e15, 3) if above is not None else ""])
    add(table(["cell", "corner", "arc", "Q rise", "Q fall", "per transition", "load", "load C V2",
               "without load", "above static cycle"], rows))
    add("The energy of a clock cycle with D and Q low is given below in fJ.\n")
    rows = [[f"``{cell.name}``", *[significant(figures("latch_clock", cell, name, vdd)["energy_static"] * 1e15, 3)
                                   for name, vdd, _ in reported]] for cell in cells]
    add(table(["cell", *[title for _, _, title in reported]], rows))

    flagged = [cell for cell in cells if cell.flags]
    if flagged:
        add("The flags in the D-to-Q bench, at the first D edge and at the end of the windows of the rising "
            "and the falling Q, are given below (1 is high).\n")
        rows = []
        for cell in flagged:
            for flag in cell.flags:
                for name, vdd, title in reported:
                    levels = figures("latch_data", cell, name, vdd)["flags"]
                    rows.append([f"``{cell.name}``", flag, title,
                                 *[str(levels[f"{flag}_{sample}"]) for sample in FLAG_SAMPLES]])
        add(table(["cell", "flag", "corner", "first D edge", "after Q rise", "after Q fall"], rows))
    return out


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

# 5 by 7 glyphs, one string of five bits per row, with two more rows for descenders
GLYPHS = {
    " ": "00000 00000 00000 00000 00000 00000 00000",
    ".": "00000 00000 00000 00000 00000 01100 01100",
    ",": "00000 00000 00000 00000 01100 00100 01000",
    ":": "00000 01100 01100 00000 01100 01100 00000",
    "_": "00000 00000 00000 00000 00000 00000 11111",
    "-": "00000 00000 00000 11111 00000 00000 00000",
    "+": "00000 00100 00100 11111 00100 00100 00000",
    "/": "00001 00010 00010 00100 01000 01000 10000",
    "(": "00010 00100 01000 01000 01000 00100 00010",
    ")": "01000 00100 00010 00010 00010 00100 01000",
    "0": "01110 10001 10011 10101 11001 10001 01110",
    "1": "00100 01100 00100 00100 00100 00100 01110",
    "2": "01110 10001 00001 00010 00100 01000 11111",
    "3": "11111 00010 00100 00010 00001 10001 01110",
    "4": "00010 00110 01010 10010 11111 00010 00010",
    "5": "11111 10000 11110 00001 00001 10001 01110",
    "6": "00110 01000 10000 11110 10001 10001 01110",
    "7": "11111 00001 00010 00100 01000 01000 01000",
    "8": "01110 10001 10001 01110 10001 10001 01110",
    "9": "01110 10001 10001 01111 00001 00010 01100",
    "A": "01110 10001 10001 11111 10001 10001 10001",
    "C": "01110 10001 10000 10000 10000 10001 01110",
    "D": "11100 10010 10001 10001 10001 10010 11100",
    "E": "11111 10000 10000 11110 10000 10000 11111",
    "F": "11111 10000 10000 11110 10000 10000 10000",
    "O": "01110 10001 10001 10001 10001 10001 01110",
    "S": "01111 10000 10000 01110 00001 00001 11110",
    "T": "11111 00100 00100 00100 00100 00100 00100",
    "U": "10001 10001 10001 10001 10001 10001 01110",
    "V": "10001 10001 10001 10001 10001 01010 00100",
    "J": "00111 00010 00010 00010 00010 10010 01100",
    "M": "10001 11011 10101 10101 10001 10001 10001",
    "N": "10001 11001 10101 10011 10001 10001 10001",
    "W": "10001 10001 10001 10101 10101 10101 01010",
    "a": "00000 00000 01110 00001 01111 10001 01111",
    "b": "10000 10000 10110 11001 10001 10001 11110",
    "c": "00000 00000 01110 10000 10000 10001 01110",
    "d": "00001 00001 01101 10011 10001 10001 01111",
    "e": "00000 00000 01110 10001 11111 10000 01110",
    "f": "00110 01001 01000 11100 01000 01000 01000",
    "g": "00000 00000 01111 10001 10001 10001 01111 00001 01110",
    "h": "10000 10000 10110 11001 10001 10001 10001",
    "i": "00100 00000 01100 00100 00100 00100 01110",
    "k": "10000 10000 10010 10100 11000 10100 10010",
    "l": "01100 00100 00100 00100 00100 00100 01110",
    "m": "00000 00000 11010 10101 10101 10001 10001",
    "n": "00000 00000 10110 11001 10001 10001 10001",
    "o": "00000 00000 01110 10001 10001 10001 01110",
    "p": "00000 00000 11110 10001 10001 10001 11110 10000 10000",
    "r": "00000 00000 10110 11001 10000 10000 10000",
    "s": "00000 00000 01110 10000 01110 00001 11110",
    "t": "01000 01000 11100 01000 01000 01001 00110",
    "u": "00000 00000 10001 10001 10001 10011 01101",
    "v": "00000 00000 10001 10001 10001 01010 00100",
    "w": "00000 00000 10001 10001 10101 10101 01010",
    "x": "00000 00000 10001 01010 00100 01010 10001",
    "y": "00000 00000 10001 10001 10001 10001 01111 00001 01110",
}

COLOURS = ((31, 90, 170), (200, 60, 40), (40, 140, 70), (140, 70, 160), (200, 140, 20))


class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.pixels = bytearray(b"\xff" * (width * height * 3))

    def dot(self, x, y, colour, size=1):
        for dx in range(size):
            for dy in range(size):
                px, py = int(x) + dx - size // 2, int(y) + dy - size // 2
                if 0 <= px < self.width and 0 <= py < self.height:
                    offset = (py * self.width + px) * 3
                    self.pixels[offset:offset + 3] = bytes(colour)

    def line(self, start, end, colour, size=1, dash=0):
        (x0, y0), (x1, y1) = start, end
        steps = max(int(max(abs(x1 - x0), abs(y1 - y0))), 1)
        for step in range(steps + 1):
            if dash and (step // dash) % 2:
                continue
            share = step / steps
            self.dot(round(x0 + share * (x1 - x0)), round(y0 + share * (y1 - y0)), colour, size)

    def text(self, x, y, words, colour=(0, 0, 0), scale=2, anchor="left"):
        width = len(words) * 6 * scale - scale
        x -= {"left": 0, "centre": width // 2, "right": width}[anchor]
        for index, character in enumerate(words):
            rows = GLYPHS.get(character)
            if rows is None:
                raise CompareError(f"the plot font has no glyph for {character!r}")
            for row, bits in enumerate(rows.split()):
                for column, bit in enumerate(bits):
                    if bit == "1":
                        for dx in range(scale):
                            for dy in range(scale):
                                self.dot(x + index * 6 * scale + column * scale + dx, y + row * scale + dy, colour)

    def png(self):
        rows = b"".join(b"\x00" + bytes(self.pixels[row * self.width * 3:(row + 1) * self.width * 3])
                        for row in range(self.height))

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xffffffff)

        return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", self.width, self.height, 8, 2, 0, 0, 0))
                + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b""))


def plot(series, record, path):
    """FO4 delay against supply on a logarithmic axis; series is [(name, colour, dashed, [(vdd, s)])]."""
    width, height = 720, 460
    left, right, top, bottom = 90, 690, 50, 370
    canvas = Canvas(width, height)
    delays = [delay for _, _, _, values in series for _, delay in values]
    low = 10 ** math.floor(math.log10(min(delays)))
    high = 10 ** math.ceil(math.log10(max(delays)))
    supplies = [vdd for _, _, _, values in series for vdd, _ in values]
    first, last = math.floor(min(supplies) * 10) / 10, math.ceil(max(supplies) * 10) / 10

    def position(vdd, delay):
        x = left + (vdd - first) / (last - first) * (right - left)
        y = bottom - (math.log10(delay) - math.log10(low)) / (math.log10(high) - math.log10(low)) * (bottom - top)
        return x, y

    # axes and grid
    grey, black = (215, 215, 215), (0, 0, 0)
    decade = low
    while decade <= high * 1.0001:
        _, y = position(first, decade)
        canvas.line((left, y), (right, y), grey)
        canvas.text(left - 8, y - 7, f"{decade * 1e9:g}", anchor="right")
        decade *= 10
    tick = first
    while tick <= last + 1e-9:
        x, _ = position(tick, low)
        canvas.line((x, top), (x, bottom), grey)
        canvas.text(x, bottom + 10, f"{tick:.1f}", anchor="centre")
        tick += 0.1
    canvas.line((left, top), (left, bottom), black)
    canvas.line((left, bottom), (right, bottom), black)
    canvas.text((left + right) // 2, bottom + 34, "VDD (V)", anchor="centre")
    canvas.text(left, 16, "FO4 delay (ns), tt, 25 C", anchor="left")

    # series and legend, the longest name ending inside the canvas
    legend_x = min(right - 205, width - 8 - max(len(name) for name, _, _, _ in series) * 12)
    for index, (name, colour, dashed, values) in enumerate(series):
        corners = [position(vdd, delay) for vdd, delay in sorted(values)]
        for start, end in zip(corners, corners[1:]):
            canvas.line(start, end, colour, 2, 6 if dashed else 0)
        for x, y in corners:
            canvas.dot(x, y, colour, 6)
        legend_y = top + 12 + index * 22
        canvas.line((legend_x - 45, legend_y + 6), (legend_x - 10, legend_y + 6), colour, 2, 6 if dashed else 0)
        canvas.text(legend_x, legend_y, name, colour)

    canvas.text(width - 10, height - 14, f"char/compare.py, {record['date']}, {record['commit']}",
                (90, 90, 90), 1, "right")
    Path(path).write_bytes(canvas.png())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def configure(build):
    global BUILD, KIT_NETLISTS, RUNS
    BUILD = Path(build).resolve()
    KIT_NETLISTS = BUILD / "compare" / "kit"
    RUNS = BUILD / "compare" / "runs"


configure(ROOT / "build")


def main(argv=None):
    parser = argparse.ArgumentParser(description="USTED cells against the kit's nearest cells")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder (default build/)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "compare.rst"))
    parser.add_argument("--figure", default=str(ROOT / "doc" / "compare_delay.png"))
    args = parser.parse_args(argv)
    configure(args.build)
    command = " ".join(["char/compare.py", *(argv if argv is not None else sys.argv[1:])])
    began = time.monotonic()

    try:
        pairs, latches = sides(PAIRS), latch_sides(LATCH_PAIRS)
        check_netlists([pair["usted"] for pair in pairs + latches])
        for pair in pairs + latches:
            lef_area(pair["usted"].lef, pair["usted"].name)
            lef_area(pair["kit"].lef, pair["kit"].name)
        extract_kit([pair.kit for pair in PAIRS + LATCH_PAIRS], KIT_NETLISTS)
        check_netlists([pair["kit"] for pair in pairs + latches])
        for pair in latches:
            for latch in pair.values():
                latch.ports
        record = run_record(command)
        results, runs = simulate(pairs, latches, args.jobs)
        elapsed = time.monotonic() - began

        figure = Path(args.figure)
        series = []
        for index, pair in enumerate(pairs):
            for side, dashed in (("usted", False), ("kit", True)):
                cell = pair[side]
                values = [(vdd, fo4_of_cell(results, cell, "tt", vdd)["fo4"]) for vdd in SWEEP]
                series.append((cell.name, COLOURS[index % len(COLOURS)], dashed, values))
        plot(series, record, figure)
        Path(args.doc).write_text(document(pairs, latches, results, record, runs, elapsed, args.jobs, figure))
    except (CompareError, SimulationError) as error:
        sys.exit(f"compare: {error}")

    print(f"compare: {runs} ngspice runs on {args.jobs} workers in {elapsed:.1f} s; wrote {args.doc} and {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
