#!/usr/bin/env python3
"""Model bench: SNDR over a long record with kT/C noise"""
import argparse
import json
import math
import os
import sys
from pathlib import Path

from cutwell import MeasureError
from cutwell.icarus import run_model
from cutwell.runner import STEP_PS, clock_tracks, measure, quiet_tracks
from cutwell.simulate import signoff_files
from cutwell.spectrum import sndr
from cutwell.waveform import figure

SAMPLE_RATE = 20e6
FIRST_TRACK = 2
WARM_UP = 4


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=2048)
    parser.add_argument("--signal-bin", type=int, default=929)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    if arguments.points < 1024:
        raise MeasureError(f"a record of {arguments.points} samples is shorter than 1024")
    header, netlist = signoff_files()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # take the model's parameters, noise included, from block runs
    parameters, block_seconds = measure(folder / "blocks", header, netlist, noise=True)
    (folder / "model_parameters.json").write_text(json.dumps({key: float(value) for key, value in parameters.items()}, indent=2) + "\n")

    # run the model over a long record with a full-scale input
    frequency = arguments.signal_bin / arguments.points * SAMPLE_RATE
    stimulus = {"common": 0.5, "amplitude": 0.225, "frequency": frequency, "step_ps": STEP_PS}
    tracks = quiet_tracks(clock_tracks(FIRST_TRACK, FIRST_TRACK + WARM_UP + arguments.points - 1))
    held, model_seconds = run_model(folder / "model", "noisy", parameters, stimulus, tracks, seed=arguments.seed)
    value = sndr(held[WARM_UP:], arguments.signal_bin)

    # report the estimate
    noise = math.hypot(parameters["sigma_track"], parameters["sigma_hold"] / parameters["gain"])
    print("model: sndr_db is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, "
          "so the kT/C noise is taken from .noise of the core held in track and in hold, integrated from 1 MHz to 10 GHz, "
          f"and added as seeded Gaussian samples (seed {arguments.seed}).")
    print(f"model: {arguments.points} samples, input on bin {arguments.signal_bin} ({frequency / 1e6:.4f} MHz), "
          f"input-referred noise estimate {1e6 * noise:.1f} uV rms; CPU {block_seconds:.0f} s for the block runs, {model_seconds:.1f} s for the model")
    figure("sndr_db", value)
    figure("noise_uv", 1e6 * noise)
    figure("snr_estimate_db", 20 * math.log10(0.45 / math.sqrt(2) / noise))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
