#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# k_leak.py    leakage at K of the extracted TED latch
# ----------------------------------------------------------------------------

import argparse
import re
import shlex
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import textfile  # noqa: E402
import ted_table  # noqa: E402
from length_study import Point, StudyError, run_record  # noqa: E402
from ngspice import SimulationError  # noqa: E402
from rst import heading, significant, table  # noqa: E402

ROOT = ngspice.ROOT
DECK = ROOT / "benches" / "ted_k_leak.sp"
SCHEMATIC_DECK = ROOT / "benches" / "ted_stack_keeper.sp"
EXTRACTED = ROOT / "build" / "extracted" / "usted_tedl_1.spice"
SPEC = ROOT / "build" / "signoff" / "usted" / "spec"
RUNS = ROOT / "build" / "k_leak"
DOCUMENT = ROOT / "doc" / "k_leak.rst"

CELL = "usted_tedl_1"
PORTED = "usted_tedl_1_k"
NODE = "k"
MAX_WORKERS = 3

# the points of the stack and keeper table in the datasheet
POINTS = (
    Point("mos_tt", 25, 0.35),
    Point("mos_tt", -40, 0.35),
    Point("mos_sf", 25, 0.35),
    Point("mos_sf", -40, 0.35),
    Point("mos_fs", 25, 0.35),
    Point("mos_fs", 125, 0.35),
    Point("mos_tt", 25, 1.20),
)
LOW_SUPPLY = 0.35

LEAKS = ("leak_out_pa", "leak_in_pa")

# node states of the extracted deck as fractions of VDD: (name, least, greatest)
STATES = (
    ("clkd_out",  0.9, None),
    ("pulse_out", None, 0.1),
    ("error_out", None, 0.1),
    ("clkd_in",   0.9, None),
    ("pulse_in",  None, 0.1),
    ("error_in",  0.9, None),
)


class LeakError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist with K as a port
# ----------------------------------------------------------------------------

def statements(text):
    """Logical lines as (first physical line index, last index, words), continuations joined."""
    found = []
    for index, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if stripped.startswith("+") and found:
            first, _, words = found[-1]
            found[-1] = (first, index, words + stripped[1:].split())
        elif stripped and not stripped.startswith("*"):
            found.append((index, index, stripped.split()))
    return found


def nodes(words):
    """Nets of one element line; directives and unknown elements give none."""
    kind = words[0][0].lower()
    bare = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        return bare[:-1]
    if kind == "m":
        return bare[:4]
    if kind in "rcldv":
        return bare[:2]
    if kind == ".":
        return []
    raise LeakError(f"element {words[0]} is not read here")


def with_k_port(text, cell=CELL, node=NODE, ported=PORTED):
    """The netlist with node brought out as the last port of a cell renamed ported."""
    found = statements(text)
    opening = [item for item in found if item[2][0].lower() == ".subckt"]
    closing = [item for item in found if item[2][0].lower() == ".ends"]
    if len(opening) != 1:
        raise LeakError(f"the netlist holds {len(opening)} .subckt lines, not exactly one")
    if len(closing) != 1:
        raise LeakError(f"the netlist holds {len(closing)} .ends lines, not exactly one")

    first, last, words = opening[0]
    if len(words) < 2 or words[1].lower() != cell:
        raise LeakError(f"the netlist's subcircuit is {words[1] if len(words) > 1 else 'unnamed'}, not {cell}")
    if any("=" in word or word.lower() == "params:" for word in words):
        raise LeakError(f"the .subckt line of {cell} carries parameters, which are not read here")
    if node in (word.lower() for word in words[2:]):
        raise LeakError(f"{node} is already a port of {cell}")
    inside = [item for item in found if opening[0][0] < item[0] < closing[0][0]]
    if not any(node in (net.lower() for net in nodes(item[2])) for item in inside):
        raise LeakError(f"the netlist of {cell} has no net {node}")

    lines = text.splitlines()
    lines[first] = re.sub(rf"(?i)^(\s*\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{ported}", lines[first])
    lines[last] = lines[last].rstrip() + f" {node}"
    end = closing[0][0]
    lines[end] = re.sub(rf"(?i)^(\s*\.ends)(\s+{re.escape(cell)}\b)?", rf"\g<1> {ported}", lines[end])
    return "\n".join(lines) + "\n"


def subcircuit(text, cell=CELL):
    """The words of cell's definition, from .subckt to .ends, for comparing two netlists."""
    found = statements(text)
    start = [index for index, item in enumerate(found) if item[2][0].lower() == ".subckt"
             and len(item[2]) > 1 and item[2][1].lower() == cell]
    if len(start) != 1:
        raise LeakError(f"{len(start)} definitions of {cell}, not exactly one")
    block = []
    for _, _, words in found[start[0]:]:
        block.append(" ".join(words).lower())
        if words[0].lower() == ".ends":
            return block
    raise LeakError(f"the definition of {cell} has no .ends")


