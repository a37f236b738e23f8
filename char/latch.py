# ----------------------------------------------------------------------------
# latch.py    TED latch arcs, constraints, leakage and Liberty
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import ngspice
from characterise import (CELLS, EXTRACTED, LEF, RAMP_PER_SLEW, REFERENCE, RUNS, SETTLE_LEVEL, SETTLE_TAUS,
                          START_NS, TAIL_NS, CharacterisationError, cell_area, number, step_of, subckt_ports,
                          table_text)
from ngspice import SimulationError

# Latches by name, with their data, clock, output and error pins
LATCHES = {"usted_tedl_1": ("D", "CLK", "Q", "ERROR")}

# Allowance for the CLK to CLKd chain and the precharge of K after each
# clock edge, in ns. An arc that has not settled runs again with the next.
OWN_NS = (1.0, 4.0)

# Pessimistic output resistances in kohm for the settling windows. ERROR's
# fall waits on the precharge of K and on inverter 6's narrow NMOS before
# its output stage moves, so its window is taken five times Q's.
Q_KOHM = 8.0
ERROR_KOHM = 40.0

# Edges that belong to no arc have this 20% to 80% time
FIXED_SLEW = 0.035

# An edge is flagged when ERROR is above 90% of VDD at falling CLK, and
# raises no ERROR while ERROR stays below 10%, as in the detection bench.
HIGH_LEVEL = 0.9
LOW_LEVEL = 0.1

# Each constraint is a table over the 20% to 80% time of one pin, at five
# of the library's slew index points from the smallest to the largest
# transition that the files allow, taken with the other pin at the
# transition where the constraint is longest, so that it holds for every
# transition of the other pin. The setups to falling and to
# rising CLK grow as D's transition grows and are longest with CLK's
# smallest; the hold grows as CLK's grows and is longest with D's smallest
# (the study "TED latch constraints against the transitions of D and CLK"
# gives the searches over both). All hold one load on Q and on ERROR, that
# of two row cell inputs and a short wire: the setup grows with ERROR's
# load, because ERROR's rise to 90% of VDD slows, while the hold and the
# setup to rising CLK do not move with it (same study).
CONSTRAINT_SLEWS = (0.015, 0.075, 0.32, 0.65, 1.3)
CONSTRAINT_LOAD = 0.008
TABLE_PIN = {"setup": "data", "hold": "clock", "quiet": "data"}

# Constraint searches: a coarse sweep, then halvings of its failing step
COARSE_POINTS = 8
HALVINGS = 8

# Every table entry after the first is searched from a bracket about the
# value that its neighbours predict: halvings down to HINT_RESOLUTION_NS,
# and a trial of any end of the bracket that no halving tried. A bracket
# that does not hold the boundary fails, and the entry is searched again
# from the full sweep. The bracket's half-width is
# - next to one searched entry: half the change of the ramp between the
#   two transitions, and HINT_MARGIN_NS, as far as an edge's start moves;
# - after two entries in a line: from the last entry to the straight line
#   through both, and HINT_MARGIN_NS beyond each;
# - inside the table: the sum of the two neighbours less their common
#   neighbour, HINT_PLANE_NS and HINT_PLANE_SHARE of the two changes.
# The falling D's table follows the rising D's, which is searched first:
# - its first entry: the rising D's, and HINT_SENSE_NS;
# - along an edge: the last entry moved as the rising D's table moves
#   there, HINT_PLANE_NS and HINT_SENSE_SHARE of that move.
HINT_RESOLUTION_NS = 0.002
HINT_MARGIN_NS = 0.01
HINT_PLANE_NS = 0.004
HINT_PLANE_SHARE = 0.02
HINT_SENSE_NS = 0.12
HINT_SENSE_SHARE = 0.25


# The latch's runs hold long quiet stretches between edges, so the time step
# is left to the truncation error, with tighter tolerances and a largest
# step of 50 ps. Against a fixed print step this moved delays by under 1%
# and slews by under 2.5% at tt, at a third of the run time.
OPTIONS = ".options reltol=1e-4 trtol=1"
LARGEST_STEP_NS = 0.05

# At loads up to SMALL_LOAD_PF the output node holds less charge than
# ngspice's default charge tolerance (1e-14 C), so the truncation error
# does not bound the step across the output's edge and steps of 50 ps
# lengthen its slew: by 6.6% at 1 fF, 1.3 ns, tt. Those points run in decks
# of their own with a charge tolerance of 1e-16 C, which held every slew
# there within 0.4% of runs with steps of at most 1 ps, at twice the run time.
SMALL_LOAD_PF = 0.0035
SMALL_OPTIONS = ".options reltol=1e-4 trtol=1 chgtol=1e-16"
ARC_PARTS = ("small", "large")


def tran_line(step, stop):
    return f"tran {step:.4g}n {stop:.6g}n 0 {max(step, LARGEST_STEP_NS):.4g}n"


class LatchError(CharacterisationError):
    pass


@dataclass(frozen=True)
class Latch:
    name: str
    data: str
    clock: str
    output: str
    error: str
    ports: tuple
    netlist: Path
    area: float

    @property
    def inputs(self):
        return [self.data, self.clock]

    @property
    def outputs(self):
        return [self.output, self.error]


def is_latch(name):
    return name in LATCHES


