#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mc_failures.py    failing Monte Carlo samples of the TED latch by seed
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

import ngspice
import spec_values
import textfile

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "usted" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "usted.limits.toml"
BENCH = "ted_mc"
FIGURE = "correct"
COUNTS = (("strobes", "strobes"), ("missed_errors", "missed errors"), ("false_errors", "false errors"),
          ("clear_faults", "clear faults"), ("q_errors", "Q errors"))


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows and their samples
# ----------------------------------------------------------------------------

def mc_rows(limits, bench):
    """Name, sample count and corners of every sampled row on the bench's figure."""
    try:
        table = tomllib.loads(textfile.read(limits, "limits file"))
    except (textfile.TextFileError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{limits}: {error}") from None
    rows = {}
    for spec in table.get("spec", []):
        if spec.get("figure") != f"{bench}.{FIGURE}":
            continue
        if not isinstance(spec.get("samples"), int) or spec["samples"] < 1:
            raise InputError(f"{limits}: row {spec.get('name')} has no sample count")
        rows[spec["name"]] = (spec["samples"], list(spec.get("corners", [])))
    if not rows:
        raise InputError(f"{limits} has no sampled row on {bench}.{FIGURE}")
    return rows


def run_log(spec_folder, bench, corners, seed):
    """Log of one sample's run, if signoff left exactly one for it."""
    folder = Path(spec_folder) / bench
    if not folder.is_dir():
        return None
    names = "|".join(re.escape(corner) for corner in corners) or r"\w+"
    pattern = re.compile(rf"^(?:{names})(?:_.+)?_sample_{seed}$")
    found = [entry for entry in folder.iterdir() if pattern.match(entry.name)]
    if len(found) != 1 or not (found[0] / "run.log").is_file():
        return None
    return (found[0] / "run.log").read_text(errors="replace")


def describe(log, printed):
    """What a sample's log shows: its first failure, or its counts."""
    if log is None:
        return "no run log"
    bad = ngspice.failure(log)
    if bad:
        return f"void: {bad}"
    figures = {name.lower(): word for name, word in ngspice.VALUE.findall(log)}
    if FIGURE not in figures:
        return "its log prints no correct"
    parts = [f"{label} {number(figures[name])}" for name, label in COUNTS if name in figures]
    if not printed:
        parts.insert(0, f"its log reads correct = {number(figures[FIGURE])}")
    return ", ".join(parts)


def number(word):
    try:
        return f"{float(word):g}"
    except ValueError:
        return word


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def failures(values, rows, samples=None, seed=0, bench=BENCH):
    """Per row, its points with their correct count and every failing seed with its reason."""
    read = spec_values.read_samples(values, set(rows))
    report = []
    for name, (count, corners) in rows.items():
        seeds = spec_values.expected_seeds(samples or count, seed)
        points = {}
        for sample in read:
            if sample.row == name:
                points.setdefault(sample.point, {})[sample.seed] = sample
        if not points:
            points = {None: {}}

        for point, found in points.items():
            stray = sorted(set(found) - set(seeds))
            if stray:
                raise InputError(f"{name} at {point}: sample {stray[0]} is not one of seeds "
                                 f"{seeds[0]} to {seeds[-1]}")
            failed = []
            correct = 0
            for wanted in seeds:
                sample = found.get(wanted)
                if sample is not None and sample.value not in (0, 1):
                    raise InputError(f"{values}:{sample.line} {name}: correct = {sample.value:g} "
                                     "is neither 0 nor 1")
                if sample is not None and sample.value == 1:
                    correct += 1
                    continue
                log = run_log(Path(values).parent, bench, corners, wanted)
                if sample is None:
                    failed.append((wanted, f"no value; {describe(log, False)}"))
                else:
                    failed.append((wanted, f"correct = 0; {describe(log, True)}"))
            report.append((name, point, correct, len(seeds), failed))
    return report


def format_report(report):
    lines = []
    for name, point, correct, total, failed in report:
        where = point or "no value at any point"
        lines.append(f"{name:<8} {where:<24} {correct} of {total} correct")
        for seed, reason in failed:
            lines.append(f"  seed {seed:<6} {reason}")
    failing = sum(len(failed) for *_, failed in report)
    total = sum(entry[3] for entry in report)
    lines.append(f"mc: {failing} of {total} samples failing or void")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Failing and void samples of the TED latch's Monte Carlo rows.")
    parser.add_argument("values", nargs="?", default=str(VALUES), help="spec/values.csv written by signoff")
    parser.add_argument("--limits", default=str(LIMITS), help="specification that names the rows")
    parser.add_argument("--samples", type=int, help="samples per row, where the run gave signoff --samples")
    parser.add_argument("--seed", type=int, default=0, help="signoff's --seed of the run")
    options = parser.parse_args(arguments)
    if options.samples is not None and options.samples < 1:
        parser.error("--samples must be at least 1")
    try:
        rows = mc_rows(options.limits, BENCH)
        report = failures(options.values, rows, options.samples, options.seed)
    except (InputError, spec_values.ValuesError) as error:
        print(f"mc_failures: {error}", file=sys.stderr)
        return 2
    print(format_report(report))
    return 1 if any(failed for *_, failed in report) else 0


if __name__ == "__main__":
    sys.exit(main())
