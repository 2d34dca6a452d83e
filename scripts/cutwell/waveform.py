"""Waveform tables"""
import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_table(path, names, sweep=False):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by name.

    A transient's first column is time, which must rise; a DC sweep's is v-sweep, returned as sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines for a waveform")
    header = [name.lower() for name in lines[0]]
    first = "v-sweep" if sweep else "time"
    if header[0] != first:
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not {first}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if not sweep and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    columns = {"sweep" if sweep else "time": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level, upward or downward, by linear interpolation."""
    above = values > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    found = [index for index in found if above[index + 1] == rising]
    return np.array([time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
                     for index in found])


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation, each within the waveform."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, values)


def settling_time(instants, values, tolerance, tail=8):
    """The first instant after which every value stays within tolerance of the last one.

    The last tail values must agree with one another within the tolerance, or nothing has settled."""
    values = np.asarray(values, dtype=float)
    if values.size < tail:
        raise MeasureError(f"{values.size} samples are too few to judge settling")
    final = values[-1]
    if np.max(np.abs(values[-tail:] - final)) > tolerance:
        raise MeasureError("the waveform is still moving at its end")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    return instants[0] if outside.size == 0 else instants[outside[-1] + 1]


def turn_on_time(time, values, start, end, tolerance, lowest):
    """Time from start until values come within tolerance of their value at end and stay there.

    None when the value at end lies below lowest or the band is never reached before end."""
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few points between {start:.4g} s and {end:.4g} s")
    final = float(np.interp(end, time, values))
    if final < lowest:
        return None
    instants = np.concatenate(([start], time[inside], [end]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [final]))
    error = np.abs(levels - final) - tolerance
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= instants.size - 2:
        return None
    # enter the band between the last point outside it and the next one
    fraction = error[last] / (error[last] - error[last + 1])
    return float(instants[last] + fraction * (instants[last + 1] - instants[last]) - start)


def figure(name, value):
    """One line that the sign-off reads, as name = number."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")