def load_latch(name, extracted=EXTRACTED, lef_folder=LEF, cells=CELLS):
    data, clock, output, error = LATCHES[name]
    model = cells / name / f"{name}.v"
    if not model.exists():
        raise LatchError(f"{name}: Verilog model {model} not found")
    text = model.read_text()
    declared = {word: kind for kind, names in re.findall(r"(?m)^\s*(input|output)\s+([\w\s,]+);", text)
                for word in re.split(r"[\s,]+", names.strip())}
    expected = {data: "input", clock: "input", output: "output", error: "output"}
    if declared != expected:
        raise LatchError(f"{name}: {model} declares {declared}, not {expected}")
    netlist = extracted / f"{name}.spice"
    ports = subckt_ports(netlist, name)
    if sorted(ports) != sorted([data, clock, output, error, "VDD", "VSS"]):
        raise LatchError(f"{name}: netlist ports {ports} are not {data} {clock} {output} {error} VDD VSS")
    return Latch(name, data, clock, output, error, tuple(ports), netlist, cell_area(name, lef_folder, cells))


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

@dataclass
class Window:
    name: str
    pin: str
    pin_rises: bool
    begin: float
    end: float
    output: str = None
    output_rises: bool = None


class Sequence:
    """Edges of D and CLK in time order, and the windows to be measured.

    CLK is high at the operating point, so that the latch is transparent
    and Q takes D's first level. K is undecided there, and the first CLK
    fall precharges it, so every sequence starts with that fall.
    """

    def __init__(self, latch, data, own):
        self.latch = latch
        self.own = own
        self.time = START_NS
        self.levels = {latch.data: data, latch.clock: 1}
        self.points = {latch.data: [(0.0, data)], latch.clock: [(0.0, 1)]}
        self.windows = []

    def edge(self, pin, slew):
        ramp = slew * RAMP_PER_SLEW
        level = 1 - self.levels[pin]
        self.points[pin] += [(self.time, self.levels[pin]), (self.time + ramp, level)]
        self.levels[pin] = level
        return self.time, ramp

    def wait(self, time):
        self.time += time

    def step(self, pin, slew, settle, name=None, output=None, output_rises=None):
        begin, ramp = self.edge(pin, slew)
        end = begin + ramp + settle
        if name:
            self.windows.append(Window(name, pin, self.levels[pin] == 1, begin, end, output, output_rises))
        self.time = end
        return begin, end


def settle(own, load, kohm):
    return own + SETTLE_TAUS * kohm * (load + 0.005)


def data_to_q(latch, slew, load, own):
    """Transparent latch: D edges after ERROR was set, and D edges while opaque."""
    sequence = Sequence(latch, 0, own)
    data, clock, q = latch.data, latch.clock, latch.output
    quiet = settle(own, load, Q_KOHM)
    sequence.step(clock, FIXED_SLEW, own)
    sequence.step(data, slew, quiet, "pr")
    sequence.step(data, slew, quiet, "pf")
    sequence.step(clock, FIXED_SLEW, own)
    sequence.step(data, slew, quiet)
    sequence.step(data, slew, quiet)
    sequence.step(data, slew, quiet, "r", q, True)
    sequence.step(data, slew, quiet, "f", q, False)
    return sequence


def clock_to_q(latch, slew, load, own):
    """D changed while the latch is opaque; rising CLK passes it to Q."""
    sequence = Sequence(latch, 0, own)
    data, clock, q = latch.data, latch.clock, latch.output
    quiet = settle(own, load, Q_KOHM)
    sequence.step(clock, slew, own)
    sequence.step(data, FIXED_SLEW, own)
    sequence.step(clock, slew, quiet, "r", q, True)
    sequence.step(clock, slew, own)
    sequence.step(data, FIXED_SLEW, own)
    sequence.step(clock, slew, quiet, "f", q, False)
    return sequence


def data_to_error(latch, slew, load, own):
    """A D edge of each sense in the watch phase sets ERROR (windows ar, af);
    the same edges with ERROR already set (br, bf) give the energy that is
    not ERROR's."""
    sequence = Sequence(latch, 0, own)
    data, clock, error = latch.data, latch.clock, latch.error
    rise = settle(own, load, Q_KOHM)
    fall = settle(own, load, ERROR_KOHM)
    sequence.step(clock, FIXED_SLEW, fall)
    sequence.step(clock, FIXED_SLEW, own)
    sequence.step(data, slew, rise, "ar", error, True)
    sequence.step(data, slew, own, "bf")
    sequence.step(data, slew, own, "br")
    sequence.step(clock, FIXED_SLEW, own + fall)
    sequence.step(clock, FIXED_SLEW, own)
    sequence.step(data, slew, rise, "af", error, True)
    return sequence


def clock_to_error(latch, slew, load, own):
    """Falling CLK clears ERROR after D rose (e1) and after D fell (e0);
    CLK edges with nothing else switching (cr, cf) close the run."""
    sequence = Sequence(latch, 0, own)
    data, clock, error = latch.data, latch.clock, latch.error
    rise = settle(own, load, Q_KOHM)
    fall = settle(own, load, ERROR_KOHM)
    sequence.step(clock, slew, fall)
    sequence.step(clock, slew, own)
    sequence.step(data, FIXED_SLEW, rise)
    sequence.step(clock, slew, own + fall, "e1", error, False)
    sequence.step(clock, slew, own)
    sequence.step(data, FIXED_SLEW, rise)
    sequence.step(clock, slew, own + fall, "e0", error, False)
    sequence.step(clock, slew, own, "cr")
    sequence.step(clock, slew, own, "cf")
    return sequence


KINDS = {"dq": data_to_q, "cq": clock_to_q, "de": data_to_error, "ce": clock_to_error}


# ----------------------------------------------------------------------------
# Arc decks
# ----------------------------------------------------------------------------

def node(port):
    return {"VDD": "vdd", "VSS": "vss"}.get(port, port.lower())


def instance(latch):
    return f"xdut {' '.join(node(port) for port in latch.ports)} {latch.name}"


def loads_of(kind, latch):
    """The output that carries the index load; the other is left open."""
    return latch.output if kind in ("dq", "cq") else latch.error


