#!/usr/bin/env python3
"""SFDR bench figures"""
import argparse
import os
import sys
from pathlib import Path

from cutwell import MeasureError
from cutwell.held import held_samples, last
from cutwell.spectrum import amplitudes, floor, fold, sfdr
from cutwell.waveform import figure, read_table

import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="sfdr.txt")
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--signal-bin", type=int, default=29)
    arguments = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table
    print(f"sfdr: reading {path}")
    table = read_table(path, ["held", "p1e", "p2"])
    _, held = last(*held_samples(table, "held", "p1e", "p2"), arguments.points)
    value, worst = sfdr(held, arguments.signal_bin)
    spectrum = amplitudes(held)
    image = fold(arguments.points // 2 - arguments.signal_bin, arguments.points)
    floor_dbc, floor_bin = floor(held, arguments.signal_bin)
    print(f"sfdr: largest spur on bin {worst}; the A/B image (fs/2 - fin) is bin {image}")
    print(f"sfdr: largest bin that is no harmonic up to the 9th is bin {floor_bin}, {-value - floor_dbc:.1f} dB below the worst spur")
    figure("sfdr_dbc", value)
    figure("worst_bin", worst)
    figure("floor_dbc", floor_dbc)
    figure("floor_bin", floor_bin)
    figure("image_dbc", 20 * np.log10(spectrum[image] / spectrum[arguments.signal_bin]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sfdr: {error}")
