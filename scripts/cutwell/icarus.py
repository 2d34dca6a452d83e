"""The real-number model in Icarus"""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import MeasureError
from .simulate import cpu_seconds

MODEL = Path(__file__).resolve().parents[2] / "model"
SOURCES = [MODEL / "cutwell_th.sv", MODEL / "cutwell_th_tb.sv"]

# Parameters of cutwell_th, by the names that the runner measures them under
MODEL_PARAMETERS = {"beta": "BETA", "vth_0": "VTH0", "vth_1": "VTH1", "vth_2": "VTH2", "a_0": "A0", "a_in": "AIN",
                    "c_h": "C_H", "gain": "GAIN", "p_0": "P0", "p_1": "P1", "sigma_track": "SIGMA_TRACK",
                    "sigma_hold": "SIGMA_HOLD", "source_ohm": "SOURCE_OHM"}
STIMULUS_PARAMETERS = {"common": "COMMON", "amplitude": "AMPLITUDE", "frequency": "FREQUENCY", "step_ps": "STEP_PS"}


def compile_model(folder, name, parameters, stimulus, seed=1):
    """Build the model and its testbench with the given parameters; returns the vvp file."""
    missing = [key for key in [*MODEL_PARAMETERS, *STIMULUS_PARAMETERS] if key not in {**parameters, **stimulus}]
    if missing:
        raise MeasureError(f"the model lacks the parameters {', '.join(missing)}")
    options = []
    for key, value in {**parameters, **stimulus}.items():
        if key not in MODEL_PARAMETERS and key not in STIMULUS_PARAMETERS:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"the model parameter {key} is {value}")
        options.append(f"-Pcutwell_th_tb.{MODEL_PARAMETERS.get(key) or STIMULUS_PARAMETERS[key]}={value:.12g}")
    options.append(f"-Pcutwell_th_tb.SEED={int(seed)}")
    output = Path(folder) / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), *options, *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return output


def write_stimulus(path, tracks):
    """One line per track: start and sampling instant in ps, and v_r of both halves in V."""
    lines = [f"{start * 1e12:.3f} {stop * 1e12:.3f} {ripple_p:.9e} {ripple_n:.9e}" for start, stop, ripple_p, ripple_n in tracks]
    if not lines:
        raise MeasureError("the stimulus holds no track")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, name, parameters, stimulus, tracks, seed=1):
    """Held samples of the model for the given tracks, with the CPU seconds of compiling and of running."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    program = compile_model(folder, name, parameters, stimulus, seed)
    compiled = cpu_seconds()
    write_stimulus(folder / f"{name}.stimulus", tracks)
    held_path = folder / f"{name}.held"
    held_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(program.resolve()), f"+stimulus={name}.stimulus", f"+held={held_path.name}"], cwd=folder,
                          capture_output=True, text=True)
    ran = cpu_seconds()
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)", done.stdout + done.stderr):
        raise MeasureError(f"{name}: the model stopped: {(done.stdout + done.stderr).strip()[-300:]}")
    held = read_held(held_path, len(tracks))
    print(f"{name}: {len(held)} held samples in {ran - compiled:.2f} s of CPU ({compiled - started:.2f} s to compile)", flush=True)
    return held, ran - compiled


def read_held(path, count):
    """The held values of a model run, which must hold one line for each track."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"the model wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            index, _, value = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path.name}: line {number} is not 'index instant held'") from None
        if index != number - 1 or not math.isfinite(value):
            raise MeasureError(f"{path.name}: line {number} is out of order or not finite")
        rows.append(value)
    if len(rows) != count:
        raise MeasureError(f"{path.name} holds {len(rows)} samples, not {count}")
    return np.array(rows)
