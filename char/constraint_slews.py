#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# constraint_slews.py    TED latch constraints over D's and CLK's transitions
# ----------------------------------------------------------------------------

"""Study of the shape of the latch's constraints against the transitions of
D and CLK, and of three ways to give them in the Liberty files.

Each entry is the characteriser's full search (no bracket from neighbours)
at one transition of D and one of CLK, on the extracted latch, so that the
figures do not rest on the tables' own shape. Values are in ns as the
Liberty gives them: setup times before the clock edge, the hold after it,
so that the longest constraint is always the largest value.

The candidates are compared over every point of the grid:
- a scalar at 0.075 ns on D and CLK;
- a scalar taken where the constraint is longest;
- a table at the Liberty's index points (latch.CONSTRAINT_SLEWS) over one
  pin's transition, taken at the other pin's smallest (latch.TABLE_PIN),
  read between points by linear interpolation as STA reads it;
- a table over both transitions at the same index points, read bilinearly.
"""

import argparse
import itertools
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import latch as latches  # noqa: E402
import ngspice  # noqa: E402
from characterise import CharacterisationError  # noqa: E402
from ngspice import CORNERS, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "constraint_slews"
KINDS = ("setup", "hold", "quiet")
NAMES = {"setup": "setup to falling CLK", "hold": "hold to falling CLK", "quiet": "setup to rising CLK"}
OLD_SLEW = 0.075
CORNER_LABEL = "D \\ CLK"
WIDTHS = (21, 5, 20, 20, 20, 20)


class StudyError(RuntimeError):
    pass