def write_netlist(source, folder):
    try:
        text = textfile.read(source, "extracted netlist")
    except textfile.TextFileError as error:
        raise LeakError(f"{error} (run 'make cells' and 'signoff extract signoff/usted.toml {CELL}')") from None
    try:
        ported = with_k_port(text)
    except LeakError as error:
        raise LeakError(f"{source}: {error}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{PORTED}.spice"
    target.write_text(ported)
    return target


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_parts(path):
    try:
        return ngspice.deck_parts(path)
    except SimulationError as error:
        raise LeakError(str(error)) from None


def figures(log, names, where):
    """Each name printed exactly once; a missing, repeated or bad value stops the study."""
    try:
        found = ngspice.values(log)
    except SimulationError as error:
        raise LeakError(f"{where}: {error}") from None
    result = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise LeakError(f"{where}: {name} is printed {len(printed)} times, not once")
        result[name] = printed[0]
    return result


def leaks(log, where):
    """Leakage out of and into K in pA; a current of the wrong sense stops the study."""
    found = figures(log, LEAKS, where)
    for name, value in found.items():
        if value <= 0:
            raise LeakError(f"{where}: {name} = {value:g} is not positive")
    return found


def extracted_leaks(log, where):
    """Leakage of the extracted deck, after its node states are checked."""
    states = figures(log, [name for name, _, _ in STATES], where)
    for name, least, greatest in STATES:
        value = states[name]
        if least is not None and value < least:
            raise LeakError(f"{where}: {name} = {value:.3g} of VDD, below {least}")
        if greatest is not None and value > greatest:
            raise LeakError(f"{where}: {name} = {value:.3g} of VDD, above {greatest}")
    return leaks(log, where)


def simulate(point, netlist, runs=RUNS, deck=DECK, schematic_deck=SCHEMATIC_DECK):
    """Extracted and schematic leakage at one point, one run folder for each."""
    folder = Path(runs) / point.name
    title, body = deck_parts(deck)
    log = ngspice.run(title, ngspice.header(point.corner, [netlist]) + body, folder / "extracted")
    extracted = extracted_leaks(log, f"{point.label()} extracted ({folder / 'extracted'})")
    title, body = deck_parts(schematic_deck)
    log = ngspice.run(title, ngspice.header(point.corner, []) + body, folder / "schematic")
    schematic = leaks(log, f"{point.label()} schematic ({folder / 'schematic'})")
    return {"extracted": extracted, "schematic": schematic}


def measure(points, netlist, runs=RUNS, workers=MAX_WORKERS):
    return dict(zip(points, ngspice.pool_map(lambda point: simulate(point, netlist, runs), points, workers)))


# ----------------------------------------------------------------------------
# Detection margin from a sign-off run
# ----------------------------------------------------------------------------

def run_folder(point):
    return f"{point.process}_temp_{point.temp:g}_vdd_{point.vdd:g}"


def margins(spec, extracted, points=POINTS):
    """w and t_dis of the sign-off run's detection bench at the 0.35 V points."""
    bench = Path(spec) / "ted_detect"
    if not bench.is_dir():
        raise LeakError(f"no sign-off run of the detection bench in {bench} (run 'signoff run signoff/usted.toml')")
    try:
        found = ted_table.read_bench(bench, ("w_ns", "t_dis_ns"))
    except ted_table.TableError as error:
        raise LeakError(f"sign-off run: {error}") from None

    wanted = [point for point in points if point.vdd == LOW_SUPPLY]
    missing = [point.label() for point in wanted if (point.process, point.temp, point.vdd) not in found]
    if missing:
        raise LeakError(f"the sign-off run in {bench} has no run at {'; '.join(missing)}")

    # The margin must be that of the latch whose leakage is tabulated.
    reference = subcircuit(textfile.read(extracted, "extracted netlist"))
    result = {}
    for point in wanted:
        folder = bench / run_folder(point)
        try:
            cells = subcircuit(textfile.read(folder / "cells.spice", "sign-off cells netlist"))
        except (LeakError, textfile.TextFileError) as error:
            raise LeakError(f"{folder}: {error}") from None
        if cells != reference:
            raise LeakError(f"{folder}: the run's {CELL} is not the extracted netlist {extracted}")
        value = found[(point.process, point.temp, point.vdd)]
        if value["w_ns"] <= 0 or value["t_dis_ns"] <= 0:
            raise LeakError(f"{folder}: w = {value['w_ns']:g} ns and t_dis = {value['t_dis_ns']:g} ns "
                            "must both be positive")
        result[point] = value
    return result


def newest_log(spec):
    logs = sorted((Path(spec) / "ted_detect").glob("*/run.log"), key=lambda log: log.stat().st_mtime)
    return time.strftime("%a %b %d %H:%M:%S UTC %Y", time.gmtime(logs[-1].stat().st_mtime))


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def label(point):
    return [point.process, f"{point.temp:g}", f"{point.vdd:.2f}"]


def document(results, detection, record, spec, elapsed, workers):
    out = []
    add = out.append
    add(f".. Generated by char/k_leak.py on {record['date']} from {record['commit']}.\n")
    add(heading("TED latch leakage at K after extraction", "#"))
    add("Node K of usted_tedl_1 is held by the keeper through its TG while CLKd is high, and the stack and MP1 "
        "leak against it. The datasheet gives these leakage currents for the detector's devices at fixed node "
        "voltages (``benches/ted_stack_keeper.sp``). This document gives them for the extracted latch, with "
        "every junction and device that touches K, beside the figures of the device-level deck at the same "
        "points, and the detection margin of the extracted latch at 0.35 V. It is generated by "
        "char/k_leak.py, and Section 4 names the run that made it.\n")

    add(heading("1. Testbench and conditions", "="))
    add("The testbench ``benches/ted_k_leak.sp`` holds two copies of the netlist that ``signoff extract "
        "signoff/usted.toml usted_tedl_1`` writes, each with net k brought out as a seventh port. D is held "
        "low and CLK high, so CLKd is high and PULSE is low, and an operating point is taken. The deck "
        "prints the states of CLKd, PULSE and ERROR, and the script refuses a run in which they are not "
        "those listed below.\n")
    add(table(["figure", "K forced to", "ERROR", "current counted"], [
        ["out of K", "VDD", "low", "stack, junctions and gates at K, to VSS"],
        ["into K", "0 V", "high", "MP1, junctions and gates at K, from VDD"],
    ]))
    add("The keeper and MP1 carry no current out of K at VDD, and the keeper none into K at 0 V, because no "
        "voltage lies across them. The device-level figures are those of ``make stack-keeper``, run at the "
        "same points with one thread. That deck holds MN1, MN2 and MP1 alone, so the gates of inverter 6 and "
        "the drains of the keeper's TG, which also touch K, are counted only in the extracted figures.\n")

    add(heading("2. Leakage at K", "="))
    add("The leakage currents in pA are given below, with the ratio of the extracted figure to the "
        "device-level one.\n")
    rows = []
    for point in POINTS:
        extracted = results[point]["extracted"]
        schematic = results[point]["schematic"]
        rows.append([*label(point),
                     significant(extracted["leak_out_pa"]), significant(schematic["leak_out_pa"]),
                     f"{extracted['leak_out_pa'] / schematic['leak_out_pa']:.2f}",
                     significant(extracted["leak_in_pa"]), significant(schematic["leak_in_pa"]),
                     f"{extracted['leak_in_pa'] / schematic['leak_in_pa']:.2f}"])
    add(table(["corner", "C", "VDD", "out, extracted", "out, devices", "ratio",
               "into, extracted", "into, devices", "ratio"], rows))

    add(heading("3. Detection margin at 0.35 V", "="))
    add("The pulse width w and the discharge time t_dis of the extracted latch at 0.35 V are given below in "
        "ns, from the detection bench of the sign-off run named in Section 4. The margin w/t_dis must exceed "
        "1 (USTED architecture, Section 5.1).\n")
    rows = [[*label(point), significant(value["w_ns"]), significant(value["t_dis_ns"]),
             f"{value['w_ns'] / value['t_dis_ns']:.2f}"] for point, value in detection.items()]
    add(table(["corner", "C", "VDD", "w", "t_dis", "w/t_dis"], rows))

    add(heading("4. Run", "="))
    add("This document was generated by char/k_leak.py in the run below.\n")
    add(table(["item", "value"], [
        ["command", f"``{record['command']}``"],
        ["date", record["date"]],
        ["commit", record["commit"]],
        ["ngspice", record["ngspice"]],
        ["ngspice runs", str(2 * len(results))],
        ["workers", str(workers)],
        ["wall time", f"{elapsed:.1f} s"],
        ["sign-off run", f"{spec}, last log written {newest_log(spec)}"],
    ]))
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leakage at K of the extracted TED latch")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help=f"ngspice runs at once, 1 to {MAX_WORKERS}")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted netlist of usted_tedl_1")
    parser.add_argument("--spec", default=str(SPEC), help="spec folder of a sign-off run")
    parser.add_argument("--runs", default=str(RUNS), help="run folders (default build/k_leak/)")
    parser.add_argument("--doc", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    command = shlex.join(["char/k_leak.py", *(argv if argv is not None else sys.argv[1:])])
    began = time.monotonic()

    # the sign-off run is read first, so that a missing one costs no simulation
    try:
        record = run_record(command, args.doc)
        detection = margins(args.spec, args.netlist)
        netlist = write_netlist(args.netlist, args.runs)
        results = measure(POINTS, netlist, args.runs, args.workers)
        elapsed = time.monotonic() - began
        text = document(results, detection, record, relative(args.spec), elapsed, args.workers)
    except (LeakError, StudyError, SimulationError, textfile.TextFileError) as error:
        print(f"k_leak: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text)
    print(f"k_leak: {2 * len(results)} ngspice runs on {args.workers} workers in {elapsed:.1f} s; wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
