#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py    timing and power tables for Liberty
# ----------------------------------------------------------------------------

import argparse
import itertools
import os
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice
import textfile
from lef import LefError, sized_macro
from ngspice import CORNERS, SimulationError

ROOT = ngspice.ROOT
CONFIG = ROOT / "signoff" / "usted.toml"
CELLS = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
RUNS = ROOT / "build" / "char"
OUT = ROOT / "build" / "lib"

SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
GRID_UM = 0.005
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# ----------------------------------------------------------------------------
# Index grids
# ----------------------------------------------------------------------------

# Input slew (20% to 80%, ns) and output load (pF). The loads reach about
# eight times a fanout of eight row-cell inputs. Both axes are spaced about
# geometrically, which keeps bilinear interpolation within 5% or 2 ps.
SLEWS = (0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3)
LOADS = (0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2)

# Table entry that specify delays and pin capacitance are taken at
REFERENCE = (3, 3)

# The driver is a straight ramp whose 20% to 80% time is the index slew.
# Each run goes on past its last window, because a find at the stop time fails.
RAMP_PER_SLEW = 1 / 0.6
START_NS = 0.05
TAIL_NS = 0.05

# Settling allowance after each edge: the cell's own delay, then a
# pessimistic output resistance, in kohm, times the load, so that energy
# windows close on a quiet output. A multi-stage cell (the CLK delay chain)
# outlasts the first own-delay allowance, so an arc that has not settled is
# run again with the next one.
OWN_NS = (0.2, 0.8, 3.2)
DRIVE_KOHM = 8.0
SETTLE_TAUS = 6
SETTLE_LEVEL = 0.01

# The time step follows the faster of the input ramp and an optimistic
# output edge, because ngspice takes the print step as its largest step.
FAST_KOHM = 2.0
STEP_NS = (0.5e-3, 10e-3)


class CharacterisationError(RuntimeError):
    pass


class InputError(CharacterisationError):
    pass


def read_input(path, kind):
    try:
        return textfile.read(path, kind)
    except textfile.TextFileError as error:
        raise InputError(str(error)) from None


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple

    def points(self):
        return list(itertools.product(self.slews, self.loads))


GRID = Grid(SLEWS, LOADS)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

@dataclass
class Table:
    slews: tuple
    loads: tuple
    values: list


def bracket(index, value, name):
    """Lower grid position and weight of value; a value off the grid is refused."""
    low, high = index[0], index[-1]
    margin = 1e-9 * (high - low)
    if value < low - margin or value > high + margin:
        raise ValueError(f"{name} {value:g} lies outside the table's range {low:g} to {high:g}")
    value = min(max(value, low), high)
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            break
    weight = (value - index[position]) / (index[position + 1] - index[position])
    return position, weight


def lookup(table, slew, load):
    """Bilinear interpolation between the four surrounding entries."""
    i, u = bracket(table.slews, slew, "slew")
    j, v = bracket(table.loads, load, "load")
    entry = table.values
    return ((1 - u) * (1 - v) * entry[i][j] + u * (1 - v) * entry[i + 1][j]
            + (1 - u) * v * entry[i][j + 1] + u * v * entry[i + 1][j + 1])


# ----------------------------------------------------------------------------
# Cell functions from the Verilog models
# ----------------------------------------------------------------------------

PRIMITIVES = {"and", "or", "nand", "nor", "xor", "xnor", "not", "buf"}
TOKEN = re.compile(r"\s*(~\^|\^~|[~!&|^()]|1'b[01]|\w+)")