def pwl(pin, points, name):
    """A source whose corner times are the parameters NAMEj."""
    words = []
    for j, (_, level) in enumerate(points):
        time = "0" if j == 0 else f"{{{name}{j}}}"
        words += [time, f"{{{level}*vdd}}"]
    return f"v_{pin.lower()} {node(pin)} 0 pwl({' '.join(words)})"


def measures(window, vdd, k):
    half = f"{vdd / 2:.6g}"
    way = "rise" if window.pin_rises else "fall"
    at = f"td={window.begin:.6g}n"
    name = f"{window.name}{k}"
    lines = [f"meas tran supply_{name} integ i(v_vdd) from={window.begin:.6g}n to={window.end:.6g}n",
             f"meas tran drive_{name} integ i(v_{window.pin.lower()}) from={window.begin:.6g}n "
             f"to={window.end:.6g}n"]
    if window.output:
        out = node(window.output)
        output_way = "rise" if window.output_rises else "fall"
        first, last = (0.2, 0.8) if window.output_rises else (0.8, 0.2)
        lines += [f"meas tran delay_{name} trig v({node(window.pin)}) val={half} {at} {way}=1"
                  f" targ v({out}) val={half} {at} {output_way}=1",
                  f"meas tran slew_{name} trig v({out}) val={first * vdd:.6g} {at} {output_way}=1"
                  f" targ v({out}) val={last * vdd:.6g} {at} {output_way}=1",
                  f"meas tran level_{name} find v({out}) at={window.end:.6g}n"]
    return lines


def part_points(points, part):
    """The grid points of one part of an arc's runs: those at the small loads, or the others."""
    return [point for point in points if (point[1] <= SMALL_LOAD_PF) == (part == "small")]


def arc_deck(latch, kind, corner, points, own, options=OPTIONS):
    sequences = [KINDS[kind](latch, slew, load, own) for slew, load in points]
    shape = sequences[0]
    lines = [ngspice.header(corner, [latch.netlist]), options, "v_vdd vdd 0 {vdd}", "v_vss vss 0 0",
             ".param load=1f"]
    for pin in latch.inputs:
        lines += [f".param t_{pin.lower()}{j}={j}n" for j in range(1, len(shape.points[pin]))]
        lines.append(pwl(pin, shape.points[pin], f"t_{pin.lower()}"))
    lines += [instance(latch), f"c_load {node(loads_of(kind, latch))} 0 {{load}}", ".control"]
    for k, ((slew, load), sequence) in enumerate(zip(points, sequences)):
        lines += [f"* point {k}: slew {slew:g} ns, load {load:g} pF", f"alterparam load={load:.6g}p"]
        for pin in latch.inputs:
            lines += [f"alterparam t_{pin.lower()}{j}={time:.6g}n"
                      for j, (time, _) in enumerate(sequence.points[pin]) if j]
        lines += ["reset", tran_line(step_of(slew, load), sequence.time + TAIL_NS)]
        for window in sequence.windows:
            lines += measures(window, corner.vdd, k)
    lines.append(".endc")
    return "\n".join(lines), sequences


def simulate_arc(latch, kind, corner, points, runs, own, part="large"):
    folder = Path(runs) / corner.name / latch.name / f"{kind}_{part}"
    deck, sequences = arc_deck(latch, kind, corner, points, own, SMALL_OPTIONS if part == "small" else OPTIONS)
    where = f"{latch.name} {kind} arcs at {corner.name}"
    try:
        log = ngspice.run(f"{latch.name} {kind} {corner.name}", deck, folder)
    except SimulationError as error:
        raise LatchError(f"{where}: {error}") from error
    found = ngspice.values(log)
    results = []
    for k, sequence in enumerate(sequences):
        point = {}
        for window in sequence.windows:
            names = ["supply", "drive"] + (["delay", "slew", "level"] if window.output else [])
            for measure in names:
                printed = found.get(f"{measure}_{window.name}{k}", [])
                if len(printed) != 1:
                    raise LatchError(f"{where}: measure {measure}_{window.name}{k} printed {len(printed)} "
                                     f"values at point {k} (slew {points[k][0]:g} ns, load {points[k][1]:g} pF)")
                point[f"{measure}_{window.name}"] = printed[0]
        results.append(point)
    return sequences, results


def unsettled(sequences, results, vdd):
    for k, (sequence, point) in enumerate(zip(sequences, results)):
        for window in sequence.windows:
            if window.output:
                target = vdd if window.output_rises else 0.0
                if abs(point[f"level_{window.name}"] - target) > SETTLE_LEVEL * vdd:
                    return k, window.name
    return None


def simulate_settled(latch, kind, corner, points, runs, part="large"):
    for own in OWN_NS:
        sequences, results = simulate_arc(latch, kind, corner, points, runs, own, part)
        late = unsettled(sequences, results, corner.vdd)
        if late is None:
            return sequences, results
    k, name = late
    raise LatchError(f"{latch.name} {kind} arcs at {corner.name}: output of window {name} not settled at "
                     f"point {k} (slew {points[k][0]:g} ns, load {points[k][1]:g} pF) with {OWN_NS[-1]:g} ns "
                     f"of own allowance")


# ----------------------------------------------------------------------------
# Constraint searches
# ----------------------------------------------------------------------------

# Each search holds one side of its boundary passing and the other failing,
# in ns of the D edge after the clock edge (50% to 50%). The result is the
# passing side after the halvings.
CONSTRAINTS = ("setup", "hold", "quiet")


def constraint_sequence(latch, which, sense, own, data_slew, clock_slew, load):
    """Times in ns of one cycle: the clock edge the D edge is placed against,
    and the latest end of the cycle. D starts at the other level from sense."""
    ramp = clock_slew * RAMP_PER_SLEW
    data_ramp = data_slew * RAMP_PER_SLEW
    fall = settle(own, load, ERROR_KOHM)
    quiet = settle(own, load, Q_KOHM)
    high = 4 * own + data_ramp
    first_fall = START_NS
    rise = first_fall + ramp + own + fall + data_ramp
    clock_fall = rise + ramp + high
    end = clock_fall + ramp + 2 * own + max(quiet, fall) + data_ramp
    return {"rise": rise, "fall": clock_fall, "end": end, "ramp": ramp, "data_ramp": data_ramp, "high": high}


