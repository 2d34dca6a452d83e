#!/usr/bin/env python3
"""Model speed against the transistor deck"""
import json
import resource
import subprocess
import sys
from pathlib import Path

from cutwell import MeasureError
from cutwell.icarus import run_model
from cutwell.runner import STEP_PS, clock_tracks, quiet_tracks
from cutwell.spectrum import sfdr

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/cutwell.toml"
PARAMETERS = ROOT / "build/signoff/cutwell.sim.model/spec/model/tt/model_parameters.json"
POINTS, SIGNAL_BIN = 64, 29
# The sfdr deck runs to 3.8 us, whose last whole cycle is track 73.
FIRST_TRACK, LAST_TRACK = 2, 73


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def signoff_sim(bench):
    """Run one bench at tt and return the CPU seconds of it and its children."""
    print(f"speed: signoff sim {CONFIG} {bench} --corner tt", flush=True)
    started = children_seconds()
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT)
    if done.returncode != 0:
        raise MeasureError(f"the {bench} bench failed at tt")
    return children_seconds() - started


def main():
    # take the parameters at tt from the model bench's own block runs
    signoff_sim("model")
    if not PARAMETERS.is_file():
        raise MeasureError(f"the model bench left no {PARAMETERS}")
    parameters = json.loads(PARAMETERS.read_text())
    parameters.update(sigma_track=0.0, sigma_hold=0.0)

    # time the transistor deck and the model on the same 64-sample record
    transistor = signoff_sim("sfdr")
    stimulus = {"common": 0.5, "amplitude": 0.225, "frequency": SIGNAL_BIN / POINTS * 20e6, "step_ps": STEP_PS}
    held, model = run_model(ROOT / "build/model_speed", "sfdr", parameters, stimulus, quiet_tracks(clock_tracks(FIRST_TRACK, LAST_TRACK)))
    value, worst = sfdr(held[-POINTS:], SIGNAL_BIN)
    print(f"speed: the model's SFDR on the same record is {value:.1f} dBc (worst bin {worst})")
    print(f"speed: sfdr bench {transistor:.1f} s of CPU (sign-off command, ngspice and figure script), model {model:.3f} s of CPU in vvp")
    print(f"speed: the model is {transistor / model:.0f} times faster on the 64-sample record")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"speed: {error}")