def parse_expression(text, where):
    tokens = TOKEN.findall(text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise CharacterisationError(f"{where}: cannot read expression '{text}'")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def unary():
        token = take() if peek() else None
        if token in ("~", "!"):
            return ("not", unary())
        if token == "(":
            inner = either()
            if take() != ")":
                raise CharacterisationError(f"{where}: unbalanced parentheses in '{text}'")
            return inner
        if token in ("1'b0", "1'b1"):
            return ("const", int(token[-1]))
        if token and re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("var", token)
        raise CharacterisationError(f"{where}: unexpected '{token}' in '{text}'")

    def both():
        left = unary()
        while peek() == "&":
            take()
            left = ("and", left, unary())
        return left

    def differ():
        left = both()
        while peek() in ("^", "~^", "^~"):
            inverted = take() != "^"
            left = ("xor", left, both())
            if inverted:
                left = ("not", left)
        return left

    def either():
        left = differ()
        while peek() == "|":
            take()
            left = ("or", left, differ())
        return left

    tree = either()
    if peek() is not None:
        raise CharacterisationError(f"{where}: trailing '{peek()}' in '{text}'")
    return tree


def gate_tree(kind, inputs):
    operator = {"and": "and", "nand": "and", "or": "or", "nor": "or", "xor": "xor", "xnor": "xor"}
    if kind in ("not", "buf"):
        tree = ("var", inputs[0])
    else:
        tree = ("var", inputs[0])
        for name in inputs[1:]:
            tree = (operator[kind], tree, ("var", name))
    return ("not", tree) if kind in ("not", "nand", "nor", "xnor") else tree


def read_verilog(path):
    """Inputs, outputs and each output's function over the inputs."""
    text = read_input(path, "Verilog model")
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise CharacterisationError(f"{path}: no module found")

    inputs, outputs, drivers = [], [], {}
    for statement in (part.strip() for part in module.group(3).split(";")):
        if not statement:
            continue
        word = statement.split()[0]
        where = f"{path}: '{' '.join(statement.split())}'"
        if word in ("input", "output", "wire"):
            if "[" in statement:
                raise CharacterisationError(f"{where}: buses are not characterised")
            names = [name.strip() for name in statement[len(word):].split(",")]
            {"input": inputs, "output": outputs, "wire": []}[word].extend(names)
        elif word in PRIMITIVES:
            gate = re.fullmatch(r"(\w+)\s*(?:\w+\s*)?\((.*)\)", statement, re.S)
            terminals = [name.strip() for name in gate.group(2).split(",")] if gate else []
            if len(terminals) < 2:
                raise CharacterisationError(f"{where}: cannot read gate")
            if word in ("not", "buf"):
                for name in terminals[:-1]:
                    drivers[name] = gate_tree(word, terminals[-1:])
            else:
                drivers[terminals[0]] = gate_tree(word, terminals[1:])
        elif word == "assign":
            assignment = re.fullmatch(r"assign\s+(\w+)\s*=\s*(.+)", statement, re.S)
            if not assignment:
                raise CharacterisationError(f"{where}: cannot read assignment")
            drivers[assignment.group(1)] = parse_expression(assignment.group(2), where)
        else:
            raise CharacterisationError(f"{where}: only gate primitives and assign are characterised")

    def resolve(tree, seen):
        if tree[0] == "var":
            name = tree[1]
            if name in inputs:
                return tree
            if name not in drivers or name in seen:
                raise CharacterisationError(f"{path}: net {name} is undriven or in a loop")
            return resolve(drivers[name], seen | {name})
        if tree[0] == "const":
            return tree
        return (tree[0],) + tuple(resolve(branch, seen) for branch in tree[1:])

    functions = {output: resolve(("var", output), set()) for output in outputs}
    return module.group(1), inputs, outputs, functions


def evaluate(tree, state):
    kind = tree[0]
    if kind == "var":
        return state[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], state)
    left, right = evaluate(tree[1], state), evaluate(tree[2], state)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def liberty_function(tree):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "not":
        return f"!{liberty_function(tree[1])}" if tree[1][0] == "var" else f"!({liberty_function(tree[1])})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({liberty_function(tree[1])}{symbol}{liberty_function(tree[2])})"


def condition(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items()) or "1"


def label(state):
    return "_".join(f"{name}{level}" for name, level in state.items()) or "alone"


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict
    ports: list
    netlist: Path
    area: float

    def side_states(self, pin, output):
        """Side-input states in which pin alone switches output, with the sense."""
        others = [name for name in self.inputs if name != pin]
        found = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low = evaluate(self.functions[output], {**state, pin: 0})
            high = evaluate(self.functions[output], {**state, pin: 1})
            if low != high:
                found.append((state, "positive_unate" if high else "negative_unate"))
        return found


def subckt_ports(netlist, name):
    if not netlist.exists():
        raise InputError(f"{name}: extracted netlist {netlist} not found (run 'make extract' first)")
    text = read_input(netlist, "extracted netlist")
    text = re.sub(r"\n\+", " ", text)
    line = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not line:
        raise InputError(f"{name}: {netlist} has no .subckt {name}")
    return [word for word in line.group(1).split() if "=" not in word]


