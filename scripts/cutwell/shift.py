"""Sampling instant of a copy against a reference copy"""
import numpy as np

from . import MeasureError
from .waveform import crossings

# Read the held difference after both bottom-plate switches are off and before either hold
# phase starts.
WINDOW_START = 0.5e-9
WINDOW_END = 1.0e-9
# Read p1e's high level this long before its fall.
LEVEL_BEFORE = 1e-9
# Pair a fall of one copy with a fall of the other only within this distance.
PAIR_DISTANCE = 5e-9


def _fit(time, values, start, end):
    """Mean and slope of values over [start, end], from a straight-line fit."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points between {start * 1e9:.3f} ns and {end * 1e9:.3f} ns")
    slope, intercept = np.polyfit(time[inside] - start, values[inside], 1)
    return intercept + slope * (end - start) / 2, slope


def sampling_shifts(table, start, count):
    """Per sampling instant after start: the effective shift of the copy against the quiet copy, the
    shift of p1e's fall, and the difference of p1e's high levels before the fall.

    The effective shift is the held difference over the output's slope just after sampling, so it
    counts the edge and the bottom-plate switch's on-resistance together. A positive shift means
    that the copy samples later."""
    time = table["time"]
    level = 0.5 * np.max(table["p1e_quiet"])
    if level <= 0:
        raise MeasureError("p1e of the quiet copy never rises")
    falls_quiet = crossings(time, table["p1e_quiet"], level, rising=False)
    falls = crossings(time, table["p1e"], level, rising=False)
    rises_p2 = np.sort(np.concatenate((crossings(time, table["p2"], 0.5 * np.max(table["p2"]), rising=True),
                                       crossings(time, table["p2_quiet"], 0.5 * np.max(table["p2_quiet"]), rising=True))))
    chosen = falls_quiet[falls_quiet > start]
    if chosen.size < count:
        raise MeasureError(f"the run holds {chosen.size} sampling instants after {start * 1e9:.0f} ns, not {count}")
    shifts, edges, levels = [], [], []
    for instant in chosen[:count]:
        nearest = falls[np.argmin(np.abs(falls - instant))] if falls.size else np.inf
        if abs(nearest - instant) > PAIR_DISTANCE:
            raise MeasureError(f"p1e of the copy does not fall within 5 ns of the quiet copy's fall at {instant * 1e9:.2f} ns")
        later = rises_p2[rises_p2 > instant]
        if later.size and later[0] < instant + WINDOW_END:
            raise MeasureError(f"p2 rises {(later[0] - instant) * 1e9:.2f} ns after the sampling instant at "
                               f"{instant * 1e9:.2f} ns, inside the read window")
        difference, _ = _fit(time, table["held"] - table["held_quiet"], instant + WINDOW_START, instant + WINDOW_END)
        _, slope = _fit(time, table["held_quiet"], instant + WINDOW_START, instant + WINDOW_END)
        if slope == 0:
            raise MeasureError(f"the held output does not move after the sampling instant at {instant * 1e9:.2f} ns")
        shifts.append(-difference / slope)
        edges.append(nearest - instant)
        before = instant - LEVEL_BEFORE
        levels.append(np.interp(before, time, table["p1e"]) - np.interp(before, time, table["p1e_quiet"]))
    return np.array(shifts), np.array(edges), np.array(levels)
