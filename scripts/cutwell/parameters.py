"""Block runs that give the model its parameters"""
import math
from pathlib import Path

import numpy as np

from . import MeasureError
from .held import held_samples
from .model import (fit_gate_drive, fit_on_resistance, fit_ripple, held_transfer, on_resistance, plate_time_constant,
                    pulses, ripple_amplitudes)
from .simulate import printed, run
from .waveform import read_table, sample

MODEL = Path(__file__).resolve().parents[2] / "model"
PERIOD = 50e-9
FIRST_TRACK = 80e-9

# Differential input of each track of the core run: nine tracks at zero while VB settles under
# the refresh load, then a small step either way for the gain, and full-scale levels with a
# small step at each for the plate's time constant at both ends of the range.
CORE_LEVELS = [0.0] * 9 + [0.0, 0.02, -0.02, 0.42, 0.44, -0.42, -0.44, 0.0]
SETTLED_TRACKS = 9
STEP_INTO_TRACK = 10e-9
GATE_DRIVE_READ = 18e-9
COMMON_MODE = 0.5

# The ripple run's tracks are fitted from this time on, once the ripple on VB has built up.
RIPPLE_SETTLE = 400e-9

# On-resistance points within this distance of the working VGS line are fitted.
GATE_WINDOW = 0.025


def input_sources(levels):
    """The core run's input sources: each track's level applied STEP_INTO_TRACK after its start."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [f"0 {COMMON_MODE}"]
        for index, level in enumerate(levels):
            previous = levels[index - 1] if index else 0.0
            when = FIRST_TRACK + PERIOD * index + STEP_INTO_TRACK
            points += [f"{when:.4e} {COMMON_MODE + sign * previous / 2:.4f}", f"{when + 0.2e-9:.4e} {COMMON_MODE + sign * level / 2:.4f}"]
        lines.append(f"Vin{side} in{side}_source 0 pwl(" + " ".join(points) + ")")
    return lines


def measure_core(table, levels=CORE_LEVELS):
    """Gate drive, plate time constants and held transfer from the core run's table."""
    time = table["time"]
    instants, held = held_samples(table, "held", "v(p1e)", "v(p2)")
    tracks = np.rint((instants - FIRST_TRACK - 21e-9) / PERIOD).astype(int)
    measured = [index for index in range(SETTLED_TRACKS, len(levels))]
    if not set(measured) <= set(tracks.tolist()):
        raise MeasureError(f"the core run holds samples of tracks {sorted(tracks.tolist())}, not every track from {SETTLED_TRACKS}")

    # read VGS after each step
    inputs, drives = [], []
    for index in measured:
        read = FIRST_TRACK + PERIOD * index + GATE_DRIVE_READ
        for side in ("p", "n"):
            inputs.append(sample(time, table[f"v(in{side})"], [read])[0])
            drives.append(sample(time, table[f"v(gate_{side})"], [read])[0] - inputs[-1])
    a_0, a_in, drive_error = fit_gate_drive(inputs, drives)

    # time the plates on the small steps
    constants = []
    for index in measured:
        if abs(levels[index] - levels[index - 1]) > 0.05 or levels[index] == levels[index - 1]:
            continue
        start = FIRST_TRACK + PERIOD * index + STEP_INTO_TRACK - 0.5e-9
        stop = FIRST_TRACK + PERIOD * index + GATE_DRIVE_READ
        for side in ("p", "n"):
            plate = table[f"a{side}"]
            tau = plate_time_constant(time, table[f"v(in{side})"], plate, start, stop)
            vin = sample(time, plate, [stop])[0]
            vgs = sample(time, table[f"v(gate_{side})"], [stop])[0] - vin
            constants.append((tau, vgs, vin))
    if len(constants) < 4:
        raise MeasureError(f"{len(constants)} small steps are too few for the plate's time constant")

    # take the held transfer at the end of each hold
    by_track = dict(zip(tracks.tolist(), held))
    gain, pedestal, pedestal_slope = held_transfer([levels[index] for index in measured], [by_track[index] for index in measured])
    return {"a_0": a_0, "a_in": a_in, "gate_drive_error": drive_error, "gain": gain, "p_0": pedestal, "p_1": pedestal_slope,
            "plate_constants": constants}