def bounds(which, times, own):
    """(passing arrival, failing arrival) for the coarse sweep, in ns after the clock edge's 50%."""
    high = times["high"]
    if which == "setup":
        return -high / 2, own / 2
    if which == "hold":
        return 2 * own, -own / 2
    return -own / 2, high / 2


def trial_lines(latch, which, sense, times, vdd):
    """Control lines that simulate the arrival in $arrival (ns) and set ok.

    The state lives in variables, because each tran opens a plot of its own
    and the vectors of the one before are out of reach.
    """
    half = vdd / 2
    ramp = times["ramp"]
    against = times["fall"] if which in ("setup", "hold") else times["rise"]
    crossing = against + ramp / 2
    q, error = node(latch.output), node(latch.error)
    lines = [f"let start_at = ({crossing:.6g} + $arrival - {times['data_ramp'] / 2:.6g})*1e-9",
             "alterparam t_edge = $&start_at", "reset", tran_line(times["step"], times["end"] + TAIL_NS),
             f"meas tran q_end find v({q}) at={times['end']:.6g}n"]
    if which == "setup":
        lines += [f"meas tran error_at find v({error}) at={crossing:.6g}n",
                  f"let ok = (error_at gt {HIGH_LEVEL * vdd:.6g}) & ((q_end gt {half:.6g}) eq {sense})"]
    elif which == "hold":
        lines += [f"meas tran error_peak max v({error}) from={times['fall']:.6g}n to={times['end']:.6g}n",
                  f"let ok = (error_peak lt {LOW_LEVEL * vdd:.6g}) & ((q_end gt {half:.6g}) eq {1 - sense})"]
    else:
        lines += [f"meas tran error_peak max v({error}) from={times['rise']:.6g}n to={times['end']:.6g}n",
                  f"let ok = error_peak lt {LOW_LEVEL * vdd:.6g}"]
    return lines


def verdict(lines, indent):
    pad = " " * indent
    return [pad + line for line in lines]


def constraint_deck(latch, which, sense, corner, own, data_slew, clock_slew, load, hint=None):
    """The search deck of one entry; hint is a (passing, failing) bracket of arrivals, or None for the
    full sweep."""
    times = constraint_sequence(latch, which, sense, own, data_slew, clock_slew, load)
    times["step"] = step_of(min(data_slew, clock_slew), load)
    ramp = times["ramp"]
    start = 1 - sense
    clock = [(0, 1), (START_NS, 1), (START_NS + ramp, 0), (times["rise"], 0), (times["rise"] + ramp, 1),
             (times["fall"], 1), (times["fall"] + ramp, 0)]
    clock_words = " ".join(f"{time:.6g}n {{{level}*vdd}}" for time, level in clock)
    good, bad = bounds(which, times, own)
    name = f"{which}_{'rise' if sense else 'fall'}"
    trial = trial_lines(latch, which, sense, times, corner.vdd)
    lines = [ngspice.header(corner, [latch.netlist]), OPTIONS, "v_vdd vdd 0 {vdd}", "v_vss vss 0 0",
             f"v_{latch.clock.lower()} {node(latch.clock)} 0 pwl({clock_words})",
             f".param t_edge={START_NS * 1e-9:.6g}",
             f"v_{latch.data.lower()} {node(latch.data)} 0 pwl(0 {{{start}*vdd}} {{t_edge}} {{{start}*vdd}}"
             f" {{t_edge+{times['data_ramp'] * 1e-9:.6g}}} {{{sense}*vdd}})",
             instance(latch),
             f"c_q {node(latch.output)} 0 {load:.6g}p", f"c_error {node(latch.error)} 0 {load:.6g}p",
             ".control"]
    if hint is not None:
        return "\n".join(lines + hinted_lines(name, trial, *hint) + [".endc"])
    lines += ["* the passing side must pass",
              f"set good = {good:.6g}", f"set bad = {bad:.6g}", f"set arrival = {good:.6g}"]
    lines += trial
    lines += ["if ok eq 0", f"  echo \"error: {name} fails at its passing bound\"", "  quit 1", "end",
              "* coarse sweep towards the failing side",
              "set found = 0", "set k = 1",
              f"repeat {COARSE_POINTS - 1}",
              "  if $found eq 0",
              f"    let next = {good:.6g} + ({bad - good:.6g})*$k/{COARSE_POINTS - 1}",
              "    set arrival = \"$&next\""]
    lines += verdict(trial, 4)
    lines += ["    if ok", "      set good = \"$arrival\"", "    else", "      set bad = \"$arrival\"",
              "      set found = 1", "    end", "    let next = $k + 1", "    set k = \"$&next\"", "  end", "end",
              "if $found eq 0", f"  echo \"error: {name} passes over the whole coarse sweep\"", "  quit 1", "end",
              "* halvings of the failing step",
              f"repeat {HALVINGS}", "  let next = ($good + $bad)/2", "  set arrival = \"$&next\""]
    lines += verdict(trial, 2)
    lines += ["  if ok", "    set good = \"$arrival\"", "  else", "    set bad = \"$arrival\"", "  end", "end",
              f"echo \"{name} = $good\"", f"echo \"{name}_bad = $bad\"", ".endc"]
    return "\n".join(lines)


def halvings_for(width):
    """Halvings that take a bracket of this width in ns to HINT_RESOLUTION_NS or less."""
    return max(1, math.ceil(math.log2(abs(width) / HINT_RESOLUTION_NS)))


