#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# length_study.py    LV device figures against gate length
# ----------------------------------------------------------------------------

import argparse
import collections
import itertools
import math
import os
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from rst import heading, significant, table  # noqa: E402
from ngspice import Corner, SimulationError  # noqa: E402

ROOT = ngspice.ROOT
DECK = ROOT / "benches" / "vth_vs_l.sp"
RUNS = ROOT / "build" / "length"
DOCUMENT = ROOT / "doc" / "length_study.rst"


# ----------------------------------------------------------------------------
# Study grid
# ----------------------------------------------------------------------------

SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_fs", "mos_sf")
TEMPERATURES = (-40, 25, 125)
SUPPLIES = (0.35, 1.20)
LOW_SUPPLY = 0.35

# lengths in nm, as the deck names its figures
LENGTHS = (130, 150, 200, 260, 350, 500, 1000)
SHORT, MEDIUM, LONG = 130, 500, 1000

DEVICES = ("nmos", "pmos")
FIGURES = ("vth", "ion", "ioff")
FIGURE_NAME = re.compile(r"^(nmos|pmos)_(vth|ion|ioff)_l(\d+)$")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    section: str
    temp: float
    vdd: float

    @property
    def process(self):
        return self.section.removeprefix("mos_")

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{temp}C_{self.vdd:.2f}V".replace(".", "p")

    @property
    def corner(self):
        return Corner(self.process, self.section, self.vdd, self.temp)

    def label(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:.2f} V"


STUDY = tuple(Point(section, temp, vdd) for vdd, section, temp in itertools.product(SUPPLIES, SECTIONS, TEMPERATURES))


# ----------------------------------------------------------------------------
# Figures of the design review
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Quoted:
    point: Point
    device: str
    figure: str
    length: int
    text: str
    unit: str


# The review ran tt at 27 C, so that temperature gets a run of its own.
REVIEW_POINT = Point("mos_tt", 27, LOW_SUPPLY)
FS_HOT = Point("mos_fs", 125, LOW_SUPPLY)
REVIEW = (
    Quoted(REVIEW_POINT, "nmos", "ioff", SHORT,  "11",   "pA"),
    Quoted(REVIEW_POINT, "nmos", "ioff", MEDIUM, "132",  "pA"),
    Quoted(REVIEW_POINT, "nmos", "ion",  SHORT,  "0.15", "uA"),
    Quoted(REVIEW_POINT, "nmos", "ion",  MEDIUM, "2.25", "uA"),
    Quoted(REVIEW_POINT, "pmos", "ioff", SHORT,  "20.7", "pA"),
    Quoted(REVIEW_POINT, "pmos", "ioff", MEDIUM, "4.1",  "pA"),
    Quoted(FS_HOT,       "nmos", "ioff", SHORT,  "1.5",  "nA"),
    Quoted(FS_HOT,       "nmos", "ioff", MEDIUM, "13.7", "nA"),
)
SCALE = {"uA": 1e-6, "nA": 1e-9, "pA": 1e-12}


def agrees(measured, quoted):
    """True if the measured figure rounds to the review's, at the digits the review gives."""
    text = quoted.text
    decimals = len(text.partition(".")[2])
    step = 10.0 ** -decimals
    difference = abs(measured / SCALE[quoted.unit] - float(text))
    return difference <= step / 2 * (1 + 1e-9)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_parts(path):
    try:
        return ngspice.deck_parts(path)
    except SimulationError as error:
        raise StudyError(str(error)) from None


def expected_names():
    return [f"{device}_{figure}_l{length}" for device, figure, length in itertools.product(DEVICES, FIGURES, LENGTHS)]


def figures(log, where):
    """The deck's figures by (device, figure, length); any gap or bad value stops the study."""
    try:
        found = ngspice.values(log)
    except SimulationError as error:
        raise StudyError(f"{where}: {error}") from None

    stray = sorted(name for name in found if FIGURE_NAME.match(name) and name not in expected_names())
    if stray:
        raise StudyError(f"{where}: figures of no studied length: {', '.join(stray)}")

    result = {}
    for name in expected_names():
        printed = found.get(name, [])
        if not printed:
            raise StudyError(f"{where}: {name} is missing")
        if len(printed) > 1:
            raise StudyError(f"{where}: {name} is printed {len(printed)} times")
        if printed[0] <= 0:
            raise StudyError(f"{where}: {name} = {printed[0]:g} is not positive")
        device, figure, length = FIGURE_NAME.match(name).groups()
        result[(device, figure, int(length))] = printed[0]
    return result