def stick_size(path):
    """Sites and rows declared by a stick file, each with its line number."""
    found = {}
    for number, line in enumerate(read_input(path, "stick file").split("\n"), start=1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] not in ("sites", "rows"):
            continue
        if len(words) != 2 or not re.fullmatch(r"[1-9]\d*", words[1]):
            raise InputError(f"{path}:{number}: '{words[0]}' takes one whole number of at least 1")
        if words[0] in found:
            raise InputError(f"{path}:{number}: '{words[0]}' is given twice")
        found[words[0]] = (int(words[1]), number)
    return found.get("sites", (None, None)), found.get("rows", (1, None))


def on_grid(value):
    steps = value / GRID_UM
    return round(steps) if abs(steps - round(steps)) < 1e-6 else None


def cell_area(name, lef_folder, cells):
    """Area in um2 from the LEF SIZE, which must agree with the stick file's sites and rows.

    A stick file without a sites line takes its width from its columns, and
    the LEF width must then be a whole number of sites.
    """
    lef = lef_folder / f"{name}.lef"
    try:
        width, height, size_line = sized_macro(lef, name)
    except LefError as error:
        hint = " (run 'make cells' first)" if not lef.exists() else ""
        raise InputError(f"{name}: {error}{hint}") from None

    stick = cells / name / f"{name}.stk"
    (sites, sites_line), (rows, rows_line) = stick_size(stick)
    for size, count, pitch, unit, line in ((width, sites, SITE_WIDTH, "sites", sites_line),
                                           (height, rows, ROW_HEIGHT, "rows", rows_line)):
        steps = on_grid(size)
        if steps is None:
            raise InputError(f"{lef}:{size_line}: SIZE {width:g} BY {height:g} of {name} is off the "
                             f"{GRID_UM * 1000:g} nm grid")
        if count is None:
            if steps % round(pitch / GRID_UM):
                raise InputError(f"{lef}:{size_line}: SIZE {width:g} BY {height:g} of {name} is no whole number "
                                 f"of {pitch:g} um {unit}, and {stick} gives none")
            continue
        if steps != round(count * pitch / GRID_UM):
            declared = f"{stick}:{line}" if line else f"{stick} (one row, by default)"
            raise InputError(f"{lef}:{size_line}: SIZE {width:g} BY {height:g} of {name} disagrees with "
                             f"{declared}, which gives {count} {unit} of {pitch:g} um ({count * pitch:g} um)")
    return round(width * height, 6)


def load_cell(name, extracted=EXTRACTED, lef_folder=LEF, cells=CELLS):
    import latch
    if latch.is_latch(name):
        return latch.load_latch(name, extracted, lef_folder, cells)
    module, inputs, outputs, functions = read_verilog(cells / name / f"{name}.v")
    if module != name:
        raise CharacterisationError(f"{name}: its Verilog defines module {module}")
    netlist = extracted / f"{name}.spice"
    ports = subckt_ports(netlist, name)
    unknown = [port for port in ports if port not in inputs + outputs and port not in SUPPLIES]
    missing = [port for port in inputs + outputs + list(SUPPLIES) if port not in ports]
    if unknown or missing:
        raise CharacterisationError(f"{name}: netlist ports {ports} do not match the Verilog "
                                    f"(unknown {unknown}, missing {missing})")
    return Cell(name, inputs, outputs, functions, ports, netlist, cell_area(name, lef_folder, cells))


def library_cells(config=CONFIG):
    """Cell names of the sign-off library."""
    text = read_input(config, "sign-off configuration")
    try:
        cells = tomllib.loads(text)["library"]["cells"]
    except tomllib.TOMLDecodeError as error:
        place = re.fullmatch(r"(.*) \(at line (\d+), column (\d+)\)", str(error))
        where = f"{config}:{place.group(2)}:{place.group(3)}: {place.group(1)}" if place else f"{config}: {error}"
        raise InputError(where) from None
    except (KeyError, TypeError):
        raise InputError(f"{config}: no cells list under [library]") from None
    if (not isinstance(cells, list) or not cells
            or not all(isinstance(name, str) and re.fullmatch(r"\w+", name) for name in cells)):
        raise InputError(f"{config}: [library] cells is not a list of cell names")
    return cells


# ----------------------------------------------------------------------------
# Arc decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    cell: Cell
    pin: str
    output: str
    state: tuple
    sense: str
    own: float = OWN_NS[0]

    @property
    def side(self):
        return dict(self.state)

    @property
    def name(self):
        return f"{self.pin} to {self.output} ({condition(self.side)})"

    @property
    def folder(self):
        return f"{self.cell.name}/{self.pin}_{self.output}_{label(self.side)}"