def hinted_lines(name, trial, good, bad):
    """Halvings of the bracket from good (passing) to bad (failing); an end that no halving moved is
    tried last, and a bracket without the boundary fails the run."""
    lines = ["* halvings of the bracket that the neighbours predict",
             f"set good = {good:.6g}", f"set bad = {bad:.6g}", "set good_tried = 0", "set bad_tried = 0",
             f"repeat {halvings_for(bad - good)}", "  let next = ($good + $bad)/2", "  set arrival = \"$&next\""]
    lines += verdict(trial, 2)
    lines += ["  if ok", "    set good = \"$arrival\"", "    set good_tried = 1", "  else",
              "    set bad = \"$arrival\"", "    set bad_tried = 1", "  end", "end",
              "* an end that no halving tried is tried now",
              "if $good_tried eq 0", "  set arrival = \"$good\""]
    lines += verdict(trial, 2)
    lines += ["  if ok eq 0", f"    echo \"error: {name} fails at its passing bound\"", "    quit 1", "  end",
              "end", "if $bad_tried eq 0", "  set arrival = \"$bad\""]
    lines += verdict(trial, 2)
    lines += ["  if ok", f"    echo \"error: {name} passes at its failing bound\"", "    quit 1", "  end", "end",
              f"echo \"{name} = $good\"", f"echo \"{name}_bad = $bad\""]
    return lines


def entry_name(which, sense, data_slew, clock_slew):
    return f"{which}_{'rise' if sense else 'fall'}_d{data_slew:g}_c{clock_slew:g}"


def simulate_constraint(latch, which, sense, corner, runs, data_slew, clock_slew, load, hint=None):
    """(passing, failing) arrival in ns after the clock edge's 50% crossing, from the hinted bracket
    where one is given and holds the boundary, else from the full sweep."""
    name = f"{which}_{'rise' if sense else 'fall'}"
    where = f"{latch.name} {name} at {corner.name}, D {data_slew:g} ns, CLK {clock_slew:g} ns"
    folder = Path(runs) / corner.name / latch.name / entry_name(which, sense, data_slew, clock_slew)
    attempts = ([(OWN_NS[0], hint)] if hint is not None else []) + [(own, None) for own in OWN_NS]
    last = None
    for k, (own, bracket) in enumerate(attempts):
        try:
            log = ngspice.run(f"{latch.name} {name} {corner.name}",
                              constraint_deck(latch, which, sense, corner, own, data_slew, clock_slew, load,
                                              bracket), folder / f"try{k}")
        except SimulationError as error:
            last = error
            continue
        found = ngspice.values(log)
        for key in (name, f"{name}_bad"):
            if len(found.get(key, [])) != 1:
                raise LatchError(f"{where}: the search printed {len(found.get(key, []))} values of {key}")
        return found[name][0], found[f"{name}_bad"][0]
    raise LatchError(f"{where}: {last}")


def ramp_of(slew):
    return slew * RAMP_PER_SLEW


def predicted(found, i, j, data_slews, clock_slews, reference=None):
    """(centre, half-width) in ns of the bracket for entry (i, j) from the entries found before it and
    from the other sense's table, if given as reference; None for a first entry without one."""
    if (i, j) == (0, 0):
        return None if reference is None else (reference[(0, 0)], HINT_SENSE_NS)
    if i and j:
        corner = found[(i - 1, j - 1)]
        along_d, along_c = found[(i - 1, j)] - corner, found[(i, j - 1)] - corner
        return corner + along_d + along_c, HINT_PLANE_NS + HINT_PLANE_SHARE * (abs(along_d) + abs(along_c))
    # on an edge of the table: the entries before this one in its line
    if reference is not None:
        before = (i - 1, 0) if i else (0, j - 1)
        move = reference[(i, j)] - reference[before]
        return found[before] + move, HINT_PLANE_NS + HINT_SENSE_SHARE * abs(move)
    if i:
        line = [(data_slews[k], found[(k, 0)]) for k in range(i)]
        slew = data_slews[i]
    else:
        line = [(clock_slews[k], found[(0, k)]) for k in range(j)]
        slew = clock_slews[j]
    last_slew, last = line[-1]
    if len(line) == 1:
        return last, abs(ramp_of(slew) - ramp_of(last_slew)) / 2 + HINT_MARGIN_NS
    before_slew, before = line[-2]
    straight = last + (last - before) * (slew - last_slew) / (last_slew - before_slew)
    return (last + straight) / 2, abs(straight - last) / 2 + HINT_MARGIN_NS


def simulate_table(latch, which, sense, corner, runs, data_slews, clock_slews, load, reference=None):
    """{(i, j): (passing, failing)} over D's transitions (i) and CLK's (j), in the order of the rows;
    reference is the other sense's table of passing arrivals, {(i, j): ns}, or None."""
    good, bad = bounds(which, {"high": 4 * OWN_NS[0]}, OWN_NS[0])
    toward_fail = 1 if bad > good else -1
    found, results = {}, {}
    for i, data_slew in enumerate(data_slews):
        for j, clock_slew in enumerate(clock_slews):
            guess = predicted(found, i, j, data_slews, clock_slews, reference)
            hint = None
            if guess is not None:
                centre, half = guess
                hint = (centre - toward_fail * half, centre + toward_fail * half)
            results[(i, j)] = simulate_constraint(latch, which, sense, corner, runs, data_slew, clock_slew,
                                                  load, hint)
            found[(i, j)] = results[(i, j)][0]
    return results


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# States (D, CLK, Q) in the order one transient passes through them. D only
# moves while CLK and CLKd are low, so ERROR stays low in every state. Nodes
# between off devices charge from currents of nA or less, so each state is
# held for 50 us, in steps of up to 1 us, and its currents are averaged over
# the last fifth.
STATES = ((0, 0, 0), (1, 0, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 0))
STATE_HOLD_NS = 50000.0
STATE_STEP_NS = 1000.0