def simulate(point, deck=DECK, runs=RUNS):
    title, body = deck_parts(deck)
    folder = Path(runs) / point.name
    log = ngspice.run(title, ngspice.header(point.corner, []) + body, folder)
    return figures(log, f"{point.label()} ({folder})")


def measure(points, deck=DECK, runs=RUNS, workers=None):
    """Figures of every point, one ngspice run and folder each."""
    deck_parts(deck)
    return dict(zip(points, ngspice.pool_map(lambda point: simulate(point, deck, runs), points, workers)))


# ----------------------------------------------------------------------------
# Picks and ratios
# ----------------------------------------------------------------------------

def extreme_length(results, device, figure, greatest):
    """Length with the greatest (or least) figure; a tie goes to the shorter length."""
    pick = max if greatest else min
    return pick(LENGTHS, key=lambda length: (results[(device, figure, length)], -length if greatest else length))


def tally(picks):
    """Lengths in order of how often they were picked, most often first."""
    counted = collections.Counter(picks)
    return sorted(counted.items(), key=lambda item: (-item[1], item[0]))


def ratios(results):
    return {
        "nmos_ioff": results[("nmos", "ioff", MEDIUM)] / results[("nmos", "ioff", SHORT)],
        "nmos_ion": results[("nmos", "ion", MEDIUM)] / results[("nmos", "ion", SHORT)],
        "pmos_ioff_medium": results[("pmos", "ioff", SHORT)] / results[("pmos", "ioff", MEDIUM)],
        "pmos_ioff_long": results[("pmos", "ioff", SHORT)] / results[("pmos", "ioff", LONG)],
    }


def falls_with_length(results, device, figure):
    values = [results[(device, figure, length)] for length in LENGTHS]
    return all(later < earlier for earlier, later in zip(values, values[1:]))


# ----------------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------------

def output(*arguments):
    try:
        done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"'{' '.join(arguments)}' cannot start: {error}") from None
    if done.returncode != 0:
        raise StudyError(f"'{' '.join(arguments)}' failed: {(done.stdout + done.stderr).strip()[-500:]}")
    return done.stdout.strip()


def ngspice_version():
    found = re.search(r"\bngspice-(\S+)", output("ngspice", "-v"))
    if not found:
        raise StudyError("'ngspice -v' names no version")
    return found.group(1)


def run_record(command, document):
    commit = output("git", "rev-parse", "--short", "HEAD")
    relative = Path(document).resolve()
    exclude = [f":(exclude){relative.relative_to(ROOT)}"] if relative.is_relative_to(ROOT) else []
    if output("git", "status", "--porcelain", "--", ".", *exclude):
        commit += " with uncommitted changes"
    return {
        "command": command,
        "date": output("date", "-u"),
        "commit": commit,
        "ngspice": ngspice_version(),
    }


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def um(length):
    return f"{length / 1000:.2f}"


def listing(words):
    words = list(words)
    if len(words) < 3:
        return " and ".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def corner_label(point):
    return f"{point.process} {point.temp:g} C"


UNITS = {
    "vth": ("threshold voltage", "V", lambda value: f"{value:.3f}"),
    "ion": ("on current", "uA/um", lambda value: significant(value / 1e-6)),
    "ioff": ("off current", "pA/um", lambda value: significant(value / 1e-12)),
}


def figure_table(results, device, figure, vdd):
    _, unit, shown = UNITS[figure]
    rows = []
    for section, temp in itertools.product(SECTIONS, TEMPERATURES):
        found = results[Point(section, temp, vdd)]
        shown_values = [shown(found[(device, figure, length)]) for length in LENGTHS]
        rows.append([section.removeprefix("mos_"), f"{temp:g}", *shown_values])
    return table(["corner", "T (C)", *(um(length) for length in LENGTHS)], rows)


