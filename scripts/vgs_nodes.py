#!/usr/bin/env python3
"""Boost capacitor charge by input level"""
import argparse
import sys
from pathlib import Path

import numpy as np

from cutwell import MeasureError
from cutwell.model import pulses
from cutwell.waveform import read_table

# read the stored voltage this long before use rises
BEFORE_USE = 1e-9

# the P half's plates, as the extracted core names them
PLATES = {network: (f"v(xdut.xcore.xswitch_p_t{network})", f"v(xdut.xcore.xswitch_p_b{network})") for network in "ab"}
COLUMNS = ["v(xdut.gate_p)", "v(inp)", "use_a", "use_b", "v(valid)", "v(vddclk)"] + [name for pair in PLATES.values() for name in pair]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="nodes.txt of a vgs_nodes run")
    arguments = parser.parse_args()
    print(f"vgs_nodes: reading {arguments.table}")
    table = read_table(arguments.table, COLUMNS)
    time = table["time"]

    def at(values, instant):
        return float(np.interp(instant, time, values))

    # Sample every measured track of network A and B on the P half
    rows = []
    for network in ("a", "b"):
        top, bottom = (table[name] for name in PLATES[network])
        for rise, fall in pulses(time, table[f"use_{network}"]):
            middle = (rise + fall) / 2
            if at(table["v(valid)"], middle) < 0.5:
                continue
            stored = at(top - bottom, rise - BEFORE_USE)
            held = at(top - bottom, middle)
            rows.append({
                "network": network, "time": middle, "input": at(table["v(inp)"], middle),
                "vddclk": at(table["v(vddclk)"], middle), "stored": stored, "held": held,
                "vgs": at(table["v(xdut.gate_p)"] - table["v(inp)"], middle),
                "plate_error": at(bottom - table["v(inp)"], middle),
                "use_drop": at(top - table["v(xdut.gate_p)"], middle),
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
    try:
        main()
    except MeasureError as error:
        sys.exit(f"vgs_nodes: {error}")
