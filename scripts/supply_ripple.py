#!/usr/bin/env python3
"""Supply ripple tolerance"""
import argparse
import sys
from pathlib import Path

from cutwell import MeasureError
from cutwell.values import largest_within, number, read_values, spec_rows

# Rows of the configuration, each sweeping one supply's ripple amplitude in volts peak to peak
SUPPLY_ROWS = {"vdd": "vdd_ripple_spur", "vddclk": "vddclk_ripple_spur"}


def tolerance(records, rows, corner):
    """For each supply: its measured amplitudes with their spurs, the limit, and the largest amplitude that holds it."""
    found = {}
    for supply, name in SUPPLY_ROWS.items():
        if name not in rows:
            raise MeasureError(f"the configuration has no row {name}")
        row = rows[name]
        if "max" not in row:
            raise MeasureError(f"row {name} has no max")
        (parameter, planned), = row["at"].items()
        points = {number(amplitude, f"row {name}"): None for amplitude in planned}
        for record in records:
            if record["row"] != name or record["corner"] != corner:
                continue
            key, _, text = record["conditions"].partition("=")
            if key != parameter:
                raise MeasureError(f"row {name} at {record['where']!r} does not set {parameter}")
            amplitude = number(text, f"row {name}")
            if amplitude not in points:
                raise MeasureError(f"row {name} holds {amplitude:g} V, which the configuration does not plan")
            points[amplitude] = record["value"]
        try:
            passed = largest_within(points, row["max"])
        except MeasureError as error:
            raise MeasureError(f"{supply} ripple at {corner}: {error}") from None
        found[supply] = {"points": points, "limit": row["max"], "largest": passed}
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=Path("build/supply_ripple/spec/values.csv"))
    parser.add_argument("--config", type=Path, default=Path("config/supply_ripple.toml"))
    parser.add_argument("--corner", default="tt,ss_cold,ff_hot", help="corners, with commas between them")
    arguments = parser.parse_args()
    print(f"supply ripple: reading {arguments.values} against {arguments.config}")
    records, rows = read_values(arguments.values), spec_rows(arguments.config)
    for corner in arguments.corner.split(","):
        for supply, result in tolerance(records, rows, corner).items():
            for amplitude, spur in sorted(result["points"].items()):
                verdict = "holds" if spur <= result["limit"] else "misses"
                print(f"supply ripple: {supply} {1e3 * amplitude:g} mVpp at {corner}: spur {spur:.1f} dBFS, "
                      f"{verdict} {result['limit']:g} dBFS")
            largest = result["largest"]
            text = f"{1e3 * largest:g} mVpp" if largest is not None else "none of the measured amplitudes"
            print(f"supply ripple: {supply} at {corner} holds {result['limit']:g} dBFS up to {text}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"supply ripple: {error}")