def timeline(slew, load, own=OWN_NS[0]):
    """Start of the second edge and end of the second window, in ns."""
    ramp = slew * RAMP_PER_SLEW
    settle = own + ramp + SETTLE_TAUS * DRIVE_KOHM * (load + 0.005)
    second = START_NS + ramp + settle
    return second, second + ramp + settle


def step_of(slew, load):
    """Print step, which ngspice also takes as its largest time step."""
    ramp = slew * RAMP_PER_SLEW
    edge = 2 * FAST_KOHM * (load + 0.002)
    return min(max(min(ramp / 20, edge / 10), STEP_NS[0]), STEP_NS[1])


def nodes(cell):
    return {port: SUPPLIES.get(port, port.lower()) for port in cell.ports}


def arc_deck(arc, corner, points):
    cell, vdd = arc.cell, corner.vdd
    node = nodes(cell)
    pin, out = node[arc.pin], node[arc.output]
    lines = [ngspice.header(corner, [cell.netlist]),
             ".param slew=0.1n load=1f second=2n",
             "v_vdd vdd 0 {vdd}",
             "v_vss vss 0 0",
             f"v_{arc.pin} {pin} 0 pwl(0 0 {START_NS}n 0 '{START_NS}n+slew*{RAMP_PER_SLEW:.9f}' {{vdd}}"
             f" second {{vdd}} 'second+slew*{RAMP_PER_SLEW:.9f}' 0)"]
    for name, level in arc.side.items():
        lines.append(f"v_{name} {node[name]} 0 {vdd * level}")
    lines.append(f"xdut {' '.join(node[port] for port in cell.ports)} {cell.name}")
    lines.append(f"c_load {out} 0 {{load}}")

    # input rise is edge r, input fall is edge f
    rising_output = arc.sense == "positive_unate"
    lines.append(".control")
    for k, (slew, load) in enumerate(points):
        second, stop = timeline(slew, load, arc.own)
        lines += [f"* point {k}: slew {slew:g} ns, load {load:g} pF",
                  f"alterparam slew={slew:.6g}n", f"alterparam load={load:.6g}p",
                  f"alterparam second={second:.6g}n", "reset",
                  f"tran {step_of(slew, load):.4g}n {stop + TAIL_NS:.6g}n"]
        edges = (("r", START_NS, second, "rise", rising_output), ("f", second, stop, "fall", not rising_output))
        for edge, begin, end, input_way, output_rises in edges:
            output_way = "rise" if output_rises else "fall"
            first, last = (0.2, 0.8) if output_rises else (0.8, 0.2)
            at = f"td={begin:.6g}n"
            lines += [
                f"meas tran delay_{edge}{k} trig v({pin}) val={vdd / 2:.6g} {at} {input_way}=1"
                f" targ v({out}) val={vdd / 2:.6g} {at} {output_way}=1",
                f"meas tran slew_{edge}{k} trig v({out}) val={first * vdd:.6g} {at} {output_way}=1"
                f" targ v({out}) val={last * vdd:.6g} {at} {output_way}=1",
                f"meas tran supply_{edge}{k} integ i(v_vdd) from={begin:.6g}n to={end:.6g}n",
                f"meas tran drive_{edge}{k} integ i(v_{arc.pin}) from={begin:.6g}n to={end:.6g}n",
                f"meas tran level_{edge}{k} find v({out}) at={end:.6g}n"]
    lines.append(".endc")
    return "\n".join(lines)


MEASURES = ("delay", "slew", "supply", "drive", "level")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:meas\s+tran\s+(\w+)\b.*\bfailed|error:\s*measure\s+(\w+))")


def point_name(measure, points):
    found = re.fullmatch(r"[a-z]+_([rf])(\d+)", measure)
    if not found or int(found.group(2)) >= len(points):
        return f"measure {measure}"
    slew, load = points[int(found.group(2))]
    edge = "input rise" if found.group(1) == "r" else "input fall"
    return f"point {found.group(2)} (slew {slew:g} ns, load {load:g} pF, {edge})"


