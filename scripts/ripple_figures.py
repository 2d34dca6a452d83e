#!/usr/bin/env python3
"""Ripple bench figures"""
import argparse
import os
import sys
from pathlib import Path

from cutwell import MeasureError
from cutwell.held import held_samples, last
from cutwell.spectrum import check_plan, ripple_spur, worst_spur
from cutwell.waveform import figure, read_table

# The floor of the rippled-less-quiet difference must lie this far below the spur that it qualifies.
FLOOR_MARGIN_DB = 10


def spur(table, rippled, quiet, arguments, products):
    """A circuit's ripple spur, the floor of that measurement, its quiet copy's own level on the product bins, and the sampling instants."""
    instants, loud = last(*held_samples(table, rippled, "v(p1e)", "v(p2)"), arguments.points)
    _, calm = last(*held_samples(table, quiet, "v(p1e)", "v(p2)"), arguments.points)
    level, worst, floor, floor_bin = ripple_spur(loud, calm, arguments.signal_bin, products)
    common, _ = worst_spur(calm, arguments.signal_bin, products)
    print(f"ripple: {rippled} adds {level:.1f} dBFS on bin {worst}; floor {floor:.1f} dBFS on bin {floor_bin}; "
          f"the quiet copy itself shows {common:.1f} dBFS on the product bins")
    require_floor(rippled, level, floor)
    return level, floor, common, instants


def require_floor(name, level, floor):
    """Refuse a spur whose numerical floor is not FLOOR_MARGIN_DB below it."""
    if floor > level - FLOOR_MARGIN_DB:
        raise MeasureError(f"{name}: the numerical floor ({floor:.1f} dBFS) is not {FLOOR_MARGIN_DB} dB below the spur ({level:.1f} dBFS)")


def vb_ripple_mvpp(table, rippled, quiet, instants):
    """Peak-to-peak of VB's rippled copy less its quiet one over the sampled record, in mV."""
    window = (table["time"] >= instants[0]) & (table["time"] <= instants[-1])
    difference = table[rippled][window] - table[quiet][window]
    return 1e3 * (difference.max() - difference.min())


def figures(path, points=64, signal_bin=29, ripple_bin=119):
    """Print the transistor figures of a ripple run's table and return them, with the sampling instants."""
    products = check_plan(points, signal_bin, ripple_bin)
    print(f"ripple: product bins {sorted(products)}")
    print(f"ripple: reading {path}")
    table = read_table(path, ["held", "held_quiet", "held_conv", "held_conv_quiet", "v(vb)", "vb_q", "v(p1e)", "v(p2)"])
    plan = argparse.Namespace(points=points, signal_bin=signal_bin)
    level, floor, common, instants = spur(table, "held", "held_quiet", plan, products)
    conventional, conventional_floor, _, _ = spur(table, "held_conv", "held_conv_quiet", plan, products)
    values = {"spur_dbfs": level, "floor_dbfs": floor, "quiet_dbfs": common, "conv_spur_dbfs": conventional,
              "conv_floor_dbfs": conventional_floor, "margin_db": conventional - level,
              "vb_ripple_mvpp": vb_ripple_mvpp(table, "v(vb)", "vb_q", instants)}
    for name, value in values.items():
        figure(name, value)
    return values, instants


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="ripple.txt")
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--signal-bin", type=int, default=29)
    parser.add_argument("--ripple-bin", type=int, default=119)
    arguments = parser.parse_args()
    figures(Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table, arguments.points, arguments.signal_bin, arguments.ripple_bin)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ripple: {error}")
