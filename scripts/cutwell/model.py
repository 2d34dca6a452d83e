"""Parameters of the real-number model from block runs"""
import numpy as np

from . import MeasureError
from .waveform import crossings

HARMONICS = (1, 3, 5)


def pulses(time, phase):
    """(rise, fall) of every whole pulse of a phase, at half its top level."""
    top = np.max(phase)
    if top <= 0:
        raise MeasureError("the phase never rises")
    rises = crossings(time, phase, top / 2, rising=True)
    falls = crossings(time, phase, top / 2, rising=False)
    found = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if not found:
        raise MeasureError("the phase holds no whole pulse")
    return found


def fit_gate_drive(inputs, gate_drive):
    """a_0 and a_in of VGS = a_0 + a_in vin, with the largest residual."""
    inputs = np.asarray(inputs, dtype=float)
    gate_drive = np.asarray(gate_drive, dtype=float)
    if inputs.size != gate_drive.size or inputs.size < 3:
        raise MeasureError(f"{gate_drive.size} VGS values at {inputs.size} inputs are too few for a line")
    if np.ptp(inputs) < 0.1:
        raise MeasureError(f"the inputs span {np.ptp(inputs):.3f} V, too little to separate a_in from a_0")
    basis = np.column_stack([np.ones_like(inputs), inputs])
    (offset, slope), *_ = np.linalg.lstsq(basis, gate_drive, rcond=None)
    return offset, slope, np.max(np.abs(gate_drive - basis @ [offset, slope]))


def fit_on_resistance(gate_drive, inputs, resistance):
    """beta and the coefficients of V_th(vin) = v_0 + v_1 vin + v_2 vin^2 in Ron = 1/(beta (VGS - V_th(vin))),
    with the largest relative residual of Ron."""
    gate_drive, inputs, resistance = (np.asarray(values, dtype=float) for values in (gate_drive, inputs, resistance))
    if not gate_drive.size == inputs.size == resistance.size or resistance.size < 8:
        raise MeasureError(f"{resistance.size} on-resistance points are too few for beta and V_th")
    if np.any(resistance <= 0) or not np.all(np.isfinite(resistance)):
        raise MeasureError("an on-resistance is not a positive number")
    if np.ptp(gate_drive) < 0.02 or np.ptp(inputs) < 0.1:
        raise MeasureError("the points do not vary VGS and the input enough to separate beta from V_th")
    basis = np.column_stack([gate_drive, -np.ones_like(inputs), -inputs, -inputs ** 2])
    weights, *_ = np.linalg.lstsq(basis, 1 / resistance, rcond=None)
    beta = weights[0]
    if beta <= 0:
        raise MeasureError(f"beta = {beta:.4g} S/V: the conductance falls as VGS rises")
    threshold = weights[1:] / beta
    error = np.max(np.abs(on_resistance(beta, threshold, gate_drive, inputs) / resistance - 1))
    return beta, threshold, error


def on_resistance(beta, threshold, gate_drive, inputs):
    """Ron = 1/(beta (VGS - V_th(vin)))."""
    inputs = np.asarray(inputs, dtype=float)
    return 1 / (beta * (np.asarray(gate_drive, dtype=float) - (threshold[0] + threshold[1] * inputs + threshold[2] * inputs ** 2)))


def plate_time_constant(time, source, plate, start, stop):
    """Time constant of a plate that follows a step of its source: the area between them over the plate's move."""
    time, source, plate = (np.asarray(values, dtype=float) for values in (time, source, plate))
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s holds too few points")
    move = plate[window][-1] - plate[window][0]
    if abs(move) < 1e-3:
        raise MeasureError(f"the plate moves by {1e3 * move:.3f} mV in the window, too little for a time constant")
    gap = source[window] - plate[window]
    area = np.sum((gap[1:] + gap[:-1]) / 2 * np.diff(time[window]))
    if abs(gap[-1]) > 1e-3 * abs(move):
        raise MeasureError("the plate has not settled at the end of the window")
    return area / move


def held_transfer(inputs, held, small=0.05):
    """Gain g from the levels within small of zero, and p_0 and p_1 of held = -g vin + p_0 + p_1 vin over every level."""
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    near = np.abs(inputs) <= small
    if inputs.size != held.size or len(set(np.round(inputs[near], 6))) < 2:
        raise MeasureError("the run holds fewer than two input levels near zero")
    if len(set(np.round(inputs[~near], 6))) < 2:
        raise MeasureError("the run holds fewer than two large input levels")
    slope, _ = np.polyfit(inputs[near], held[near], 1)
    gain = -slope
    if gain <= 0:
        raise MeasureError(f"the held gain is {gain:.4g}; the track-and-hold must invert")
    pedestal_slope, pedestal = np.polyfit(inputs, held + gain * inputs, 1)
    return gain, pedestal, pedestal_slope


def ripple_basis(instants, networks, frequency, harmonics=HARMONICS):
    """Columns of the ripple fit: one constant for each network, then cos and sin of each ripple harmonic."""
    instants = np.asarray(instants, dtype=float)
    networks = np.asarray(networks)
    columns = [(networks == network).astype(float) for network in ("a", "b")]
    for order in harmonics:
        angle = 2 * np.pi * order * frequency * instants
        columns += [np.cos(angle), np.sin(angle)]
    return np.column_stack(columns)


def fit_ripple(instants, values, networks, frequency, harmonics=HARMONICS):
    """Weights of v_r(t) = c_network + sum of a_h cos(2 pi h f t) + b_h sin(2 pi h f t) over the ripple harmonics h,
    and the rms residual."""
    values = np.asarray(values, dtype=float)
    networks = np.asarray(networks)
    if values.size != np.asarray(instants).size or values.size != networks.size:
        raise MeasureError("the ripple values, instants and networks differ in number")
    if not {"a", "b"} <= set(networks.tolist()):
        raise MeasureError("the ripple run must hold tracks of both networks")
    basis = ripple_basis(instants, networks, frequency, harmonics)
    if values.size < basis.shape[1] + 2:
        raise MeasureError(f"{values.size} tracks are too few for {basis.shape[1]} ripple terms")
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return weights, float(np.sqrt(np.mean((values - basis @ weights) ** 2)))


def ripple_at(weights, instants, networks, frequency, harmonics=HARMONICS):
    """v_r at the given track instants from the weights of fit_ripple."""
    return ripple_basis(instants, networks, frequency, harmonics) @ weights


def ripple_amplitudes(weights, harmonics=HARMONICS):
    """Peak amplitude of each ripple harmonic in the weights of fit_ripple."""
    return {order: float(np.hypot(weights[2 + 2 * index], weights[3 + 2 * index])) for index, order in enumerate(harmonics)}
