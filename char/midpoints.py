#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# midpoints.py    interpolation error between Liberty grid points
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise
import liberty
import ngspice
from characterise import CharacterisationError, lookup

RELATIVE = 0.05
ABSOLUTE_NS = 0.002
TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"))


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def states_of(when, cell, pin):
    """Side-input states that a when condition, a sum of products, allows."""
    states = []
    for product in when.split("|"):
        state = {}
        for literal in product.strip().strip("()").split("&"):
            literal = literal.strip()
            name = literal.lstrip("!")
            if name not in cell.inputs or name == pin:
                raise CharacterisationError(f"{cell.name}: cannot read when '{when}'")
            state[name] = 0 if literal.startswith("!") else 1
        states.append(state)
    return states


def by_output(arc, results, k):
    """Delay and slew of point k, keyed by the output's direction."""
    follows = arc.sense == "positive_unate"
    found = {}
    for edge, input_rises in (("r", True), ("f", False)):
        way = "rise" if input_rises == follows else "fall"
        found[way] = {"delay": results[f"delay_{edge}{k}"] * 1e9, "slew": results[f"slew_{edge}{k}"] * 1e9}
    return found


def check(library_path, corner, names, runs):
    library = liberty.read(library_path)
    cells = {name: characterise.load_cell(name) for name in names}
    groups, arcs = [], {}
    for name, cell in cells.items():
        group = library.child("cell", name)
        if group is None:
            raise CharacterisationError(f"{library_path} has no cell {name}")
        for output, pin, sense, when, timing in liberty.timing_arcs(group):
            states = [arc for arc in characterise.plan(cell) if arc.pin == pin and arc.output == output]
            if when:
                wanted = states_of(when, cell, pin)
                states = [arc for arc in states if arc.side in wanted]
            if not states:
                raise CharacterisationError(f"{name}: no side state fits {pin} to {output} when {when}")
            groups.append((name, output, pin, when or "any", timing, states))
            arcs.update({arc.folder: arc for arc in states})

    grid = None
    for *_, timing, _ in groups:
        grid = liberty.table(timing.children("cell_rise")[0])
        break
    points = [(slew, load) for slew in midpoints(grid.slews) for load in midpoints(grid.loads)]
    simulated = dict(zip(arcs, ngspice.pool_map(
        lambda arc: characterise.simulate_arc(arc, corner, points, runs), list(arcs.values()))))

    worst = []
    for name, output, pin, when, timing, states in groups:
        for kind, way, measure in TABLES:
            table = liberty.table(timing.children(kind)[0], f"{name} {kind}")
            for k, (slew, load) in enumerate(points):
                # A delay must be the slowest side state's, a slew within the states' range
                seen = [by_output(arc, simulated[arc.folder], k)[way][measure] for arc in states]
                stated = lookup(table, slew, load)
                if measure == "delay":
                    actual = max(seen)
                    error = abs(stated - actual)
                else:
                    actual = min(max(stated, min(seen)), max(seen))
                    error = abs(stated - actual)
                ratio = error / max(RELATIVE * actual, ABSOLUTE_NS)
                worst.append((ratio, error, actual, name, f"{pin} to {output} when {when}", kind, slew, load))
    worst.sort(reverse=True)
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare Liberty tables with ngspice between grid points.")
    parser.add_argument("library")
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--runs", default=str(characterise.RUNS / "midpoints"))
    parser.add_argument("--show", type=int, default=5)
    options = parser.parse_args(arguments)

    try:
        worst = check(options.library, ngspice.CORNERS[options.corner], options.cells, options.runs)
    except (CharacterisationError, liberty.LibertyError, ngspice.SimulationError) as error:
        print(f"midpoints: {error}", file=sys.stderr)
        return 1
    print(f"{'share of bound':>14}  {'error ps':>8}  {'ngspice ps':>10}  cell, arc, table, slew ns, load pF")
    for ratio, error, actual, name, arc, kind, slew, load in worst[:options.show]:
        print(f"{ratio:14.3f}  {error * 1e3:8.2f}  {actual * 1e3:10.2f}  {name}, {arc}, {kind}, "
              f"{slew:.4g}, {load:.4g}")
    print(f"midpoints: {len(worst)} values compared, worst at {worst[0][0]:.3f} of the 5% or 2 ps bound")
    return 0 if worst[0][0] <= 1 else 1


if __name__ == "__main__":
    sys.exit(main())