def simulate_arc(arc, corner, points, runs=RUNS):
    """Per point and edge, every measure of the arc; any gap stops the run."""
    folder = Path(runs) / corner.name / arc.folder
    where = f"{arc.cell.name} {arc.name} at {corner.name}"
    (folder / "ngspice.txt").unlink(missing_ok=True)
    try:
        log = ngspice.run(f"{arc.cell.name} {arc.name} {corner.name}", arc_deck(arc, corner, points), folder)
    except SimulationError as error:
        text = (folder / "ngspice.txt").read_text() if (folder / "ngspice.txt").exists() else ""
        failed = FAILED_MEASURE.search(text)
        if failed:
            raise CharacterisationError(f"{where}: measure failed at "
                                        f"{point_name(failed.group(1) or failed.group(2), points)}") from error
        done = len(re.findall(r"(?im)^\s*level_f\d+\s*=", text))
        at = f" after {done} of {len(points)} points" if text else ""
        raise CharacterisationError(f"{where}: ngspice run failed{at}: {error}") from error

    found = ngspice.values(log)
    results = {}
    for k in range(len(points)):
        for edge in "rf":
            for measure in MEASURES:
                name = f"{measure}_{edge}{k}"
                printed = found.get(name, [])
                if len(printed) != 1:
                    raise CharacterisationError(f"{where}: measure {name} printed {len(printed)} values "
                                                f"at {point_name(name, points)}")
                results[name] = printed[0]
    return results


def unsettled(arc, corner, points, results):
    """The first point and edge whose output has not reached its rail, if any."""
    rising_output = arc.sense == "positive_unate"
    for edge, output_rises in (("r", rising_output), ("f", not rising_output)):
        for k in range(len(points)):
            name = f"level_{edge}{k}"
            if abs(results[name] - (corner.vdd if output_rises else 0.0)) > SETTLE_LEVEL * corner.vdd:
                return name
    return None


def simulate_settled(arc, corner, points, runs=RUNS):
    """The arc and its measures, at the first own-delay allowance that settles."""
    for own in OWN_NS:
        arc = replace(arc, own=own)
        try:
            results = simulate_arc(arc, corner, points, runs)
        except CharacterisationError:
            if own == OWN_NS[-1]:
                raise
            continue
        if unsettled(arc, corner, points, results) is None or own == OWN_NS[-1]:
            return arc, results
    return arc, results


@dataclass
class Edge:
    delay: list
    slew: list
    energy: list
    charge: list


def reduce_arc(arc, corner, points, results, supply):
    """Per output direction, delay and slew in ns, energy in pJ, input charge in pC.

    supply holds the static power drawn from VDD per input state, in pW.
    """
    vdd = corner.vdd
    where = f"{arc.cell.name} {arc.name} at {corner.name}"
    low, high = (supply[tuple({**arc.side, arc.pin: level}[name] for name in arc.cell.inputs)] for level in (0, 1))
    rising_output = arc.sense == "positive_unate"
    edges = {}
    for edge, output_rises in (("r", rising_output), ("f", not rising_output)):
        delay, slew, energy, charge = [], [], [], []
        for k, (_, load) in enumerate(points):
            value = {measure: results[f"{measure}_{edge}{k}"] for measure in MEASURES}
            settled = vdd if output_rises else 0.0
            if abs(value["level"] - settled) > SETTLE_LEVEL * vdd:
                raise CharacterisationError(f"{where}: output at {value['level']:.4g} V, not settled, "
                                            f"at {point_name(f'level_{edge}{k}', points)}")
            if value["delay"] <= 0 or value["slew"] <= 0:
                raise CharacterisationError(f"{where}: delay {value['delay']:.4g} s and slew "
                                            f"{value['slew']:.4g} s at {point_name(f'delay_{edge}{k}', points)}")
            second, stop = timeline(*points[k], arc.own)
            window = (second - START_NS if edge == "r" else stop - second) * 1e-9
            supplied = -vdd * value["supply"] - (low + high) / 2 * 1e-12 * window
            if output_rises:
                supplied -= load * 1e-12 * vdd ** 2
            delay.append(value["delay"] * 1e9)
            slew.append(value["slew"] * 1e9)
            energy.append(supplied * 1e12)
            charge.append((-value["drive"] if edge == "r" else value["drive"]) * 1e12)
        edges["rise" if output_rises else "fall"] = Edge(delay, slew, energy, charge)
    return edges


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def leakage_deck(cell, corner, states):
    node = nodes(cell)
    lines = [ngspice.header(corner, [cell.netlist]), "v_vdd vdd 0 {vdd}", "v_vss vss 0 0"]
    lines += [f".param level_{name}=0" for name in cell.inputs]
    lines += [f"v_{name} {node[name]} 0 {{level_{name}*vdd}}" for name in cell.inputs]
    lines.append(f"xdut {' '.join(node[port] for port in cell.ports)} {cell.name}")

    # current delivered by each source, in pA
    lines.append(".control")
    for k, state in enumerate(states):
        lines += [f"alterparam level_{name}={level}" for name, level in state.items()]
        lines += ["reset", "op"]
        for source in ["vdd", *cell.inputs]:
            lines += [f"let drawn_{source}_{k} = -i(v_{source})*1e12", f"print drawn_{source}_{k}"]
    lines.append(".endc")
    return "\n".join(lines)


