"""Model parameter tests"""
import numpy as np
import pytest

from cutwell import MeasureError
from cutwell.model import (fit_gate_drive, fit_on_resistance, fit_ripple, held_transfer, on_resistance, plate_time_constant,
                           pulses, ripple_amplitudes, ripple_at)
from cutwell.parameters import (CORE_LEVELS, FIRST_TRACK, PERIOD, STEP_INTO_TRACK, hold_capacitance, input_sources, measure_ripple,
                                measure_switch)
from cutwell.spectrum import sndr

RIPPLE = 119 / 64 * 20e6


def test_gate_drive_line():
    print("VGS = 0.70 V - 0.024 vin is read back from five inputs")
    inputs = np.array([0.275, 0.4, 0.5, 0.6, 0.725])
    a_0, a_in, error = fit_gate_drive(inputs, 0.70 - 0.024 * inputs)
    assert a_0 == pytest.approx(0.70, abs=1e-9)
    assert a_in == pytest.approx(-0.024, abs=1e-9)
    assert error < 1e-9


def test_gate_drive_refuses_too_little():
    print("two points, or inputs that hardly differ, are refused")
    with pytest.raises(MeasureError, match="too few"):
        fit_gate_drive([0.3, 0.7], [0.7, 0.69])
    with pytest.raises(MeasureError, match="span"):
        fit_gate_drive([0.5, 0.51, 0.52], [0.7, 0.7, 0.7])


def grid(beta=0.12, threshold=(0.47, 0.15, -0.05)):
    drive, inputs = np.meshgrid(np.linspace(0.66, 0.72, 7), np.linspace(0.25, 0.75, 11))
    return drive.ravel(), inputs.ravel(), on_resistance(beta, threshold, drive.ravel(), inputs.ravel())


def test_on_resistance_fit_recovers_beta_and_threshold():
    print("Ron from beta 0.12 S/V and V_th = 0.47 + 0.15 vin - 0.05 vin^2 is fitted back")
    beta, threshold, error = fit_on_resistance(*grid())
    assert beta == pytest.approx(0.12, rel=1e-6)
    assert threshold == pytest.approx([0.47, 0.15, -0.05], abs=1e-6)
    assert error < 1e-6


def test_on_resistance_follows_beta():
    print("doubling beta halves Ron, and a higher threshold raises it")
    assert on_resistance(0.24, (0.47, 0.15, 0), 0.7, 0.5) == pytest.approx(on_resistance(0.12, (0.47, 0.15, 0), 0.7, 0.5) / 2)
    assert on_resistance(0.12, (0.50, 0.15, 0), 0.7, 0.5) > on_resistance(0.12, (0.47, 0.15, 0), 0.7, 0.5)
    assert fit_on_resistance(*grid(beta=0.24))[0] == pytest.approx(0.24, rel=1e-6)


def test_on_resistance_refuses_garbled_points():
    print("a negative Ron, too few points or a single VGS are refused")
    drive, inputs, resistance = grid()
    resistance[3] = -resistance[3]
    with pytest.raises(MeasureError, match="positive"):
        fit_on_resistance(drive, inputs, resistance)
    with pytest.raises(MeasureError, match="too few"):
        fit_on_resistance(drive[:5], inputs[:5], resistance[:5])
    with pytest.raises(MeasureError, match="separate"):
        fit_on_resistance(np.full(20, 0.7), np.linspace(0.3, 0.7, 20), np.full(20, 50.0))


