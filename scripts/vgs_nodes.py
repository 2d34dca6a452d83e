#!/usr/bin/env python3
"""Boost capacitor charge by input level"""
import argparse
import sys
from pathlib import Path

import numpy as np

# read the stored voltage this long before use rises
BEFORE_USE = 1e-9


def read_nodes(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, suffix):
    for name, values in table.items():
        if name.rstrip(")").endswith(suffix.rstrip(")")):
            return values
    raise KeyError(f"no column ends in {suffix}")


def pulses(time, phase):
    level = 0.5 * phase.max()
    rises = time[1:][(phase[:-1] < level) & (phase[1:] >= level)]
    falls = time[1:][(phase[:-1] >= level) & (phase[1:] < level)]
    return [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="nodes.txt of a vgs_nodes run")
    arguments = parser.parse_args()
    print(f"vgs_nodes: reading {arguments.table}")
    table = read_nodes(arguments.table)
    time = table["time"]

    def at(values, instant):
        return float(np.interp(instant, time, values))

    # Sample every measured track of network A and B on the P half
    rows = []
    for network in ("a", "b"):
        top, bottom = column(table, f"xswitch_p_t{network}"), column(table, f"xswitch_p_b{network}")
        for rise, fall in pulses(time, column(table, f"use_{network}")):
            middle = (rise + fall) / 2
            if at(column(table, "v(valid)"), middle) < 0.5:
                continue
            stored = at(top - bottom, rise - BEFORE_USE)
            held = at(top - bottom, middle)
            rows.append({
                "network": network, "time": middle, "input": at(column(table, "v(inp)"), middle),
                "vddclk": at(column(table, "v(vddclk)"), middle), "stored": stored, "held": held,
                "vgs": at(column(table, "gate_p") - column(table, "v(inp)"), middle),
                "plate_error": at(bottom - column(table, "v(inp)"), middle),
                "use_drop": at(top - column(table, "gate_p"), middle),
            })
    if not rows:
        sys.exit("vgs_nodes: no measured track in the table")
    rows.sort(key=lambda row: row["time"])

    # Print the charge that C_X gives up in each track
    print("network  time_ns  vddclk  input  stored_V  held_V  given_mV  vgs_V  plate_mV  use_mV")
    for row in rows:
        print(f"{row['network']:>7}  {1e9 * row['time']:7.1f}  {row['vddclk']:6.2f}  {row['input']:5.3f}  "
              f"{row['stored']:8.4f}  {row['held']:6.4f}  {1e3 * (row['stored'] - row['held']):8.2f}  "
              f"{row['vgs']:5.4f}  {1e3 * row['plate_error']:8.2f}  {1e3 * row['use_drop']:6.2f}")

    # Fit the voltage given up against the input
    inputs = np.array([row["input"] for row in rows])
    given = np.array([row["stored"] - row["held"] for row in rows])
    slope = np.polyfit(inputs, given, 1)[0]
    stored = np.array([row["stored"] for row in rows])
    print(f"vgs_nodes: stored voltage {stored.min():.4f} V to {stored.max():.4f} V over {len(rows)} tracks")
    print(f"vgs_nodes: C_X gives up {1e3 * slope:.1f} mV per volt of input")


if __name__ == "__main__":
    main()
