# ----------------------------------------------------------------------------
# k_droop_reading.py    droop of K read from a written waveform
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass


class ReadingError(RuntimeError):
    pass


@dataclass
class Window:
    clk_rise: float
    clkd_rise: float
    clkd_fall: float
    k_least: float
    quiet: bool


def read_columns(path, names):
    """wrdata output: a time and a value column for every vector, in order."""
    traces = {name: ([], []) for name in names}
    with open(path, encoding="ascii") as text:
        for number, line in enumerate(text, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise ReadingError(f"{path}:{number}: {len(fields)} columns, {2 * len(names)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ReadingError(f"{path}:{number}: not a number") from None
            for index, name in enumerate(names):
                traces[name][0].append(values[2 * index])
                traces[name][1].append(values[2 * index + 1])
    if not traces[names[0]][0]:
        raise ReadingError(f"{path}: no samples")
    return traces


def crossings(times, values, level, rising):
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def least_between(times, values, start, stop):
    """Least value over [start, stop], the ends interpolated."""
    def at(t):
        for i in range(1, len(times)):
            if times[i] >= t:
                share = (t - times[i - 1]) / (times[i] - times[i - 1]) if times[i] > times[i - 1] else 0
                return values[i - 1] + share * (values[i] - values[i - 1])
        raise ReadingError(f"time {t} lies past the waveform")
    inside = [v for t, v in zip(times, values) if start <= t <= stop]
    return min(inside + [at(start), at(stop)])


def windows(traces, vdd):
    """Every CLKd high (above 90% of VDD), from the first rise after each CLK
    rise to the first fall after the next CLK fall, and whether D is quiet
    from one CLK-to-CLKd delay (both at half VDD) before that CLK rise to the
    end of the window."""
    half = vdd / 2
    clk_rises = crossings(*traces["clk"], half, True)
    clk_falls = crossings(*traces["clk"], half, False)
    ups = crossings(*traces["clkd"], 0.9 * vdd, True)
    downs = crossings(*traces["clkd"], 0.9 * vdd, False)
    half_ups = crossings(*traces["clkd"], half, True)
    data_edges = crossings(*traces["d"], half, True) + crossings(*traces["d"], half, False)

    def first_after(times, start):
        later = [t for t in times if t > start]
        if not later:
            raise ReadingError(f"CLKd does not cross after {start:g} s")
        return later[0]

    found = []
    delays = []
    for rise in clk_rises:
        falls = [t for t in clk_falls if t > rise]
        if not falls:
            break
        up, down = first_after(ups, rise), first_after(downs, falls[0])
        if down <= up:
            raise ReadingError("CLKd falls before it rises")
        delays.append(first_after(half_ups, rise) - rise)
        found.append((rise, up, down))
    if not found:
        raise ReadingError("no CLK cycle")
    delay = min(delays)
    result = []
    for clk_rise, up, down in found:
        quiet = not any(clk_rise - delay <= t <= down for t in data_edges)
        least = least_between(*traces["k"], up, down)
        result.append(Window(clk_rise, up, down, least, quiet))
    return result


def droop_pct(traces, vdd):
    quiet = [w for w in windows(traces, vdd) if w.quiet]
    if not quiet:
        raise ReadingError("no quiet cycle")
    least = min(w.k_least for w in quiet)
    if math.isnan(least):
        raise ReadingError("K is not a number")
    return 100 * (vdd - least) / vdd