def step_response(tau, move, start=1e-9):
    time = np.linspace(0, 10e-9, 20001)
    source = np.where(time >= start, move, 0.0)
    plate = np.where(time >= start, move * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, source, plate


@pytest.mark.parametrize("move", [0.01, -0.02])
def test_plate_time_constant(move):
    print(f"a 55 ps plate reads 55 ps for a step of {1e3 * move:+.0f} mV")
    time, source, plate = step_response(55e-12, move)
    assert plate_time_constant(time, source, plate, 0.5e-9, 9e-9) == pytest.approx(55e-12, rel=0.01)


def test_plate_time_constant_refuses_bad_windows():
    print("no move, an unsettled plate and an empty window are refused")
    time, source, plate = step_response(55e-12, 0.01)
    with pytest.raises(MeasureError, match="moves by"):
        plate_time_constant(time, source, plate, 2e-9, 9e-9)
    with pytest.raises(MeasureError, match="settled"):
        plate_time_constant(time, source, plate, 0.5e-9, 1.05e-9)
    with pytest.raises(MeasureError, match="too few"):
        plate_time_constant(time, source, plate, 20e-9, 30e-9)


def test_held_transfer():
    print("held = -0.65 vin + 10 uV + 2e-4 vin gives g 0.65, p_0 10 uV, p_1 2e-4")
    inputs = np.array([0, 0.02, -0.02, 0.42, 0.44, -0.42, -0.44, 0])
    gain, pedestal, slope = held_transfer(inputs, -0.65 * inputs + 1e-5 + 2e-4 * inputs ** 3 / 0.44 ** 2)
    assert gain == pytest.approx(0.65, abs=2e-4)
    assert pedestal == pytest.approx(1e-5, abs=1e-6)
    assert slope == pytest.approx(1.6e-4, rel=0.2)


def test_held_transfer_refuses():
    print("a gain that does not invert, or missing levels, are refused")
    inputs = np.array([0, 0.02, -0.02, 0.42, -0.42])
    with pytest.raises(MeasureError, match="invert"):
        held_transfer(inputs, 0.65 * inputs)
    with pytest.raises(MeasureError, match="near zero"):
        held_transfer(np.array([0.0, 0.42, -0.42]), np.array([0.0, -0.27, 0.27]))
    with pytest.raises(MeasureError, match="large"):
        held_transfer(np.array([0.0, 0.02, -0.02]), np.array([0.0, -0.013, 0.013]))


def ripple_tracks(count=12, start=440e-9):
    instants = start + 50e-9 * np.arange(count) + 10.9e-9
    networks = np.array(["a", "b"] * (count // 2))
    return instants, networks


def known_ripple(instants, networks, fundamental=180e-6, phase=0.4):
    values = fundamental * np.cos(2 * np.pi * RIPPLE * instants + phase)
    values += 12e-6 * np.sin(2 * np.pi * 3 * RIPPLE * instants) + 4e-6 * np.cos(2 * np.pi * 5 * RIPPLE * instants)
    return values + np.where(networks == "a", 2e-6, -3e-6)


def test_ripple_fit_recovers_harmonics():
    print("a 180 uV fundamental with 12 uV and 4 uV harmonics is read back from 12 tracks")
    instants, networks = ripple_tracks()
    weights, residual = fit_ripple(instants, known_ripple(instants, networks), networks, RIPPLE)
    amplitudes = ripple_amplitudes(weights)
    assert amplitudes[1] == pytest.approx(180e-6, rel=1e-6)
    assert amplitudes[3] == pytest.approx(12e-6, rel=1e-5)
    assert amplitudes[5] == pytest.approx(4e-6, rel=1e-5)
    assert weights[:2] == pytest.approx([2e-6, -3e-6], abs=1e-11)
    assert residual < 1e-10
    later = instants + 3.2e-6
    assert ripple_at(weights, later, networks, RIPPLE) == pytest.approx(known_ripple(later, networks), abs=1e-11)


def test_ripple_fit_refuses():
    print("too few tracks, or tracks of one network, are refused")
    instants, networks = ripple_tracks(8)
    with pytest.raises(MeasureError, match="too few"):
        fit_ripple(instants, known_ripple(instants, networks), networks, RIPPLE)
    instants, networks = ripple_tracks()
    with pytest.raises(MeasureError, match="both networks"):
        fit_ripple(instants, known_ripple(instants, networks), np.full(instants.size, "a"), RIPPLE)


def ripple_table(transient=0.0):
    time = np.arange(0, 1010e-9, 0.1e-9)
    table = {"time": time}
    for network, offset in (("a", 0), ("b", 50e-9)):
        phase = (time - 80e-9 - offset) % 100e-9
        table[f"v(use_{network})"] = np.where(phase < 21.8e-9, 1.2, 0.0)
    networks = np.where(table["v(use_a)"] > 0.6, "a", "b")
    values = known_ripple(time, networks) + transient * np.exp(-time / 150e-9)
    table["ripple_p"] = values
    table["ripple_n"] = values
    return table


def test_ripple_run_is_fitted_after_settling():
    print("the ripple run's settled tracks give back the fundamental")
    fits, tracks = measure_ripple(ripple_table(), RIPPLE)
    assert tracks == 12
    assert ripple_amplitudes(fits["p"][0])[1] == pytest.approx(180e-6, rel=1e-3)


def test_ripple_run_that_has_not_settled_fails():
    print("a decay as large as the ripple itself through the fitted tracks is refused")
    with pytest.raises(MeasureError, match="not settled"):
        measure_ripple(ripple_table(transient=3e-3), RIPPLE)


def test_pulses():
    print("two whole pulses are found, and a flat phase is refused")
    time = np.linspace(0, 100e-9, 1001)
    phase = np.where((time % 50e-9) > 25e-9, 1.2, 0.0)
    found = pulses(time, phase)
    assert len(found) == 2
    assert found[0][1] - found[0][0] == pytest.approx(25e-9, abs=0.2e-9)
    with pytest.raises(MeasureError):
        pulses(time, np.zeros_like(time))


def test_core_inputs_step_in_mid_track():
    print("each track's level is applied 10 ns into the track, on both sides with opposite signs")
    lines = input_sources(CORE_LEVELS)
    assert lines[0].startswith("Vinp") and lines[1].startswith("Vinn")
    words = lines[0].split("(")[1].rstrip(")").split()
    times = [float(word) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    negative = [float(word) for word in lines[1].split("(")[1].rstrip(")").split()[1::2]]
    index = CORE_LEVELS.index(0.42)
    when = FIRST_TRACK + PERIOD * index + STEP_INTO_TRACK
    position = times.index(float(f"{when + 0.2e-9:.4e}"))
    assert values[position] == pytest.approx(0.5 + 0.21)
    assert negative[position] == pytest.approx(0.5 - 0.21)
    assert values[position - 1] == pytest.approx(0.5 + CORE_LEVELS[index - 1] / 2)


def test_sndr_with_a_known_spur():
    print("a spur 70 dB below the signal gives 70 dB")
    index = np.arange(2048)
    record = 0.3 * np.sin(2 * np.pi * 929 * index / 2048) + 0.3 * 10 ** (-70 / 20) * np.sin(2 * np.pi * 17 * index / 2048)
    assert sndr(record, 929) == pytest.approx(70, abs=0.01)


def test_sndr_with_white_noise():
    print("white noise 64 dB below a full-scale sine's power reads 64 dB within 0.3 dB")
    generator = np.random.default_rng(7)
    index = np.arange(4096)
    amplitude = 0.29
    sigma = amplitude / np.sqrt(2) * 10 ** (-64 / 20)
    record = amplitude * np.sin(2 * np.pi * 1857 * index / 4096) + generator.normal(0, sigma, index.size)
    assert sndr(record, 1857) == pytest.approx(64, abs=0.3)


def test_sndr_refuses():
    print("an odd record, a DC signal bin and an empty record are refused")
    index = np.arange(64)
    with pytest.raises(MeasureError):
        sndr(np.sin(2 * np.pi * 29 * index[:63] / 64), 29)
    with pytest.raises(MeasureError):
        sndr(np.sin(2 * np.pi * 29 * index / 64), 0)
    with pytest.raises(MeasureError, match="no signal"):
        sndr(np.zeros(64), 29)


def switch_table(beta=0.12, threshold=(0.47, 0.15, -0.05)):
    drive, inputs = np.meshgrid(np.linspace(0.45, 1.0, 56), np.linspace(0.25, 0.75, 21))
    drive, inputs = drive.ravel(), inputs.ravel()
    resistance = on_resistance(beta, threshold, drive, inputs)
    current = np.full(drive.size, 2e-4)
    return {"sweep": inputs, "current": current, "vds": current * resistance, "vgs": drive, "vin": inputs}


def test_switch_run_is_fitted_near_the_working_line():
    print("the switch run's points near VGS = 0.70 V - 0.024 vin give back beta and V_th")
    beta, threshold, error = measure_switch(switch_table(), 0.70, -0.024)
    assert beta == pytest.approx(0.12, rel=1e-6)
    assert threshold == pytest.approx([0.47, 0.15, -0.05], abs=1e-6)


def test_switch_run_refuses_reversed_current_and_a_distant_line():
    print("a current that flows the wrong way, or a working line outside the sweep, is refused")
    table = switch_table()
    table["current"] = -table["current"]
    with pytest.raises(MeasureError, match="does not flow"):
        measure_switch(table, 0.70, -0.024)
    with pytest.raises(MeasureError, match="within"):
        measure_switch(switch_table(), 1.5, 0.0)


def test_hold_capacitance_from_time_constants():
    print("time constants of Ron times 1 pF give 1 pF, and the spread shows a step that disagrees")
    threshold = (0.47, 0.15, -0.05)
    points = [(0.70, 0.5), (0.69, 0.72), (0.71, 0.28), (0.70, 0.51)]
    constants = [(on_resistance(0.12, threshold, vgs, vin) * 1e-12, vgs, vin) for vgs, vin in points]
    value, spread = hold_capacitance(constants, 0.12, threshold)
    assert value == pytest.approx(1e-12, rel=1e-9)
    assert spread < 1e-9
    constants[0] = (2 * constants[0][0], *constants[0][1:])
    assert hold_capacitance(constants, 0.12, threshold)[1] == pytest.approx(1.0, rel=1e-6)
