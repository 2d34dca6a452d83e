#!/usr/bin/env python3
"""Ripple bench: transistors and model"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cutwell import MeasureError
from cutwell.icarus import run_model
from cutwell.runner import STEP_PS, clock_tracks, measure, quiet_tracks, ripple_tracks
from cutwell.simulate import run, signoff_files
from cutwell.spectrum import check_plan, ripple_spur
from cutwell.waveform import figure
from ripple_figures import figures, require_floor

ROOT = Path(__file__).resolve().parents[1]
SAMPLE_RATE = 20e6
# The first track after run rises; network A serves it.
FIRST_TRACK = 2
# A transistor sample is taken this long at most after the clock's falling edge.
SAMPLING_DELAY = 5e-9


def model_record(instants):
    """The model's tracks, from the first after run rises to the last that the transistor record holds, and the
    positions of the transistor's samples among them."""
    falls = np.array([stop for _, stop, _ in clock_tracks(0, int(instants[-1] / 50e-9) + 1)])
    positions = []
    for instant in instants:
        before = np.nonzero((falls <= instant) & (falls > instant - SAMPLING_DELAY))[0]
        if before.size != 1:
            raise MeasureError(f"the transistor sample at {1e9 * instant:.2f} ns follows no falling clock edge within {1e9 * SAMPLING_DELAY:.0f} ns")
        positions.append(before[0] - FIRST_TRACK)
    if positions[0] < 0:
        raise MeasureError("the transistor record starts before run rises")
    return clock_tracks(FIRST_TRACK, FIRST_TRACK + positions[-1]), positions


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--signal-bin", type=int, default=29)
    parser.add_argument("--ripple-bin", type=int, default=119)
    arguments = parser.parse_args()
    header, netlist = signoff_files()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    products = check_plan(arguments.points, arguments.signal_bin, arguments.ripple_bin)
    signal_frequency = arguments.signal_bin / arguments.points * SAMPLE_RATE
    ripple_frequency = arguments.ripple_bin / arguments.points * SAMPLE_RATE

    # run the transistor deck
    _, transistor_seconds = run(ROOT / "benches" / "ripple.sp", folder, "ripple", header, netlist)
    values, instants = figures(folder / "ripple.txt", arguments.points, arguments.signal_bin, arguments.ripple_bin)

    # take the model's parameters from block runs
    parameters, block_seconds = measure(folder / "blocks", header, netlist, ripple_frequency=ripple_frequency)

    # run the model with and without ripple on the same record
    tracks, positions = model_record(instants)
    stimulus = {"common": 0.5, "amplitude": 0.225, "frequency": signal_frequency, "step_ps": STEP_PS}
    rippled, rippled_seconds = run_model(folder / "model", "rippled", parameters, stimulus,
                                         ripple_tracks(parameters, tracks, ripple_frequency))
    quiet, quiet_seconds = run_model(folder / "model", "quiet", parameters, stimulus, quiet_tracks(tracks))
    level, worst, floor, floor_bin = ripple_spur(rippled[positions], quiet[positions], arguments.signal_bin, products)

    # keep the model's samples beside the transistors' for the plots
    table = np.column_stack([instants, rippled[positions], quiet[positions]])
    np.savetxt(folder / "model.txt", table, header="time held held_quiet", comments="")
    print(f"model: the ripple adds {level:.1f} dBFS on bin {worst}; floor {floor:.1f} dBFS on bin {floor_bin}")
    require_floor("the model", level, floor)
    print(f"ripple: CPU {transistor_seconds:.0f} s for the transistor deck, {block_seconds:.0f} s for the block runs, "
          f"{rippled_seconds + quiet_seconds:.1f} s for the model")

    figure("model_spur_dbfs", level)
    figure("model_floor_dbfs", floor)
    figure("model_error_db", abs(level - values["spur_dbfs"]))
    figure("model_cpu_s", block_seconds + rippled_seconds + quiet_seconds)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ripple: {error}")