def measure_switch(table, a_0, a_in):
    """beta and V_th(vin) from the switch run, fitted near the working line VGS = a_0 + a_in vin."""
    current, drain_source, drive, vin = (table[name] for name in ("current", "vds", "vgs", "vin"))
    if np.any(current <= 0):
        raise MeasureError("the load current does not flow from the input through Ms at every point")
    near = np.abs(drive - (a_0 + a_in * vin)) <= GATE_WINDOW
    if np.count_nonzero(near) < 8:
        raise MeasureError(f"only {np.count_nonzero(near)} on-resistance points lie within {GATE_WINDOW} V of the working VGS")
    return fit_on_resistance(drive[near], vin[near], drain_source[near] / current[near])


def hold_capacitance(constants, beta, threshold):
    """C_H that makes Ron C_H equal each measured plate time constant: the median, and the spread about it."""
    values = np.array([tau / on_resistance(beta, threshold, vgs, vin) for tau, vgs, vin in constants])
    if np.any(values <= 0):
        raise MeasureError("a plate time constant is not positive")
    middle = float(np.median(values))
    return middle, float(np.max(np.abs(values / middle - 1)))


def measure_ripple(table, frequency, settle=RIPPLE_SETTLE):
    """Fit v_r of both halves over the settled tracks of the ripple run."""
    time = table["time"]
    rows = []
    for network in ("a", "b"):
        for rise, fall in pulses(time, table[f"v(use_{network})"]):
            middle = (rise + fall) / 2
            if middle >= settle:
                rows.append((middle, network))
    rows.sort()
    instants = np.array([row[0] for row in rows])
    networks = np.array([row[1] for row in rows])
    fits = {}
    for side in ("p", "n"):
        values = sample(time, table[f"ripple_{side}"], instants)
        weights, residual = fit_ripple(instants, values, networks, frequency)
        fundamental = ripple_amplitudes(weights)[1]
        if residual > 0.05 * fundamental:
            raise MeasureError(f"the ripple fit of the {side} half leaves {1e6 * residual:.2f} uV rms against a "
                               f"{1e6 * fundamental:.2f} uV fundamental, so the ripple has not settled")
        fits[side] = (weights, residual)
    return fits, len(instants)


def core_run(folder, header, netlist):
    text, seconds = run(MODEL / "core.sp", folder, "core", header, netlist, lines=input_sources(CORE_LEVELS))
    columns = ["v(inp_source)", "v(inn_source)", "v(inp)", "v(inn)", "ap", "an", "v(gate_p)", "v(gate_n)", "held", "v(p1e)", "v(p2)",
               "v(use_a)", "v(use_b)"]
    return measure_core(read_table(Path(folder) / "core.txt", columns)), seconds


def switch_run(folder, header, netlist, a_0, a_in):
    _, seconds = run(MODEL / "switch.sp", folder, "switch", header, netlist)
    table = read_table(Path(folder) / "switch.txt", ["current", "vds", "vgs", "vin"], sweep=True)
    return measure_switch(table, a_0, a_in), seconds


def ripple_run(folder, header, netlist, frequency):
    _, seconds = run(MODEL / "refresh.sp", folder, "refresh", header, netlist, {"fripple": f"{frequency:.10g}"})
    table = read_table(Path(folder) / "refresh.txt", ["ripple_p", "ripple_n", "vb_ripple", "v(use_a)", "v(use_b)"])
    return measure_ripple(table, frequency), seconds


def noise_runs(folder, header, netlist, gate_drive):
    """Integrated noise in track (each half, across its hold capacitor) and in hold (outp - outn), in V rms."""
    text, track_seconds = run(MODEL / "noise_track.sp", folder, "noise_track", header, netlist, {"vgs_track": f"{gate_drive:.6f}"})
    track = printed(text, ["track_p_v", "track_n_v", "gate_drive_p", "gate_drive_n"])
    for side in ("p", "n"):
        if abs(track[f"gate_drive_{side}"] - gate_drive) > 0.02:
            raise MeasureError(f"the {side} gate sits {track[f'gate_drive_{side}']:.4f} V above its input in the track noise run, "
                               f"not {gate_drive:.4f} V")
    text, hold_seconds = run(MODEL / "noise_hold.sp", folder, "noise_hold", header, netlist)
    hold = printed(text, ["hold_v"])["hold_v"]
    values = (track["track_p_v"], track["track_n_v"], hold)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"an integrated noise is not a positive number: {values}")
    return values, track_seconds + hold_seconds
