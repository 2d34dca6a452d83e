#!/usr/bin/env python3
"""Supply ripple tolerance figures"""
import argparse
import os
import sys
from pathlib import Path

from cutwell import MeasureError
from cutwell.spectrum import check_plan
from cutwell.waveform import figure, read_table
from ripple_figures import spur, vb_ripple_mvpp

COLUMNS = ["held", "held_quiet", "vb", "vb_quiet", "p1e", "p2"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="supply_ripple.txt")
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--signal-bin", type=int, default=29)
    parser.add_argument("--ripple-bin", type=int, default=119)
    arguments = parser.parse_args()
    products = check_plan(arguments.points, arguments.signal_bin, arguments.ripple_bin)
    print(f"supply ripple: product bins {sorted(products)}")
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table
    print(f"supply ripple: reading {path}")
    table = read_table(path, COLUMNS)

    # Read the spur as the ripple bench does, which names the phases as top-level nodes
    table["v(p1e)"], table["v(p2)"] = table["p1e"], table["p2"]
    level, floor, common, instants = spur(table, "held", "held_quiet", arguments, products)

    figure("spur_dbfs", level)
    figure("floor_dbfs", floor)
    figure("quiet_dbfs", common)
    figure("vb_ripple_mvpp", vb_ripple_mvpp(table, "vb", "vb_quiet", instants))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"supply ripple: {error}")