def slews(word):
    try:
        found = tuple(float(part) for part in word.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{word}' is not a list of transitions in ns") from None
    if not found or min(found) <= 0:
        raise argparse.ArgumentTypeError(f"'{word}' needs transitions above 0 ns")
    return found


def entry(latch, corner, which, sense, data_slew, clock_slew, runs, load=None):
    """One full search, in a run folder of its own: the grid's at the Liberty's load, or one of the loads."""
    folder = Path(runs) / ("grid" if load is None else f"load_{load:g}")
    load = latches.CONSTRAINT_LOAD if load is None else load
    good, _ = latches.simulate_constraint(latch, which, sense, corner, folder, data_slew, clock_slew, load)
    return -good if which in ("setup", "quiet") else good


def longest_point(which):
    """(D's, CLK's) transition where a constraint is longest: both ends of the Liberty's index."""
    slews = latches.CONSTRAINT_SLEWS
    return (slews[-1], slews[0]) if latches.TABLE_PIN[which] == "data" else (slews[0], slews[-1])


def loads_text(corner, found, loads):
    """One table of the constraints at their longest point against the load on Q and ERROR."""
    width = 10
    rule = " ".join(["=" * 21, "=" * 5] + ["=" * width] * len(loads))
    lines = [f"Constraints at their longest transitions against the load on Q and ERROR, {corner}, ns", "",
             rule, " ".join([f"{'constraint':<21}", f"{'D':<5}"] + [f"{1000 * c:<{width}g}" for c in loads]),
             rule]
    for (which, sense), values in found.items():
        lines.append(" ".join([f"{NAMES[which]:<21}", f"{'rise' if sense else 'fall':<5}"]
                              + [f"{values[c]:<{width}.4f}" for c in loads]))
    return "\n".join(lines + [rule, "", "Loads are in fF, each on Q and on ERROR; D and CLK are at the "
                              "transitions where the table is taken and longest.", ""])


def table_text(title, data_slews, clock_slews, values):
    width = 10
    rule = " ".join(["=" * 12] + ["=" * width] * len(clock_slews))
    lines = [title, "", rule, " ".join([f"{CORNER_LABEL:<12}"] + [f"{s:<{width}g}" for s in clock_slews]), rule]
    for data_slew in data_slews:
        lines.append(" ".join([f"{data_slew:<12g}"]
                              + [f"{values[(data_slew, s)]:<{width}.4f}" for s in clock_slews]))
    return "\n".join(lines + [rule, ""])


def interpolated(points, values, x):
    """Linear interpolation over sorted points, extrapolated by the end segments as STA does."""
    k = 1
    while k < len(points) - 1 and x > points[k]:
        k += 1
    x0, x1 = points[k - 1], points[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (x - x0) / (x1 - x0)


def table_reading(which, values, data_slew, clock_slew):
    """The reading of the Liberty's table at one point, from the study's values at the index points:
    over D's transition with CLK's smallest, or over CLK's with D's smallest."""
    index = latches.CONSTRAINT_SLEWS
    if latches.TABLE_PIN[which] == "data":
        return interpolated(index, [values[(d, index[0])] for d in index], data_slew)
    return interpolated(index, [values[(index[0], c)] for c in index], clock_slew)


def grid_reading(values, data_slew, clock_slew):
    """The reading of a table over both transitions at the index points, bilinear."""
    index = latches.CONSTRAINT_SLEWS
    rows = [interpolated(index, [values[(d, c)] for c in index], clock_slew) for d in index]
    return interpolated(index, rows, data_slew)


def candidates(which, values, data_slews, clock_slews):
    """{candidate: (largest shortfall, largest excess)} over the grid, in ns: how far a candidate reads
    below (short, unsafe) and above (pessimistic) the searched constraint."""
    needed = set(latches.CONSTRAINT_SLEWS) | {OLD_SLEW}
    missing = sorted(needed - set(data_slews)) + sorted(needed - set(clock_slews))
    if missing:
        raise StudyError(f"the grid lacks the transitions {', '.join(f'{s:g}' for s in missing)} ns "
                         "that the candidates need")
    longest = max(values.values())
    readings = {"scalar at 0.075 ns": lambda d, c: values[(OLD_SLEW, OLD_SLEW)],
                "scalar where longest": lambda d, c: longest,
                "table over one pin": lambda d, c: table_reading(which, values, d, c),
                "table over both": lambda d, c: grid_reading(values, d, c)}
    found = {}
    for name, reading in readings.items():
        errors = [reading(d, c) - values[(d, c)] for d in data_slews for c in clock_slews]
        found[name] = (max(0.0, -min(errors)), max(0.0, max(errors)))
    return found


def candidates_text(corner, results, data_slews, clock_slews):
    lines = [f"Candidates at {corner}: largest reading below (short) and above (long) the search over "
             "the grid, ns", "",
             "  ".join("=" * width for width in WIDTHS)]
    header = ["constraint", "D", "scalar at 0.075 ns", "scalar where longest", "table over one pin",
              "table over both"]
    widths = WIDTHS
    lines.append("  ".join(f"{word:<{width}}" for word, width in zip(header, widths)).rstrip())
    lines.append(lines[2])
    for (which, sense), values in results.items():
        found = candidates(which, values, data_slews, clock_slews)
        cells = [NAMES[which], "rise" if sense else "fall"]
        cells += [f"{short:.4f} / {long:.4f}" for short, long in found.values()]
        lines.append("  ".join(f"{word:<{width}}" for word, width in zip(cells, widths)).rstrip())
    return "\n".join(lines + [lines[2], ""])


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"git rev-parse failed: {done.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def document(command, sections):
    stamp = time.strftime("%a %b %d %H:%M:%S UTC %Y", time.gmtime())
    lines = [f".. Generated by char/constraint_slews.py on {stamp} from {commit()}.", "",
             "TED latch constraints against the transitions of D and CLK",
             "##########################################################", "",
             "Each figure is a full search of the latch characteriser (coarse sweep and halvings, no bracket",
             "from neighbours) on the extracted latch at one transition of D and one of CLK, with "
             f"{1000 * latches.CONSTRAINT_LOAD:g} fF on",
             "Q and ERROR, the Liberty's load, in ns as the Liberty gives it: the setups before the clock "
             "edge, the hold after",
             "it. Rows are D's 20% to 80% time, columns CLK's. The candidates below are read from the same",
             "figures: a scalar at 0.075 ns on D and CLK, a scalar where the constraint is longest, a",
             "table at the Liberty's index points over one pin's transition with the other pin's smallest",
             "(D's for the setups, CLK's for the hold), and a table over both, each read by linear",
             "interpolation between the index points as STA reads it. The figures",
             f"come from this command: ``{command}``.", ""]
    for title, text in sections:
        lines += [title, "=" * len(title), "", text]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The latch's constraints over D's and CLK's transitions.")
    parser.add_argument("--corners", nargs="+", required=True, choices=sorted(CORNERS))
    parser.add_argument("--data-slews", type=slews, required=True, help="D's 20%% to 80%% times, ns")
    parser.add_argument("--clock-slews", type=slews, required=True, help="CLK's 20%% to 80%% times, ns")
    parser.add_argument("--which", nargs="+", choices=KINDS, default=list(KINDS))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--loads", type=slews, default=(),
                        help="loads on Q and ERROR, pF, for the constraints at their longest transitions")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", help="write the study as an RST document here; else print the tables")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers needs at least 1")

    try:
        latch = latches.load_latch("usted_tedl_1")
    except CharacterisationError as error:
        print(f"constraint_slews: {error}", file=sys.stderr)
        return 2
    cases = [(corner, which, sense, data_slew, clock_slew, None) for corner, which, sense, data_slew, clock_slew
             in itertools.product(options.corners, options.which, (1, 0), options.data_slews, options.clock_slews)]
    cases += [(corner, which, sense, *longest_point(which), load) for corner, which, sense, load
              in itertools.product(options.corners, options.which, (1, 0), options.loads)]

    def work(case):
        corner, which, sense, data_slew, clock_slew, load = case
        return entry(latch, CORNERS[corner], which, sense, data_slew, clock_slew, Path(options.runs) / "study",
                     load)

    try:
        found = dict(zip(cases, ngspice.pool_map(work, cases, options.workers)))
    except (CharacterisationError, SimulationError) as error:
        print(f"constraint_slews: {error}", file=sys.stderr)
        return 1
    sections = []
    try:
        for corner in options.corners:
            results, text = {}, []
            for which in options.which:
                for sense in (1, 0):
                    values = {(d, c): found[(corner, which, sense, d, c, None)]
                              for d in options.data_slews for c in options.clock_slews}
                    results[(which, sense)] = values
                    title = f"{NAMES[which]}, {'rising' if sense else 'falling'} D, {corner}, ns"
                    text.append(table_text(title, options.data_slews, options.clock_slews, values))
            if options.out:
                text.append(candidates_text(corner, results, options.data_slews, options.clock_slews))
            if options.loads:
                by_load = {(which, sense): {load: found[(corner, which, sense, *longest_point(which), load)]
                                            for load in options.loads}
                           for which in options.which for sense in (1, 0)}
                text.append(loads_text(corner, by_load, options.loads))
            sections.append((f"Corner {corner}", "\n".join(text)))
        if options.out:
            command = "python3 char/constraint_slews.py " + " ".join(
                arguments if arguments is not None else sys.argv[1:])
            Path(options.out).write_text(document(command, sections))
        else:
            print("\n".join(text for _, text in sections))
    except StudyError as error:
        print(f"constraint_slews: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
