#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phases.py    check of row cells against Metal2 track phases
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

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
    pass


# ----------------------------------------------------------------------------
# DEF reading
# ----------------------------------------------------------------------------

def read_rows(text):
    rows = []
    for match in ROW.finditer(text):
        name, _, x, y, _, count_x, count_y, step_x, _ = match.groups()
        if int(count_y) != 1:
            raise DefError(f"row {name} is {count_y} sites high")
        rows.append({"name": name, "x": int(x), "y": int(y),
                     "sites": int(count_x), "step": int(step_x)})
    if len(rows) != len(ROW_KEYWORD.findall(text)):
        raise DefError("a ROW statement could not be read")
    if not rows:
        raise DefError("no ROW statement")
    return rows


def read_tracks(text, layer):
    tracks = {(int(start), int(step))
              for start, _, step, name in TRACKS.findall(text) if name == layer}
    if len(tracks) != 1:
        raise DefError(f"expected one set of X tracks on {layer}, found {len(tracks)}")
    return tracks.pop()


def read_components(text):
    match = COMPONENTS.search(text)
    if not match:
        opened = re.search(r"^\s*COMPONENTS\b", text, re.M)
        raise DefError("COMPONENTS section is not closed" if opened else "no COMPONENTS section")
    declared, body = int(match.group(1)), match.group(2)

    components = []
    for statement in body.split(";"):
        tokens = statement.split()
        if not tokens:
            continue
        if tokens[0] != "-" or len(tokens) < 3:
            raise DefError(f"unreadable component: {statement.strip()[:60]}")
        name, master = tokens[1], tokens[2]
        status = [index for index, token in enumerate(tokens) if token in PLACED]
        if len(status) != 1:
            raise DefError(f"{name} is not placed")
        place = tokens[status[0] + 1:status[0] + 5]
        if len(place) < 4 or place[0] != "(" or place[3] != ")":
            raise DefError(f"{name} has an unreadable location")
        try:
            x, y = int(place[1]), int(place[2])
        except ValueError:
            raise DefError(f"{name} has an unreadable location") from None
        components.append({"name": name, "master": master, "x": x, "y": y})

    if len(components) != declared:
        raise DefError(f"COMPONENTS declares {declared}, the section holds {len(components)}")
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
            raise DefError(f"{component['name']} is on no row")
        if (component["x"] - row["x"]) % site:
            raise DefError(f"{component['name']} is off its row's sites")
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

    try:
        text = arguments.def_file.read_text()
        found, count, pitch, site = phase_table(text, arguments.cells, arguments.layer)
    except (OSError, UnicodeDecodeError, DefError) as error:
        # an unreadable DEF fails apart from a missing phase
        print(f"phases: {arguments.def_file}: {error}", file=sys.stderr)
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
