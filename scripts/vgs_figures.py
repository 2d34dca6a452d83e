#!/usr/bin/env python3
"""VGS bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cutwell import MeasureError
from cutwell.waveform import crossings, figure, read_table, sample, turn_on_time

# turn-on: band around the end-of-track VGS, lowest working VGS, and the figure for a switch that never turns on
TURN_ON_BAND = 5e-3
TURN_ON_LOWEST = 0.6
NEVER_NS = 1000.0
# Read the end-of-track VGS this long before use falls, clear of the falling edge.
END_MARGIN = 0.5e-9

COLUMNS = ["vgs_p", "vgs_n", "use_a", "use_b", "vb", "v(vdd)", "v(vddclk)", "v(inp)", "v(inn)", "v(valid)"]


def tracks(table, phase):
    """Rise and fall of every whole pulse of a use phase."""
    level = 0.5 * np.max(table[phase])
    rises = crossings(table["time"], table[phase], level, rising=True)
    falls = crossings(table["time"], table[phase], level, rising=False)
    return [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]


def mid_track(table, phase):
    """Middle of every whole pulse of a use phase."""
    return np.array([(rise + fall) / 2 for rise, fall in tracks(table, phase)])


def turn_on_times(table, lowest=TURN_ON_LOWEST):
    """Turn-on time in ns of both halves in every measured track, NEVER_NS where the switch never turns on."""
    times = []
    for network in ("a", "b"):
        for rise, fall in tracks(table, f"use_{network}"):
            if sample(table["time"], table["v(valid)"], [(rise + fall) / 2])[0] < 0.5:
                continue
            for half in ("p", "n"):
                found = turn_on_time(table["time"], table[f"vgs_{half}"], rise, fall - END_MARGIN,
                                     TURN_ON_BAND, lowest)
                times.append((NEVER_NS if found is None else 1e9 * found, network, half, rise))
    if not times:
        raise MeasureError("no measured track to time the turn-on in")
    return times


def mid_track_samples(table):
    """VGS of both halves in the middle of every measured track, with its network, supplies, input and VB."""
    rows = []
    for network in ("a", "b"):
        instants = mid_track(table, f"use_{network}")
        if not instants.size:
            continue
        at = {name: sample(table["time"], table[name], instants) for name in COLUMNS}
        for index, instant in enumerate(instants):
            if at["v(valid)"][index] < 0.5:
                continue
            for half, source in (("p", "v(inp)"), ("n", "v(inn)")):
                rows.append({"network": network, "half": half, "time": instant,
                             "vdd": round(float(at["v(vdd)"][index]), 2), "vddclk": round(float(at["v(vddclk)"][index]), 2),
                             "input": round(float(at[source][index]), 3), "vgs": float(at[f"vgs_{half}"][index]),
                             "vb": float(at["vb"][index])})
    return rows


def grouped(rows, keys):
    """Rows gathered by the values of the given keys."""
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[key] for key in keys), []).append(row)
    return groups


def term(rows, fixed, varied):
    """Largest VGS range over the varied quantity, at fixed values of the others, among groups where it varies."""
    ranges = []
    for members in grouped(rows, fixed).values():
        if len({row[varied] for row in members}) > 1:
            ranges.append(np.ptp([row["vgs"] for row in members]))
    if not ranges:
        raise MeasureError(f"no two measured tracks differ in {varied} alone")
    return max(ranges)


def settling_drifts(table):
    """VB's change over each supply pair, from its lead-in B track to its last measured track.

    The last measured track of a pair is served by network B at mid-scale after an A track at
    mid-scale, and so is the lead-in B track two B tracks earlier. VB's load in the middle of the
    two is then the same, and what differs between them is VB's own settling. Tracks served at other
    inputs load VB differently by a few tenths of a millivolt, so they are not compared."""
    middles = mid_track(table, "use_b")
    if middles.size < 3:
        raise MeasureError("too few tracks of network b to judge VB's settling")
    valid = sample(table["time"], table["v(valid)"], middles) > 0.5
    vb = sample(table["time"], table["vb"], middles)
    drifts = []
    for index in np.nonzero(valid)[0]:
        if index + 1 < middles.size and valid[index + 1]:
            continue
        if index < 2 or valid[index - 2]:
            raise MeasureError(f"the measured tracks that end at {1e9 * middles[index]:.0f} ns have no lead-in B track")
        drifts.append((float(vb[index] - vb[index - 2]), float(middles[index])))
    return drifts


def check_coverage(rows, drifts, vb_tolerance):
    """MeasureError unless every supply pair has both networks at three input levels and a settled VB."""
    if not rows:
        raise MeasureError("no measured track in the run")
    pairs = grouped(rows, ["vdd", "vddclk"])
    for supply in ("vdd", "vddclk"):
        levels = sorted({row[supply] for row in rows})
        if len(levels) < 3:
            raise MeasureError(f"{supply} takes only the levels {levels}")
    for (vdd, vddclk), members in pairs.items():
        for network in ("a", "b"):
            inputs = sorted({row["input"] for row in members if row["network"] == network})
            if len(inputs) < 3:
                raise MeasureError(f"network {network} meets the inputs {inputs} only at vdd {vdd} V, vddclk {vddclk} V")
    if len(drifts) != len(pairs):
        raise MeasureError(f"{len(drifts)} settling checks for {len(pairs)} supply pairs")
    for drift, instant in drifts:
        if abs(drift) > vb_tolerance:
            raise MeasureError(f"VB moves by {1e3 * drift:.2f} mV between the lead-in and the last measured track "
                               f"that ends at {1e9 * instant:.0f} ns, so it has not settled")
    return pairs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="vgs.txt")
    parser.add_argument("--vb-tolerance", type=float, default=0.5e-3,
                        help="largest VB drift over a supply pair between tracks of the same load, in V")
    arguments = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table
    print(f"vgs: reading {path}")
    table = read_table(path, COLUMNS)

    # Sample VGS in mid-track of every measured track
    rows = mid_track_samples(table)
    drifts = settling_drifts(table)
    pairs = check_coverage(rows, drifts, arguments.vb_tolerance)
    print(f"vgs: VB settles to within {1e3 * max(abs(drift) for drift, _ in drifts):.2f} mV over every supply pair")
    values = np.array([row["vgs"] for row in rows])
    print(f"vgs: {len(rows)} mid-track samples at {len(pairs)} supply pairs, VGS from {values.min():.4f} V to {values.max():.4f} V")
    for (vdd, vddclk), members in sorted(pairs.items()):
        print(f"vgs: vdd {vdd:.2f} V, vddclk {vddclk:.2f} V: VGS {min(row['vgs'] for row in members):.4f} V "
              f"to {max(row['vgs'] for row in members):.4f} V, VB {np.mean([row['vb'] for row in members]):.4f} V")

    # Split the spread into its input and supply terms
    figure("spread_mv", 1e3 * np.ptp(values))
    figure("input_term_mv", 1e3 * term(rows, ["vdd", "vddclk", "network"], "input"))
    figure("supply_term_mv", 1e3 * term(rows, ["vddclk", "network", "half", "input"], "vdd"))
    figure("vddclk_term_mv", 1e3 * term(rows, ["vdd", "network", "half", "input"], "vddclk"))
    for network in ("a", "b"):
        figure(f"spread_{network}_mv", 1e3 * np.ptp([row["vgs"] for row in rows if row["network"] == network]))
    figure("vgs_mid_v", float(np.median(values)))

    # Time the turn-on of every measured track
    times = turn_on_times(table)
    worst = max(times)
    print(f"vgs: turn-on of {len(times)} tracks from {min(times)[0]:.2f} ns to {worst[0]:.2f} ns, "
          f"slowest in network {worst[1]}, half {worst[2]}, track from {1e9 * worst[3]:.1f} ns")
    figure("turn_on_ns", worst[0])

    # Time the same tracks into the band whatever VGS they end at
    figure("turn_on_band_ns", max(turn_on_times(table, lowest=-np.inf))[0])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"vgs: {error}")
