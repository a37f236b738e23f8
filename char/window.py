#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# window.py    TED latch timing window against the pulse path
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

# figure rows of ted_detect, and which end of several values is the worse
FIGURES = {
    "d_ns":         min,
    "t_start_ns":   max,
    "pulse_end_ns": max,
    "w_ns":         min,
    "t_dis_ns":     max,
}

# each condition as (name, numerator, denominator figures); it holds when the
# ratio exceeds 1
CONDITIONS = (
    ("d/pulse_end",     ("d_ns",), ("pulse_end_ns",)),
    ("w/t_dis",         ("w_ns",), ("t_dis_ns",)),
    ("d/(t_start+t_dis)", ("d_ns",), ("t_start_ns", "t_dis_ns")),
)

POINT = re.compile(r"^(\w+)((?:\s+\w+=[-+]?\d*\.?\d+(?:e[-+]?\d+)?)+)$", re.I)


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def point_key(where, netlist):
    """Corner, settings and netlist of one point, as a sortable key."""
    found = POINT.match(where.strip())
    if not found:
        raise InputError(f"cannot read the point '{where}'")
    settings = {}
    for pair in found.group(2).split():
        name, word = pair.split("=")
        if name in settings:
            raise InputError(f"point '{where}' names {name} twice")
        settings[name] = float(word)
    if "temp" not in settings or "vdd" not in settings:
        raise InputError(f"point '{where}' lacks temp or vdd")
    return (found.group(1), tuple(sorted(settings.items())), netlist.strip())


def label(key):
    corner, settings, netlist = key
    text = " ".join([corner] + [f"{name}={value:g}" for name, value in settings])
    return f"{text} {netlist}".strip()


def read_points(path):
    """Worst value of every figure at every point of a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns = reader.fieldnames or []
        for column in ("row", "where", "value"):
            if column not in columns:
                raise InputError(f"{path} has no column '{column}'")
        samples = {}
        for line, entry in enumerate(reader, start=2):
            if None in entry or any(entry[column] is None for column in columns):
                raise InputError(f"{path}:{line} has the wrong number of fields")
            name = entry["row"].strip()
            if name not in FIGURES:
                continue
            key = point_key(entry["where"], entry.get("netlist") or "")
            try:
                value = float(entry["value"])
            except ValueError:
                raise InputError(f"{path}:{line} {name} = '{entry['value']}' is not a number")
            if not math.isfinite(value) or value <= 0:
                raise InputError(f"{path}:{line} {name} = {entry['value']} is not a positive time")
            samples.setdefault(key, {}).setdefault(name, []).append(value)

    if not samples:
        raise InputError(f"{path} holds none of the rows {', '.join(FIGURES)}")
    points = {}
    for key, figures in samples.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise InputError(f"point {label(key)} lacks {', '.join(missing)}")
        points[key] = {name: FIGURES[name](values) for name, values in figures.items()}
    return points


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

def margins(figures):
    """Ratio of each condition's left side to its right side."""
    ratios = {}
    for name, upper, lower in CONDITIONS:
        ratios[name] = sum(figures[item] for item in upper) / sum(figures[item] for item in lower)
    return ratios


def worst_points(table):
    """Point of least ratio for each condition; the first of equals wins."""
    worst = {}
    for name, _, _ in CONDITIONS:
        worst[name] = min(table, key=lambda key: table[key][name])
    return worst


def check(points):
    table = {key: margins(figures) for key, figures in sorted(points.items())}
    failed = [(key, name) for key, ratios in table.items() for name, ratio in ratios.items() if not ratio > 1]
    return table, worst_points(table), failed


def report(table, worst, failed):
    names = [name for name, _, _ in CONDITIONS]
    width = max(len(label(key)) for key in table)
    lines = [f"{'point':<{width}}  " + "  ".join(f"{name:>17}" for name in names)]
    for key, ratios in table.items():
        cells = []
        for name in names:
            mark = "" if ratios[name] > 1 else " FAIL"
            cells.append(f"{ratios[name]:>12.4f}{mark:>5}")
        lines.append(f"{label(key):<{width}}  " + "  ".join(cells))
    for name in names:
        lines.append(f"least {name}: {table[worst[name]][name]:.4f} at {label(worst[name])}")
    lines.append(f"window: {len(failed)} failed of {len(table) * len(names)}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Section 5.1 window conditions from a ted_detect values.csv.")
    parser.add_argument("values", help="spec/values.csv written by signoff")
    parser.add_argument("--points", type=int, help="number of points the file must hold")
    options = parser.parse_args(arguments)
    try:
        points = read_points(options.values)
        if options.points is not None and len(points) != options.points:
            raise InputError(f"{len(points)} points, {options.points} expected")
    except InputError as error:
        print(f"window: {error}", file=sys.stderr)
        return 2
    table, worst, failed = check(points)
    print(report(table, worst, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