def picks_sentence(picks, total, what):
    """One sentence on where a pick fell over all corners."""
    ordered = tally(length for length, _ in picks)
    first, count = ordered[0]
    if count == total:
        return f"{what} is at L = {um(first)} um at all {total} corners."
    others = [f"at {um(length)} um ({', '.join(corner_label(point) for chosen, point in picks if chosen == length)})"
              for length, _ in ordered[1:]]
    return f"{what} is at L = {um(first)} um at {count} of the {total} corners, and otherwise {listing(others)}."


def exceptions(points, holds):
    return [corner_label(point) for point in points if not holds(point)]


def document(results, record, elapsed, workers):
    low = [Point(section, temp, LOW_SUPPLY) for section, temp in itertools.product(SECTIONS, TEMPERATURES)]
    high = [Point(section, temp, 1.20) for section, temp in itertools.product(SECTIONS, TEMPERATURES)]
    total = len(low)

    def picks(points, device, figure, greatest):
        return [(extreme_length(results[point], device, figure, greatest), point) for point in points]

    highest_vth = picks(low, "nmos", "vth", True)
    least_ioff = picks(low, "nmos", "ioff", False)
    lowest_vth = picks(low, "nmos", "vth", False)
    greatest_ion = picks(low, "nmos", "ion", True)
    greatest_ion_high = picks(high, "nmos", "ion", True)
    high_vt = tally(length for length, _ in highest_vth)[0][0]
    low_vt = tally(length for length, _ in greatest_ion)[0][0]
    spread = max(abs(results[Point(point.section, point.temp, 1.20)][key] - results[point][key])
                 for point in low for key in results[point] if key[1] == "vth")

    out = []
    add = out.append
    add(f".. Generated by char/length_study.py on {record['date']} from {record['commit']}.\n")
    add(heading("LV devices against gate length", "#"))
    add("SG13G2 offers a single LV threshold voltage, so the USTED library takes its high- and low-threshold "
        "devices from gate length and stacking instead of from implant flavours. The kit's LV NMOS shows a strong "
        "reverse short-channel effect, so that its threshold falls as its length grows. This document gives the "
        "threshold voltage, on current and off current of the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` "
        "against gate length, at every process section of the kit, at three temperatures and at both supplies "
        "of the library. It is generated by char/length_study.py, and Section 7 names the run that made it.\n")

    # bench
    add(heading("1. Testbench and conditions", "="))
    add("The testbench ``benches/vth_vs_l.sp`` contains one NMOS and one PMOS, each 1 um wide with its own "
        "drain and gate sources, so every current is also a current per um of width. The source and bulk of "
        "each device are at ground, and the PMOS drain and gate are taken below ground. One ngspice process "
        "steps the length of both devices with ``alterparam`` and ``reset`` through "
        f"{listing(um(length) for length in LENGTHS)} um. The model section, temperature and supply are "
        "given to the deck from outside, as for every other bench of the library. The figures are defined "
        "as follows.\n")
    add(table(["figure", "unit", "definition"], [
        ["threshold voltage", "V", "\\|Vgs\\| at which \\|Id\\| = 100 nA x W/L, with \\|Vds\\| = 0.05 V"],
        ["on current", "uA/um", "\\|Id\\| per um at \\|Vgs\\| = \\|Vds\\| = VDD"],
        ["off current", "pA/um", "\\|Id\\| per um at Vgs = 0 and \\|Vds\\| = VDD"],
    ]))
    add("Currents are drain currents, so the off current includes the drain junction and any gate current into "
        "the drain. The study covers the corners below, each with one ngspice run per supply.\n")
    add(table(["item", "values"], [
        ["kit sections", listing(f"``{section}``" for section in SECTIONS)],
        ["temperature (C)", listing(f"{temp:g}" for temp in TEMPERATURES)],
        ["VDD (V)", listing(f"{vdd:.2f}" for vdd in SUPPLIES)],
        ["review point", f"``{REVIEW_POINT.section}``, {REVIEW_POINT.temp:g} C, {REVIEW_POINT.vdd:.2f} V (Section 6)"],
    ]))
    if spread < 0.5e-3:
        agreement = "the same thresholds as the 0.35 V runs to the digits shown"
    else:
        agreement = f"thresholds up to {spread * 1e3:.1f} mV away from those of the 0.35 V runs"
    add(f"The threshold does not depend on VDD, because it is taken at \\|Vds\\| = 0.05 V. The runs at 1.20 V "
        f"give {agreement}, and the tables show the 0.35 V runs.\n")

    # flavours
    add(heading("2. Length as threshold flavour", "="))
    add("The sub-threshold latch needs NMOS devices that leak little and NMOS devices that drive hard at "
        f"0.35 V. Over the {total} corners at 0.35 V, the lengths that give the extreme NMOS figures are as "
        "follows.\n")
    add(picks_sentence(highest_vth, total, "The highest threshold") + " "
        + picks_sentence(least_ioff, total, "The least off current") + " "
        + picks_sentence(lowest_vth, total, "The lowest threshold") + " "
        + picks_sentence(greatest_ion, total, "The greatest on current per um") + "\n")
    add(f"The NMOS at L = {um(high_vt)} um is therefore the high-threshold device. The on current does not "
        "follow the threshold all the way, because a longer channel also costs drive. The low-threshold device "
        f"is therefore the NMOS at L = {um(low_vt)} um, the length of greatest on current per um at the most "
        "corners.\n")
    shortfall = [(results[point][("nmos", "ion", low_vt)]
                  / results[point][("nmos", "ion", extreme_length(results[point], "nmos", "ion", True))], point)
                 for point in low]
    weakest, where = min(shortfall, key=lambda item: item[0])
    if weakest < 1:
        add(f"Where another length drives more, the NMOS at {um(low_vt)} um still gives {weakest:.0%} or more of "
            f"the greatest on current, least at {corner_label(where)}. A sizing that must hold at that "
            "corner takes the length from the tables of Section 4 rather than from this choice.\n")
    sentence = picks_sentence(greatest_ion_high, total, "At 1.20 V the greatest on current per um")
    if tally(length for length, _ in greatest_ion_high)[0][0] < low_vt:
        sentence += f" The NMOS at {um(low_vt)} um thus trades speed at the nominal supply for speed at 0.35 V."
    add(sentence + "\n")

    least_pmos = picks(low, "pmos", "ioff", False)
    off_exceptions = exceptions(low, lambda point: falls_with_length(results[point], "pmos", "ioff"))
    vth_exceptions = exceptions(low, lambda point: falls_with_length(results[point], "pmos", "vth"))
    sentence = picks_sentence(least_pmos, total, "The least PMOS off current")
    if off_exceptions:
        sentence += (f" The PMOS off current falls with every step in length at {total - len(off_exceptions)} "
                     f"corners but not at {listing(off_exceptions)}, where a longer PMOS leaks more over part "
                     "of the range.")
    else:
        sentence += " The PMOS off current falls with every step in length at every corner."
    if vth_exceptions:
        sentence += (f" The PMOS threshold falls as its length grows at every corner but "
                     f"{listing(vth_exceptions)}.")
    else:
        sentence += " The PMOS threshold falls as its length grows at every corner."
    add(sentence + "\n")

    add("The ratios that set the latch's sizing are given below for each corner at 0.35 V. The NMOS ratios "
        f"compare L = {um(MEDIUM)} um with {um(SHORT)} um, and the PMOS ratios compare the off current at "
        f"{um(SHORT)} um with that at its longest lengths.\n")
    rows = []
    for point in low:
        found = ratios(results[point])
        rows.append([point.process, f"{point.temp:g}", significant(found["nmos_ioff"]), significant(found["nmos_ion"]),
                     significant(found["pmos_ioff_medium"]), significant(found["pmos_ioff_long"])])
    add(table(["corner", "T (C)",
               f"NMOS Ioff {um(MEDIUM)}/{um(SHORT)}", f"NMOS Ion {um(MEDIUM)}/{um(SHORT)}",
               f"PMOS Ioff {um(SHORT)}/{um(MEDIUM)}", f"PMOS Ioff {um(SHORT)}/{um(LONG)}"], rows))

    # tables
    sections = (
        ("3. Threshold voltage", "vth", (LOW_SUPPLY,)),
        ("4. On current", "ion", SUPPLIES),
        ("5. Off current", "ioff", SUPPLIES),
    )
    for title, figure, supplies in sections:
        name, unit, _ = UNITS[figure]
        add(heading(title, "="))
        number = 1
        for vdd, device in itertools.product(supplies, DEVICES):
            supply = f" at VDD = {vdd:.2f} V" if figure != "vth" else ""
            add(heading(f"{title.split('.')[0]}.{number} {device.upper()}{supply}", "-"))
            add(f"The {device.upper()} {name} in {unit} is given below against L in um.\n")
            add(figure_table(results, device, figure, vdd if figure != "vth" else LOW_SUPPLY))
            number += 1

    # review
    add(heading("6. Comparison with the design review", "="))
    add("The design review (DR-5) quotes the figures below for W = 1 um at 0.35 V. The study's own runs at the "
        "review's corners are set beside them. A figure agrees if the measured value rounds to the review's "
        "at the digits that the review gives.\n")
    rows = []
    contradictions = []
    for quoted in REVIEW:
        measured = results[quoted.point][(quoted.device, quoted.figure, quoted.length)]
        shown = significant(measured / SCALE[quoted.unit])
        ok = agrees(measured, quoted)
        rows.append([f"{quoted.device.upper()} {UNITS[quoted.figure][0]}", um(quoted.length),
                     f"{quoted.point.process} {quoted.point.temp:g} C", f"{quoted.text} {quoted.unit}",
                     f"{shown} {quoted.unit}", "yes" if ok else "no"])
        if not ok:
            contradictions.append(
                f"The review gives an {quoted.device.upper()} {UNITS[quoted.figure][0]} of {quoted.text} "
                f"{quoted.unit} at L = {um(quoted.length)} um ({quoted.point.process}, {quoted.point.temp:g} C), "
                f"and this study measures {shown} {quoted.unit}.")
    add(table(["figure", "L (um)", "corner", "review", "measured", "agrees"], rows))
    if contradictions:
        add(" ".join(contradictions) + "\n")
    else:
        add("Every figure of the review agrees with the study's at the digits that the review gives.\n")
    leakier = [point for point in low if extreme_length(results[point], "pmos", "ioff", True) != SHORT]
    if leakier:
        add("The review's statement that the LV PMOS behaves as usual does not hold at the corners below, "
            f"where a longer PMOS leaks more than one at {um(SHORT)} um. Off currents are in pA/um at 0.35 V.\n")
        rows = []
        for point in leakier:
            found = results[point]
            peak = extreme_length(found, "pmos", "ioff", True)
            rows.append([corner_label(point), significant(found[("pmos", "ioff", SHORT)] / 1e-12),
                         significant(found[("pmos", "ioff", peak)] / 1e-12), um(peak)])
        add(table(["corner", f"Ioff at {um(SHORT)} um", "greatest Ioff", "at L (um)"], rows))
    at_25 = results[Point(REVIEW_POINT.section, 25, LOW_SUPPLY)]
    at_27 = results[REVIEW_POINT]
    shift = at_27[("nmos", "ioff", SHORT)] / at_25[("nmos", "ioff", SHORT)]
    add(f"The review's 27 C lies 2 C above the study's 25 C, which alone raises the NMOS off current at "
        f"{um(SHORT)} um by a factor of {shift:.2f}, so the review's tt figures are compared with the run at "
        f"27 C and not with the tables.\n")

    # record
    add(heading("7. Run", "="))
    add("This document was generated by char/length_study.py in the run below.\n")
    add(table(["item", "value"], [
        ["command", f"``{record['command']}``"],
        ["date", record["date"]],
        ["commit", record["commit"]],
        ["ngspice", record["ngspice"]],
        ["ngspice runs", str(len(results))],
        ["workers", str(workers)],
        ["wall time", f"{elapsed:.1f} s"],
    ]))
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LV device figures against gate length")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs at once (default nproc)")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--runs", default=str(RUNS), help="run folders (default build/length/)")
    parser.add_argument("--doc", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    command = shlex.join(["char/length_study.py", *(argv if argv is not None else sys.argv[1:])])
    began = time.monotonic()

    try:
        record = run_record(command, args.doc)
        points = [*STUDY, REVIEW_POINT]
        results = measure(points, args.deck, args.runs, args.workers)
        elapsed = time.monotonic() - began
        Path(args.doc).write_text(document(results, record, elapsed, args.workers))
    except (StudyError, SimulationError) as error:
        sys.exit(f"length study: {error}")

    print(f"length study: {len(points)} ngspice runs on {args.workers} workers in {elapsed:.1f} s; wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
