#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_probe.py    threshold spread of the samples against the kit
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

import spec_values
import textfile

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "usted" / "spec" / "values.csv"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
KINDS = {"n": "nmos", "p": "pmos"}

# rows of the probe bench: a pair (a, b) per size, named by width and
# length in nm, and the extracted inverter
DEVICE_ROW = re.compile(r"^probe_vth_(?P<kind>[np])(?P<width>\d+)x(?P<length>\d+)(?P<twin>[ab])$")
INVERTER_ROW = "probe_inverter_vm"

# usted_inv_1's devices, as (kind, W um, L um)
INVERTER_DEVICES = (("n", 0.47, 0.20), ("p", 1.12, 0.13))

# two-sided 99.9% normal quantile; 18 ratios are judged, so a sound model
# fails one of them by chance about once in 55 draws
Z = 3.2905


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit parameters
# ----------------------------------------------------------------------------

def threshold_coefficients(models):
    """Threshold sigma coefficient in V um of each kind, checked against its use."""
    models = Path(models)
    try:
        parameters = textfile.read(models / "sg13g2_moslv_mismatch.lib", "mismatch parameters")
        instances = textfile.read(models / "sg13g2_moslv_mod_mismatch.lib", "mismatch models")
    except textfile.TextFileError as error:
        raise InputError(str(error)) from None

    coefficients = {}
    for letter, kind in KINDS.items():
        name = f"sg13g2_lv_{kind}_delvto_mm"
        found = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", parameters, re.M | re.I)
        if not found:
            raise InputError(f"{models} sets no {name}")
        # the prediction holds only while each instance draws its own shift
        # with this sigma over the square root of its area in um2
        use = f"delvto='agauss(0, {name}/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
        if use not in instances:
            raise InputError(f"{models} no longer draws delvto as {use}")
        coefficients[letter] = float(found.group(1))
    return coefficients


def predicted_sigma(coefficients, kind, width, length):
    return coefficients[kind] / math.sqrt(width * length)


# ----------------------------------------------------------------------------
# Spread against prediction
# ----------------------------------------------------------------------------

def band(samples, z=Z):
    """Range of sample sigma over true sigma, Wilson-Hilferty chi-square."""
    degrees = samples - 1
    spread = math.sqrt(2 / (9 * degrees))
    low = degrees * (1 - 2 / (9 * degrees) - z * spread) ** 3
    high = degrees * (1 - 2 / (9 * degrees) + z * spread) ** 3
    return math.sqrt(max(low, 0) / degrees), math.sqrt(high / degrees)


class ProbeRows:
    """The probe's row names, as a set that read_samples can test."""

    def __contains__(self, row):
        return bool(DEVICE_ROW.match(row)) or row == INVERTER_ROW


def collect(values, samples, seed):
    """Values by row and seed, each row holding exactly the run's seeds."""
    seeds = spec_values.expected_seeds(samples, seed)
    by_row = {}
    for sample in spec_values.read_samples(values, ProbeRows()):
        by_row.setdefault(sample.row, {})[sample.seed] = sample.value
    if not any(DEVICE_ROW.match(row) for row in by_row):
        raise InputError(f"{values} holds no probe_vth_ row")
    for row, found in by_row.items():
        if sorted(found) != seeds:
            missing = sorted(set(seeds) - set(found))
            stray = sorted(set(found) - set(seeds))
            detail = f"lacks sample {missing[0]}" if missing else f"has sample {stray[0]}"
            raise InputError(f"{row} {detail}; {len(seeds)} samples from seed {seeds[0]} expected")
    return {row: [found[each] for each in seeds] for row, found in by_row.items()}


def compare(table, coefficients, samples):
    """One line per size and figure: measured sigma, predicted sigma and their ratio."""
    low, high = band(samples)
    sizes = {}
    for row in table:
        found = DEVICE_ROW.match(row)
        if found:
            key = (found["kind"], int(found["width"]), int(found["length"]))
            sizes.setdefault(key, {})[found["twin"]] = table[row]

    results = []
    for (kind, width, length), twins in sorted(sizes.items()):
        label = f"{kind}{width}x{length}"
        if set(twins) != {"a", "b"}:
            raise InputError(f"probe {label} lacks its {'b' if 'a' in twins else 'a'} device")
        predicted = predicted_sigma(coefficients, kind, width / 1000, length / 1000)
        pair = [first - second for first, second in zip(twins["a"], twins["b"])]
        measured = {"a": statistics.stdev(twins["a"]), "b": statistics.stdev(twins["b"]),
                    "(a-b)/sqrt2": statistics.stdev(pair) / math.sqrt(2)}
        for figure, sigma in measured.items():
            ratio = sigma / predicted
            results.append((f"{label} {figure}", sigma, predicted, ratio, low <= ratio <= high))

    # Below threshold an inverter's switching point moves by about half of
    # each device's shift, so its sigma is estimated as half the root sum of
    # squares and judged only within a factor of two.
    if INVERTER_ROW in table:
        estimate = 0.5 * math.hypot(*(predicted_sigma(coefficients, kind, width, length)
                                      for kind, width, length in INVERTER_DEVICES))
        sigma = statistics.stdev(table[INVERTER_ROW])
        results.append(("inverter vm", sigma, estimate, sigma / estimate, 0.5 <= sigma / estimate <= 2))
    else:
        raise InputError(f"no row {INVERTER_ROW}")
    return results, (low, high)


def format_results(results, limits, samples):
    low, high = limits
    lines = [f"{'figure':<22} {'sigma mV':>9} {'kit mV':>8} {'ratio':>7}"]
    for label, sigma, predicted, ratio, good in results:
        mark = "" if good else "  FAIL"
        lines.append(f"{label:<22} {sigma * 1e3:>9.2f} {predicted * 1e3:>8.2f} {ratio:>7.3f}{mark}")
    failed = sum(1 for *_, good in results if not good)
    lines.append(f"devices judged within {low:.3f} to {high:.3f} of the kit's sigma ({samples} samples, 99.9%), "
                 "the inverter within 0.5 to 2 of its estimate")
    lines.append(f"mismatch probe: {failed} failed of {len(results)}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Threshold spread of the mismatch probe against the kit's parameters.")
    parser.add_argument("values", nargs="?", default=str(VALUES), help="spec/values.csv written by signoff")
    parser.add_argument("--samples", type=int, default=50, help="samples of the run")
    parser.add_argument("--seed", type=int, default=0, help="signoff's --seed of the run")
    parser.add_argument("--models", default=str(MODELS), help="the kit's ngspice model folder")
    options = parser.parse_args(arguments)
    if options.samples < 3:
        parser.error("--samples must be at least 3")
    try:
        coefficients = threshold_coefficients(options.models)
        table = collect(options.values, options.samples, options.seed)
        results, limits = compare(table, coefficients, options.samples)
    except (InputError, spec_values.ValuesError) as error:
        print(f"mismatch_probe: {error}", file=sys.stderr)
        return 2
    print(format_results(results, limits, options.samples))
    return 0 if all(good for *_, good in results) else 1


if __name__ == "__main__":
    sys.exit(main())