def simulate_leakage(cell, corner, runs=RUNS):
    """Static power in pW for every input state, drawn from VDD alone and in all.

    The total is the power delivered by every source away from 0 V, which is
    VDD and each input held high, because gate leakage of the LV devices
    flows from a high input as well.
    """
    states = [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    where = f"{cell.name} leakage at {corner.name}"
    try:
        log = ngspice.run(f"{cell.name} leakage {corner.name}", leakage_deck(cell, corner, states),
                          Path(runs) / corner.name / cell.name / "leakage")
    except SimulationError as error:
        raise CharacterisationError(f"{where}: ngspice run failed: {error}") from error
    found = ngspice.values(log)

    supply, total = {}, {}
    for k, state in enumerate(states):
        drawn = {}
        for source in ["vdd", *cell.inputs]:
            printed = found.get(f"drawn_{source.lower()}_{k}", [])
            if len(printed) != 1:
                raise CharacterisationError(f"{where}: state {condition(state)} printed {len(printed)} "
                                            f"currents for {source}")
            drawn[source] = printed[0]
        levels = {"vdd": 1, **state}
        power = sum(corner.vdd * levels[source] * current for source, current in drawn.items())
        if power <= 0:
            raise CharacterisationError(f"{where}: state {condition(state)} dissipates {power:.4g} pW "
                                        f"(currents {drawn} pA)")
        supply[tuple(state.values())] = corner.vdd * drawn["vdd"]
        total[tuple(state.values())] = power
    return supply, total


# ----------------------------------------------------------------------------
# Merging side states
# ----------------------------------------------------------------------------

def pick_worst(edges):
    """Per entry, the largest value over the side states.

    A slew taken from the slowest state alone would jump where two states
    trade places, and interpolation across the jump misses both.
    """
    return Edge(*([max(values) for values in zip(*(getattr(edge, field) for edge in edges))]
                  for field in ("delay", "slew", "energy", "charge")))


def merge(simulated):
    """One timing group per sense, worst over its side states.

    A pin of one sense takes no when. A pin of both senses (xor) gets a
    conditional group per sense and no non-unate group, because the largest
    of two crossing delays bends between grid points and misses by more
    than 5% there.
    """
    senses = sorted({arc.sense for arc, _ in simulated}, key=["positive_unate", "negative_unate"].index)
    groups = []
    for sense in senses:
        own = [(arc, edges) for arc, edges in simulated if arc.sense == sense]
        when = None if len(senses) == 1 else "|".join(
            f"({condition(arc.side)})" if len(own) > 1 else condition(arc.side) for arc, _ in own)
        merged = {way: pick_worst([edges[way] for _, edges in own]) for way in ("rise", "fall")}
        groups.append((sense, when, merged))
    return groups


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def library_name(corner):
    temperature = f"{corner.temp:g}".replace("-", "m")
    return f"usted_{corner.name}_{corner.vdd:.2f}V_{temperature}C".replace(".", "p")


def number(value):
    return f"{value:.6g}"


def indices(grid):
    return (f'index_1 ("{", ".join(number(s) for s in grid.slews)}");',
            f'index_2 ("{", ".join(number(c) for c in grid.loads)}");')


def table_text(kind, template, grid, values, indent):
    pad = " " * indent
    rows = [values[k * len(grid.loads):(k + 1) * len(grid.loads)] for k in range(len(grid.slews))]
    lines = [f"{pad}{kind} ({template}) {{"]
    lines += [f"{pad}  {line}" for line in indices(grid)]
    lines.append(f"{pad}  values ( \\")
    for r, row in enumerate(rows):
        tail = ", \\" if r < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(number(v) for v in row)}"{tail}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def header_text(corner, grid):
    import latch
    name = library_name(corner)
    slew_index, load_index = indices(grid)
    constraint_index = ", ".join(number(s) for s in latch.CONSTRAINT_SLEWS)
    return f"""/*
 * {name}.lib
 * Generated by char/characterise.py from build/extracted/*.spice; do not edit.
 *
 * Corner {corner.section}, {corner.vdd:.2f} V, {corner.temp:g} C, ngspice with the kit's cornerMOSlv.lib.
 * Driver waveform: a straight ramp from rail to rail whose 20% to 80% time
 * is the table's input slew, so the full ramp lasts slew / 0.6.
 * Delays are taken at 50% of VDD and slews from 20% to 80%.
 * Energies are drawn from VDD per output transition, less the static power
 * drawn from VDD and, on a rising output, less the load's C * VDD^2.
 * Leakage is the static power delivered by VDD and by every input held
 * high, in each input state.
 *
 * TED latch: the setup to falling CLK is the latest D edge for which Q
 * takes the new value and ERROR is above 90% of VDD at falling CLK; the
 * hold is the earliest D edge after falling CLK for which Q keeps its value
 * and ERROR stays below 10%; the setup to rising CLK is the latest D edge
 * that raises no ERROR (negative: D may arrive that long after rising CLK).
 * The setups are tables over D's transition, taken with CLK's smallest, and
 * the hold a table over CLK's, taken with D's smallest, where each is
 * longest, so that they hold for every transition of the other pin. They hold
 * a load of {latch.CONSTRAINT_LOAD:g} pF on Q and ERROR and are the passing side of a bisection.
 * The latch's D and CLK carry the energy of an edge that switches no
 * output, D's while CLK is low. Q's energy from D is that of the whole D
 * edge with ERROR already set; ERROR's from D, Q's from CLK and ERROR's
 * from CLK are the energy beyond that of the same edge without them.
 */
library ({name}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {corner.temp:g};
  nom_voltage : {corner.vdd:g};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : {number(grid.slews[-1])};
  default_max_capacitance : {number(grid.loads[-1])};
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.002;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  voltage_map (VDD, {corner.vdd:g});
  voltage_map (VSS, 0);
  operating_conditions ({name}) {{
    process : 1;
    temperature : {corner.temp:g};
    voltage : {corner.vdd:g};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_template_7x7) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    {slew_index}
    {load_index}
  }}
  power_lut_template (energy_template_7x7) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    {slew_index}
    {load_index}
  }}
  power_lut_template (passive_energy_template_7) {{
    variable_1 : input_transition_time;
    {slew_index}
  }}
  lu_table_template ({latch.constraint_template("data")}) {{
    variable_1 : {latch.TEMPLATE_VARIABLES["data"]};
    index_1 ("{constraint_index}");
  }}
  lu_table_template ({latch.constraint_template("clock")}) {{
    variable_1 : {latch.TEMPLATE_VARIABLES["clock"]};
    index_1 ("{constraint_index}");
  }}
"""


