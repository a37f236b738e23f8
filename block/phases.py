#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phases.py    check of row cells against Metal2 track phases
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "char"))
import textfile  # noqa: E402

PLACED = ("PLACED", "FIXED", "COVER")

ROW = re.compile(
    r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)"
    r"\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)\s*;", re.M)
TRACKS = re.compile(
    r"^\s*TRACKS\s+X\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+(\S+)", re.M)
COMPONENTS = re.compile(
    r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", re.M | re.S)
ROW_KEYWORD = re.compile(r"^\s*ROW\b", re.M)


class DefError(Exception):
    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line


def line_at(text, offset):
    """Line number of the first word at or after offset."""
    word = re.compile(r"\S").search(text, offset)
    return text.count("\n", 0, word.start() if word else offset) + 1


# ----------------------------------------------------------------------------
# DEF reading
# ----------------------------------------------------------------------------

def read_rows(text):
    rows = []
    for match in ROW.finditer(text):
        name, _, x, y, _, count_x, count_y, step_x, _ = match.groups()
        line = line_at(text, match.start())
        if int(count_y) != 1:
            raise DefError(f"row {name} is {count_y} sites high", line)
        if int(step_x) == 0:
            raise DefError(f"row {name} has a site step of 0", line)
        rows.append({"name": name, "x": int(x), "y": int(y),
                     "sites": int(count_x), "step": int(step_x), "line": line})
    read = {row["line"] for row in rows}
    for keyword in ROW_KEYWORD.finditer(text):
        if line_at(text, keyword.start()) not in read:
            raise DefError("ROW statement cannot be read", line_at(text, keyword.start()))
    if not rows:
        raise DefError("no ROW statement")
    return rows


def read_tracks(text, layer):
    tracks = {}
    for match in TRACKS.finditer(text):
        start, _, step, name = match.groups()
        if name != layer:
            continue
        line = line_at(text, match.start())
        if int(step) == 0:
            raise DefError(f"X tracks on {layer} have a step of 0", line)
        tracks.setdefault((int(start), int(step)), line)
    if len(tracks) != 1:
        lines = ", ".join(str(line) for line in sorted(tracks.values()))
        raise DefError(f"expected one set of X tracks on {layer}, found {len(tracks)}"
                       + (f" (lines {lines})" if tracks else ""))
    return next(iter(tracks))


def read_components(text):
    match = COMPONENTS.search(text)
    if not match:
        opened = re.search(r"^\s*COMPONENTS\b", text, re.M)
        if opened:
            raise DefError("COMPONENTS section is not closed", line_at(text, opened.start()))
        raise DefError("no COMPONENTS section")
    declared, body = int(match.group(1)), match.group(2)

    components = []
    offset = match.start(2)
    for statement in body.split(";"):
        line = line_at(text, offset)
        offset += len(statement) + 1
        tokens = statement.split()
        if not tokens:
            continue
        if tokens[0] != "-" or len(tokens) < 3:
            raise DefError(f"unreadable component: {statement.strip()[:60]}", line)
        name, master = tokens[1], tokens[2]
        status = [index for index, token in enumerate(tokens) if token in PLACED]
        if len(status) != 1:
            raise DefError(f"{name} is not placed", line)
        place = tokens[status[0] + 1:status[0] + 5]
        if len(place) < 4 or place[0] != "(" or place[3] != ")":
            raise DefError(f"{name} has an unreadable location", line)
        try:
            x, y = int(place[1]), int(place[2])
        except ValueError:
            raise DefError(f"{name} has an unreadable location", line) from None
        components.append({"name": name, "master": master, "x": x, "y": y, "line": line})

    if len(components) != declared:
        raise DefError(f"COMPONENTS declares {declared}, the section holds {len(components)}",
                       line_at(text, match.start()))
    return components


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

def phase_table(text, cells, layer):
    rows = read_rows(text)
    start, pitch = read_tracks(text, layer)
    components = read_components(text)

    sites = {row["step"] for row in rows}
    if len(sites) != 1:
        raise DefError(f"rows differ in site width: {sorted(sites)}")
    site = sites.pop()
    residues = {(row["x"] - start) % site for row in rows}
    if len(residues) != 1:
        raise DefError("rows differ in their offset from the tracks")
    residue = residues.pop()

    # Tracks and sites line up again every lcm(pitch, site), so a cell origin
    # meets the tracks in lcm / site phases (7 for 0.42 um on 0.48 um sites).
    period = math.lcm(pitch, site)
    count = period // site

    found = {cell: {} for cell in cells}
    for component in components:
        if component["master"] not in found:
            continue
        row = next((row for row in rows if row["y"] == component["y"] and
                    row["x"] <= component["x"] < row["x"] + row["sites"] * site), None)
        if row is None:
            raise DefError(f"{component['name']} is on no row", component["line"])
        if (component["x"] - row["x"]) % site:
            raise DefError(f"{component['name']} is off its row's sites", component["line"])
        phase = ((component["x"] - start - residue) % period) // site
        found[component["master"]].setdefault(phase, []).append(component["name"])
    return found, count, pitch, site


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fails unless every named cell sits at every Metal2 track phase.")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--layer", default="Metal2")
    arguments = parser.parse_args(argv)

    # an unreadable DEF exits 2, apart from a missing phase
    try:
        text = textfile.read(arguments.def_file, "DEF")
        found, count, pitch, site = phase_table(text, arguments.cells, arguments.layer)
    except textfile.TextFileError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 2
    except DefError as error:
        where = f"{arguments.def_file}:{error.line}" if error.line else str(arguments.def_file)
        print(f"phases: {where}: {error}", file=sys.stderr)
        return 2

    width = max(len(cell) for cell in arguments.cells)
    print(f"{'cell':<{width}}  instances  missing phases")
    failed = False
    for cell in arguments.cells:
        missing = [phase for phase in range(count) if phase not in found[cell]]
        failed |= bool(missing)
        instances = sum(len(names) for names in found[cell].values())
        listed = " ".join(str(phase) for phase in missing) or "none"
        print(f"{cell:<{width}}  {instances:>9}  {listed}")

    verdict = "FAIL" if failed else "PASS"
    print(f"phases: {verdict}, {count} phases of {arguments.layer} tracks at {pitch} "
          f"on sites of {site} DEF units")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
