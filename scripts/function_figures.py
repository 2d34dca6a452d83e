#!/usr/bin/env python3
"""Function bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cutwell import MeasureError
from cutwell.held import following, held_samples
from cutwell.sinefit import held_error
from cutwell.waveform import crossings, figure, read_table, sample, settling_time

# Sample VB this long before a refresh ends.
VB_READ_BEFORE = 0.2e-9


def supplies_up(table):
    """The instant at which the later of vdd and vddclk first reaches 90 % of its final value."""
    ready = []
    for supply in ("v(vdd)", "v(vddclk)"):
        rising = crossings(table["time"], table[supply], 0.9 * table[supply][-1], rising=True)
        if not rising.size:
            raise MeasureError(f"{supply} never reaches 90 %")
        ready.append(rising[0])
    return max(ready)


def refresh_ends(table, phase, after):
    """The ends of one network's refreshes (rises of its refb phase) later than after."""
    ends = crossings(table["time"], table[phase], 0.5 * table["v(vddclk)"][-1], rising=True)
    return ends[ends - VB_READ_BEFORE > after]


def vb_at_refresh_ends(table):
    """The ends of both networks' refreshes after the supplies are up, and VB read just before each."""
    up = supplies_up(table)
    ends = np.sort(np.concatenate([refresh_ends(table, phase, up) for phase in ("refb_a", "refb_b")]))
    return up, ends, sample(table["time"], table["vb"], ends - VB_READ_BEFORE)


def startup(table, tolerance):
    """From both supplies at 90 % to VB settled, with VB read at the end of every refresh."""
    up, ends, values = vb_at_refresh_ends(table)
    return settling_time(ends, values, tolerance) - up


def ready_rise(table):
    """The first rise of the sequencer's ready through half of vddclk."""
    rising = crossings(table["time"], table["v(ready)"], 0.5 * table["v(vddclk)"][-1], rising=True)
    if not rising.size:
        raise MeasureError("ready never rises")
    return rising[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="function.txt")
    parser.add_argument("--frequency", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--amplitude", type=float, default=0.45, help="differential input peak in V")
    parser.add_argument("--full-scale", type=float, default=0.9, help="full scale in Vppd")
    parser.add_argument("--samples", type=int, default=32)
    arguments = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table
    print(f"function: reading {path}")
    table = read_table(path, ["held", "p1e", "p2", "vb", "refb_a", "refb_b", "v(vdd)", "v(vddclk)", "v(ready)"])
    ready = ready_rise(table)
    print(f"function: ready rises at {ready * 1e6:.4f} us")
    instants, held = following(*held_samples(table, "held", "p1e", "p2"), ready, arguments.samples)
    gain, error = held_error(instants, held, arguments.frequency, arguments.amplitude, arguments.full_scale)
    figure("gain", gain)
    figure("error_pct", error)
    figure("startup_us", 1e6 * startup(table, 1e-3))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"function: {error}")