def cell_text(cell, grid, leakage, arcs, capacitance):
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(cell.area)};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};"]
    for levels, power in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(power)};",
                  f'      when : "{condition(dict(zip(cell.inputs, levels)))}";', "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]

    for pin in cell.inputs:
        rise, fall = capacitance[pin]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_transition : {number(grid.slews[-1])};",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", "    }"]

    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{liberty_function(cell.functions[output])}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {number(grid.loads[-1])};"]
        for pin, groups in arcs[output]:
            for sense, when, edges in groups:
                lines += ["      timing () {", f'        related_pin : "{pin}";',
                          f"        timing_sense : {sense};", "        timing_type : combinational;"]
                if when:
                    lines.append(f'        when : "{when}";')
                for kind, way, field in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                         ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
                    lines += table_text(kind, "delay_template_7x7", grid, getattr(edges[way], field), 8)
                lines.append("      }")
        for pin, groups in arcs[output]:
            for sense, when, edges in groups:
                lines += ["      internal_power () {", f'        related_pin : "{pin}";']
                if when:
                    lines.append(f'        when : "{when}";')
                lines += table_text("rise_power", "energy_template_7x7", grid, edges["rise"].energy, 8)
                lines += table_text("fall_power", "energy_template_7x7", grid, edges["fall"].energy, 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def plan(cell):
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            states = cell.side_states(pin, output)
            if not states:
                raise CharacterisationError(f"{cell.name}: {output} does not depend on {pin}")
            arcs += [Arc(cell, pin, output, tuple(state.items()), sense) for state, sense in states]
    return arcs


def input_capacitance(simulated, pin, reference, vdd):
    """Rise and fall capacitance in pF, charge over swing, in the pin's hungriest side state."""
    rise = fall = 0.0
    for arc, edges in simulated:
        if arc.pin != pin:
            continue
        follows = arc.sense == "positive_unate"
        rise = max(rise, edges["rise" if follows else "fall"].charge[reference])
        fall = max(fall, edges["fall" if follows else "rise"].charge[reference])
    if rise <= 0 or fall <= 0:
        raise CharacterisationError(f"{arc.cell.name}: pin {pin} drew charge {rise:.4g} and {fall:.4g} pC")
    return rise / vdd, fall / vdd


def characterise(cells, corner, grid=GRID, runs=RUNS, workers=None):
    """Simulates every arc and leakage state of the cells; returns the Liberty text."""
    if len(grid.slews) < 2 or len(grid.loads) < 2:
        raise CharacterisationError("an index grid needs at least two points on each axis")
    if workers is not None and workers < 1:
        raise CharacterisationError(f"{workers} workers cannot run a simulation")
    points = grid.points()
    reference = min(REFERENCE[0], len(grid.slews) - 1) * len(grid.loads) + min(REFERENCE[1], len(grid.loads) - 1)

    # one ngspice run per leakage set and per arc state; a latch has runs of its own
    import latch
    latches = [cell for cell in cells if isinstance(cell, latch.Latch)]
    gates = [cell for cell in cells if not isinstance(cell, latch.Latch)]
    # the latch's runs are the longest, so they go first
    jobs = [("latch", job) for cell in latches for job in latch.jobs(cell)]
    jobs += [("leakage", cell) for cell in gates] + [("arc", arc) for cell in gates for arc in plan(cell)]

    def work(job):
        kind, item = job
        if kind == "leakage":
            return simulate_leakage(item, corner, runs)
        if kind == "latch":
            return latch.work(item, corner, grid, runs)
        return simulate_settled(item, corner, points, runs)

    done = list(zip(jobs, ngspice.pool_map(work, jobs, workers)))
    latch_done = {item: result for (kind, item), result in done if kind == "latch"}

    lines = header_text(corner, grid).splitlines()
    for cell in cells:
        if isinstance(cell, latch.Latch):
            lines += latch.liberty_lines(cell, corner, grid, latch_done)
            continue
        supply, leakage = next(result for (kind, item), result in done if kind == "leakage" and item is cell)
        simulated = [(arc, reduce_arc(arc, corner, points, result, supply))
                     for (kind, item), (arc, result) in ((job, outcome) for job, outcome in done
                                                         if job[0] == "arc")
                     if item.cell is cell]
        arcs = {output: [(pin, merge([(arc, edges) for arc, edges in simulated
                                      if arc.pin == pin and arc.output == output]))
                         for pin in cell.inputs]
                for output in cell.outputs}
        capacitance = {pin: input_capacitance(simulated, pin, reference, corner.vdd) for pin in cell.inputs}
        lines += cell_text(cell, grid, leakage, arcs, capacitance)
    lines.append("}")
    return "\n".join(lines) + "\n"


def worker_count(word):
    try:
        count = int(word)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"needs a whole number of at least 1, not '{word}'")
    return count


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterise USTED cells into a Liberty library.")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--cells", nargs="+", help="cells to characterise (default: the sign-off library's)")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration that lists the cells")
    parser.add_argument("--out", default=str(OUT), help="folder for the Liberty file")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs")
    parser.add_argument("--workers", type=worker_count, help="parallel ngspice runs (default: nproc)")
    options = parser.parse_args(arguments)

    # nproc, which honours taskset where os.cpu_count() does not
    workers = options.workers or len(os.sched_getaffinity(0))

    # exit 2 for input that cannot be used, 1 for a failed characterisation
    corner = CORNERS[options.corner]
    try:
        cells = [load_cell(name) for name in (options.cells or library_cells(Path(options.config)))]
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    try:
        text = characterise(cells, corner, runs=options.runs, workers=workers)
    except (CharacterisationError, SimulationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    path = out / f"{library_name(corner)}.lib"
    try:
        out.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        print(f"characterise: cannot write {path}: {error.strerror or error}", file=sys.stderr)
        return 1
    print(f"characterise: {len(cells)} cells at {corner.name} written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