def leakage_deck(latch, corner):
    ramp = FIXED_SLEW * RAMP_PER_SLEW
    q, error = node(latch.output), node(latch.error)
    levels = {latch.data: 0, latch.clock: 1}
    points = {latch.data: [(0, 0)], latch.clock: [(0, 1)]}
    windows, time = [], START_NS
    for d, clk, _ in STATES:
        for pin, level in ((latch.data, d), (latch.clock, clk)):
            if levels[pin] != level:
                points[pin] += [(time, levels[pin]), (time + ramp, level)]
                levels[pin] = level
                time += ramp + OWN_NS[0]
        windows.append((time + 0.8 * STATE_HOLD_NS, time + STATE_HOLD_NS))
        time += STATE_HOLD_NS
    sources = ["vdd", latch.data.lower(), latch.clock.lower()]
    lines = [ngspice.header(corner, [latch.netlist]), OPTIONS, "v_vdd vdd 0 {vdd}", "v_vss vss 0 0"]
    for pin in latch.inputs:
        words = " ".join(f"{t:.9g}n {{{level}*vdd}}" for t, level in points[pin])
        lines.append(f"v_{pin.lower()} {node(pin)} 0 pwl({words})")
    lines += [instance(latch), ".control", f"tran 0.01n {time + TAIL_NS:.9g}n 0 {STATE_STEP_NS:g}n"]
    for k, (begin, end) in enumerate(windows):
        lines += [f"meas tran drawn_{source}_{k} avg i(v_{source}) from={begin:.9g}n to={end:.9g}n"
                  for source in sources]
        lines += [f"meas tran held_q_{k} find v({q}) at={end:.9g}n",
                  f"meas tran held_error_{k} max v({error}) from={begin:.9g}n to={end:.9g}n"]
    lines.append(".endc")
    return "\n".join(lines)


def simulate_leakage(latch, corner, runs):
    """Static power in pW per state: drawn from VDD alone, and delivered by every source."""
    where = f"{latch.name} leakage at {corner.name}"
    folder = Path(runs) / corner.name / latch.name / "leakage"
    try:
        log = ngspice.run(f"{latch.name} leakage {corner.name}", leakage_deck(latch, corner), folder)
    except SimulationError as error:
        raise LatchError(f"{where}: {error}") from error
    found = ngspice.values(log)
    supply, total = {}, {}
    for k, state in enumerate(STATES):
        drawn = {}
        for source in ["vdd", latch.data.lower(), latch.clock.lower(), "held_q", "held_error"]:
            key = f"{source}_{k}" if source.startswith("held") else f"drawn_{source}_{k}"
            printed = found.get(key, [])
            if len(printed) != 1:
                raise LatchError(f"{where}: state {state_condition(latch, state)} printed {len(printed)} values "
                                 f"of {key}")
            drawn[source] = printed[0] if source.startswith("held") else -printed[0] * 1e12
        held, error = drawn.pop("held_q"), drawn.pop("held_error")
        if abs(held - state[2] * corner.vdd) > LOW_LEVEL * corner.vdd or error > LOW_LEVEL * corner.vdd:
            raise LatchError(f"{where}: state {state_condition(latch, state)} settled at Q {held:.4g} V and "
                             f"ERROR {error:.4g} V")
        levels = {"vdd": 1, latch.data.lower(): state[0], latch.clock.lower(): state[1]}
        power = sum(corner.vdd * levels[source] * current for source, current in drawn.items())
        if power <= 0:
            raise LatchError(f"{where}: state {state_condition(latch, state)} dissipates {power:.4g} pW "
                             f"(currents {drawn} pA)")
        supply[state] = corner.vdd * drawn["vdd"]
        total[state] = power
    return supply, total


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def window_energy(point, window, vdd, static):
    """Energy in pJ drawn from VDD over a window, less the static power."""
    return (-vdd * point[f"supply_{window.name}"] - static * 1e-12 * (window.end - window.begin) * 1e-9) * 1e12


