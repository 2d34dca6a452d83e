"""Model parameters from block runs, and the model's clock"""
import math

import numpy as np

from . import MeasureError
from .parameters import core_run, hold_capacitance, noise_runs, ripple_run, switch_run
from .model import ripple_amplitudes, ripple_at

# The benches' clock: 20 MHz from 50 ns with 200 ps edges, high (track) for half the period
CLOCK_DELAY = 50e-9
CLOCK_EDGE = 200e-12
PERIOD = 50e-9
SOURCE_OHM = 50.0
STEP_PS = 100.0


def clock_tracks(first, last):
    """(start, sampling instant, middle) of tracks first to last, at the middles of the clock's edges."""
    tracks = []
    for index in range(first, last + 1):
        start = CLOCK_DELAY + index * PERIOD + CLOCK_EDGE / 2
        tracks.append((start, start + PERIOD / 2, start + PERIOD / 4))
    return tracks


def measure(folder, header, netlist, ripple_frequency=None, noise=False):
    """Every model parameter from block runs at the corner in hand, with the CPU seconds that they took."""
    parameters, seconds = {"source_ohm": SOURCE_OHM}, 0.0

    core, spent = core_run(folder, header, netlist)
    seconds += spent
    print(f"core: VGS = {core['a_0']:.5f} V + {core['a_in']:.5f} vin (largest residual {1e3 * core['gate_drive_error']:.2f} mV), "
          f"gain {core['gain']:.5f}, pedestal {1e3 * core['p_0']:.4f} mV + {core['p_1']:.3g} vin", flush=True)

    (beta, threshold, error), spent = switch_run(folder, header, netlist, core["a_0"], core["a_in"])
    seconds += spent
    print(f"switch: beta {beta:.5f} S/V, V_th = {threshold[0]:.4f} + {threshold[1]:.4f} vin + {threshold[2]:.4f} vin^2 V "
          f"(largest Ron residual {100 * error:.2f} %)", flush=True)
    capacitance, spread = hold_capacitance(core["plate_constants"], beta, threshold)
    print(f"core: the plate's time constants give C_H = {1e12 * capacitance:.4f} pF (spread {100 * spread:.1f} %)", flush=True)
    if spread > 0.15:
        raise MeasureError(f"the plate's time constants disagree with Ron C_H by up to {100 * spread:.0f} %, so Ron(VGS, vin) does not hold")
    parameters.update(beta=beta, vth_0=threshold[0], vth_1=threshold[1], vth_2=threshold[2], a_0=core["a_0"], a_in=core["a_in"],
                      c_h=capacitance, gain=core["gain"], p_0=core["p_0"], p_1=core["p_1"], sigma_track=0.0, sigma_hold=0.0)

    if ripple_frequency is not None:
        (fits, tracks), spent = ripple_run(folder, header, netlist, ripple_frequency)
        seconds += spent
        for side, (weights, residual) in fits.items():
            amplitudes = ", ".join(f"{1e6 * value:.2f} uV" for value in ripple_amplitudes(weights).values())
            print(f"refresh: v_r of the {side} half over {tracks} tracks: harmonics 1, 3, 5 of {amplitudes}, "
                  f"rms residual {1e6 * residual:.2f} uV", flush=True)
        parameters["ripple_fits"] = fits

    if noise:
        gate_drive = core["a_0"] + core["a_in"] * 0.5
        (track_p, track_n, hold), spent = noise_runs(folder, header, netlist, gate_drive)
        seconds += spent
        parameters["sigma_track"] = math.hypot(track_p, track_n)
        parameters["sigma_hold"] = hold
        print(f"noise: estimate from .noise, {1e6 * track_p:.2f} uV and {1e6 * track_n:.2f} uV across the hold capacitors "
              f"in track, {1e6 * hold:.2f} uV at the output in hold", flush=True)
    return parameters, seconds


def ripple_tracks(parameters, tracks, frequency, first_network="a"):
    """(start, sampling instant, v_r of each half) for the model, from the ripple fits; networks alternate."""
    fits = parameters["ripple_fits"]
    middles = np.array([middle for _, _, middle in tracks])
    other = "b" if first_network == "a" else "a"
    networks = np.array([first_network if index % 2 == 0 else other for index in range(len(tracks))])
    values = {side: ripple_at(fits[side][0], middles, networks, frequency) for side in ("p", "n")}
    return [(start, stop, values["p"][index], values["n"][index]) for index, (start, stop, _) in enumerate(tracks)]


def quiet_tracks(tracks):
    return [(start, stop, 0.0, 0.0) for start, stop, _ in tracks]