def reduce(latch, corner, grid, arcs, static):
    """Tables per arc and passive energies per input pin, from the four arc decks.

    static is the mean power in pW drawn from VDD over the leakage states.
    """
    vdd = corner.vdd
    where = f"{latch.name} at {corner.name}"
    points = grid.points()
    tables = {}

    def energy(kind, k, name):
        sequence, point = arcs[kind][0][k], arcs[kind][1][k]
        window = next(w for w in sequence.windows if w.name == name)
        return window_energy(point, window, vdd, static)

    def timing(kind, k, name):
        point = arcs[kind][1][k]
        delay, slew = point[f"delay_{name}"], point[f"slew_{name}"]
        if delay <= 0 or slew <= 0:
            raise LatchError(f"{where}: {kind} window {name} gives delay {delay:.4g} s and slew {slew:.4g} s "
                             f"at point {k}")
        return delay * 1e9, slew * 1e9

    def charge(kind, k, name):
        point = arcs[kind][1][k]
        window = next(w for w in arcs[kind][0][k].windows if w.name == name)
        drawn = point[f"drive_{name}"]
        return (-drawn if window.pin_rises else drawn) * 1e12

    passive = {"D": {"rise": [], "fall": []}, "CLK": {"rise": [], "fall": []}}
    for k, (_, load) in enumerate(points):
        passive["D"]["rise"].append(energy("dq", k, "pr"))
        passive["D"]["fall"].append(energy("dq", k, "pf"))
        passive["CLK"]["rise"].append(energy("ce", k, "cr"))
        passive["CLK"]["fall"].append(energy("ce", k, "cf"))

    entries = {key: [] for key in ("dq_rise", "dq_fall", "cq_rise", "cq_fall", "de_rise", "ce_fall")}
    for k, (_, load) in enumerate(points):
        cv2 = load * vdd ** 2
        # D's own power holds only while CLK is low, so Q's from D is the
        # whole energy of the edge; CLK's holds on every edge
        for kind, name, rises in (("dq", "r", True), ("dq", "f", False), ("cq", "r", True), ("cq", "f", False)):
            delay, slew = timing(kind, k, name)
            spent = energy(kind, k, name) - (cv2 if rises else 0)
            if kind == "cq":
                spent -= passive["CLK"]["rise"][k]
            entries[f"{kind}_{'rise' if rises else 'fall'}"].append((delay, slew, spent))
        rise_delays = [timing("de", k, name) for name in ("ar", "af")]
        spent = max(energy("de", k, "ar") - energy("de", k, "br"), energy("de", k, "af") - energy("de", k, "bf"))
        delay = max(value[0] for value in rise_delays)
        slew = max(value[1] for value in rise_delays)
        entries["de_rise"].append((delay, slew, spent - cv2))
        fall_delays = [timing("ce", k, name) for name in ("e1", "e0")]
        spent = max(energy("ce", k, "e1"), energy("ce", k, "e0")) - passive["CLK"]["fall"][k]
        entries["ce_fall"].append((max(v[0] for v in fall_delays), max(v[1] for v in fall_delays), spent))
    for key, values in entries.items():
        tables[key] = {"delay": [v[0] for v in values], "slew": [v[1] for v in values],
                       "energy": [v[2] for v in values]}

    reference = min(REFERENCE[0], len(grid.slews) - 1) * len(grid.loads) + min(REFERENCE[1], len(grid.loads) - 1)
    capacitance = {}
    for pin, windows in (("D", (("dq", "pr", "pf"), ("dq", "r", "f"))),
                         ("CLK", (("ce", "cr", "cf"), ("cq", "r", "f")))):
        rise = max(charge(kind, reference, up) for kind, up, _ in windows)
        fall = max(charge(kind, reference, down) for kind, _, down in windows)
        if rise <= 0 or fall <= 0:
            raise LatchError(f"{where}: pin {pin} drew charge {rise:.4g} and {fall:.4g} pC")
        capacitance[pin] = (rise / vdd, fall / vdd)

    # passive energies per slew, at the first load of the grid
    first = [k for k, (_, load) in enumerate(points) if load == grid.loads[0]]
    pins = {pin: {way: [passive[pin][way][k] for k in first] for way in ("rise", "fall")} for pin in passive}
    return tables, capacitance, pins


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# Liberty's name of the transition that each kind of table runs over
TEMPLATE_VARIABLES = {"data": "constrained_pin_transition", "clock": "related_pin_transition"}


def constraint_template(pin):
    return f"usted_constraint_{'d' if pin == 'data' else 'clk'}_{len(CONSTRAINT_SLEWS)}"


def constraint_table(way, pin, values, indent):
    """A constraint table over one pin's transitions."""
    pad = " " * indent
    slews = ", ".join(number(s) for s in CONSTRAINT_SLEWS)
    return [f"{pad}{way} ({constraint_template(pin)}) {{", f'{pad}  index_1 ("{slews}");',
            f'{pad}  values ("{", ".join(number(v) for v in values)}");', f"{pad}}}"]


def constraint_group(related, kind, pin, rise, fall, indent=6):
    pad = " " * indent
    return ([f"{pad}timing () {{", f'{pad}  related_pin : "{related}";', f"{pad}  timing_type : {kind};"]
            + constraint_table("rise_constraint", pin, rise, indent + 2)
            + constraint_table("fall_constraint", pin, fall, indent + 2) + [f"{pad}}}"])


def passive_power(values, grid, when=None, indent=6):
    pad = " " * indent
    lines = [f"{pad}internal_power () {{"]
    if when:
        lines.append(f'{pad}  when : "{when}";')
    for way in ("rise", "fall"):
        lines += [f"{pad}  {way}_power (passive_energy_template_7) {{",
                  f'{pad}    index_1 ("{", ".join(number(s) for s in grid.slews)}");',
                  f'{pad}    values ("{", ".join(number(v) for v in values[way])}");', f"{pad}  }}"]
    lines.append(f"{pad}}}")
    return lines


def timing_group(related, sense, kind, parts, grid):
    lines = ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
             f"        timing_type : {kind};"]
    for name, values in parts:
        lines += table_text(name, "delay_template_7x7", grid, values, 8)
    lines.append("      }")
    return lines


def power_group(related, parts, grid):
    lines = ["      internal_power () {", f'        related_pin : "{related}";']
    for name, values in parts:
        lines += table_text(name, "energy_template_7x7", grid, values, 8)
    lines.append("      }")
    return lines


def state_condition(latch, state):
    names = (latch.data, latch.clock, latch.output)
    return "&".join(name if level else f"!{name}" for name, level in zip(names, state))


def cell_text(latch, grid, leakage, tables, capacitance, pins, constraints):
    lines = [f"  cell ({latch.name}) {{", f"    area : {number(latch.area)};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};"]
    for state, power in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(power)};",
                  f'      when : "{state_condition(latch, state)}";', "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }",
              "    latch (IQ, IQN) {", f'      enable : "{latch.clock}";', f'      data_in : "{latch.data}";', "    }",
              f'    statetable ("{latch.clock} {latch.data}", "IE") {{',
              '      table : "L  -  : - : L, \\',
              '               H  R  : - : H, \\',
              '               H  F  : - : H, \\',
              '               H  L  : - : N, \\',
              '               H  H  : - : N";',
              "    }"]

    data, clock = latch.data, latch.clock
    rise, fall = capacitance[data]
    lines += [f"    pin ({data}) {{", '      direction : "input";', "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;", f"      max_transition : {number(grid.slews[-1])};",
              f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
              f"      fall_capacitance : {number(fall)};"]
    for kind, key in (("setup_falling", "setup"), ("hold_falling", "hold"), ("setup_rising", "quiet")):
        rise, fall = constraints[key]
        lines += constraint_group(clock, kind, TABLE_PIN[key], rise, fall)
    lines += passive_power(pins[data], grid, f"!{clock}")
    lines.append("    }")

    rise, fall = capacitance[clock]
    lines += [f"    pin ({clock}) {{", '      direction : "input";', "      clock : true;",
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      max_transition : {number(grid.slews[-1])};",
              f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
              f"      fall_capacitance : {number(fall)};"]
    lines += passive_power(pins[clock], grid)
    lines.append("    }")

    lines += [f"    pin ({latch.output}) {{", '      direction : "output";', '      function : "IQ";',
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {number(grid.loads[-1])};"]
    lines += timing_group(data, "positive_unate", "combinational",
                          (("cell_rise", tables["dq_rise"]["delay"]), ("rise_transition", tables["dq_rise"]["slew"]),
                           ("cell_fall", tables["dq_fall"]["delay"]), ("fall_transition", tables["dq_fall"]["slew"])),
                          grid)
    lines += timing_group(clock, "non_unate", "rising_edge",
                          (("cell_rise", tables["cq_rise"]["delay"]), ("rise_transition", tables["cq_rise"]["slew"]),
                           ("cell_fall", tables["cq_fall"]["delay"]), ("fall_transition", tables["cq_fall"]["slew"])),
                          grid)
    lines += power_group(data, (("rise_power", tables["dq_rise"]["energy"]),
                                ("fall_power", tables["dq_fall"]["energy"])), grid)
    lines += power_group(clock, (("rise_power", tables["cq_rise"]["energy"]),
                                 ("fall_power", tables["cq_fall"]["energy"])), grid)
    lines.append("    }")

    lines += [f"    pin ({latch.error}) {{", '      direction : "output";', '      internal_node : "IE";',
              '      state_function : "IE";', "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {number(grid.loads[-1])};"]
    lines += timing_group(data, "non_unate", "combinational",
                          (("cell_rise", tables["de_rise"]["delay"]), ("rise_transition", tables["de_rise"]["slew"])),
                          grid)
    lines += timing_group(clock, "negative_unate", "falling_edge",
                          (("cell_fall", tables["ce_fall"]["delay"]), ("fall_transition", tables["ce_fall"]["slew"])),
                          grid)
    lines += power_group(data, (("rise_power", tables["de_rise"]["energy"]),), grid)
    lines += power_group(clock, (("fall_power", tables["ce_fall"]["energy"]),), grid)
    lines += ["    }", "  }"]
    return lines


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def jobs(latch):
    """Independent ngspice runs of one latch, for the characteriser's pool."""
    found = [("latch_constraint", latch, which) for which in ("hold", "quiet", "setup")]
    found += [("latch_arc", latch, (kind, part)) for kind in KINDS for part in ARC_PARTS]
    return found + [("latch_leakage", latch, None)]


def work(job, corner, grid, runs):
    kind, latch, what = job
    if kind == "latch_leakage":
        return simulate_leakage(latch, corner, runs)
    if kind == "latch_arc":
        arc, part = what
        points = part_points(grid.points(), part)
        return simulate_settled(latch, arc, corner, points, runs, part) if points else ([], [])
    return simulate_constraint_tables(latch, what, corner, runs)


def simulate_constraint_tables(latch, which, corner, runs):
    """{sense: table} of one constraint: the rising D's table, then the falling D's from it."""
    slews = constraint_slews(which)
    rise = simulate_table(latch, which, 1, corner, runs, *slews, CONSTRAINT_LOAD)
    reference = {key: value[0] for key, value in rise.items()}
    return {1: rise, 0: simulate_table(latch, which, 0, corner, runs, *slews, CONSTRAINT_LOAD, reference)}


def constraint_slews(which):
    """D's and CLK's transitions of a constraint's table: over D's with CLK's smallest, or over CLK's
    with D's smallest."""
    if TABLE_PIN[which] == "data":
        return CONSTRAINT_SLEWS, CONSTRAINT_SLEWS[:1]
    return CONSTRAINT_SLEWS[:1], CONSTRAINT_SLEWS


def joined(grid, parts):
    """(sequences, results) over the whole grid, in its order, from {part: (sequences, results)}."""
    by_point = {}
    for part, (sequences, results) in parts.items():
        for point, sequence, result in zip(part_points(grid.points(), part), sequences, results):
            by_point[point] = (sequence, result)
    ordered = [by_point[point] for point in grid.points()]
    return [sequence for sequence, _ in ordered], [result for _, result in ordered]


def liberty_lines(latch, corner, grid, done):
    """The latch's cell group from its finished jobs, as {job: result}."""
    supply, leakage = done[("latch_leakage", latch, None)]
    static = sum(supply.values()) / len(supply)
    arcs = {kind: joined(grid, {part: done[("latch_arc", latch, (kind, part))] for part in ARC_PARTS})
            for kind in KINDS}
    tables, capacitance, pins = reduce(latch, corner, grid, arcs, static)
    constraints = {}
    for which in CONSTRAINTS:
        data_slews, clock_slews = constraint_slews(which)
        # setup times count before the clock edge; the searches give arrivals after it
        way = -1 if which in ("setup", "quiet") else 1
        found = done[("latch_constraint", latch, which)]
        constraints[which] = tuple(
            [way * found[sense][(i, j)][0] for i in range(len(data_slews)) for j in range(len(clock_slews))]
            for sense in (1, 0))
    return cell_text(latch, grid, leakage, tables, capacitance, pins, constraints)
