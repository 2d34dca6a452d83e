"""Real-number model tests in Icarus"""
from pathlib import Path

import numpy as np
import pytest

from cutwell import MeasureError
from cutwell.icarus import read_held, run_model

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 29 / 64 * 20e6
# Ron = 1/(0.04 * 0.5) = 50 ohm, so (R_s + Ron) C_H = 100 ps
PARAMETERS = {"source_ohm": 50.0, "beta": 0.04, "vth_0": 0.0, "vth_1": 0.0, "vth_2": 0.0, "a_0": 0.5, "a_in": 0.0,
              "c_h": 1e-12, "gain": 0.65, "p_0": 0.0, "p_1": 0.0, "sigma_track": 0.0, "sigma_hold": 0.0}
STIMULUS = {"common": 0.5, "amplitude": 0.225, "frequency": FREQUENCY, "step_ps": 100.0}


def tracks(count, ripple=0.0):
    return [(50.1e-9 + 50e-9 * index, 75.1e-9 + 50e-9 * index, ripple, ripple) for index in range(count)]


def expected(track_list, tau):
    """Held samples of an RC-tracked differential sine, in steady state."""
    omega = 2 * np.pi * FREQUENCY
    instants = np.array([stop for _, stop, _, _ in track_list])
    plate = 0.225 / np.hypot(1, omega * tau) * np.sin(omega * instants - np.arctan(omega * tau))
    return -0.65 * 2 * plate


def test_model_tracks_through_source_and_on_resistance(tmp_path):
    print("with R_s + Ron = 100 ohm and C_H = 1 pF the held samples lag the input by 100 ps")
    track_list = tracks(20)
    held, _ = run_model(tmp_path, "lag", PARAMETERS, STIMULUS, track_list)
    assert held == pytest.approx(expected(track_list, 100e-12), abs=5e-6)
    assert np.max(np.abs(held - expected(track_list, 200e-12))) > 1e-3


def test_ripple_raises_the_gate_drive(tmp_path):
    print("a ripple of +0.1 V on VGS cuts Ron to 41.7 ohm, so the lag falls to 91.7 ps")
    track_list = tracks(20, ripple=0.1)
    held, _ = run_model(tmp_path, "ripple", PARAMETERS, STIMULUS, track_list)
    assert held == pytest.approx(expected(track_list, (50 + 1 / (0.04 * 0.6)) * 1e-12), abs=5e-6)


def test_noise_is_seeded_and_scaled(tmp_path):
    print("a 1 mV track noise gives 0.65 mV at the output; one seed repeats, another does not")
    quiet_input = STIMULUS | {"amplitude": 0.0}
    noisy = PARAMETERS | {"sigma_track": 1e-3}
    first, _ = run_model(tmp_path, "first", noisy, quiet_input, tracks(400), seed=3)
    again, _ = run_model(tmp_path, "again", noisy, quiet_input, tracks(400), seed=3)
    other, _ = run_model(tmp_path, "other", noisy, quiet_input, tracks(400), seed=4)
    assert np.std(first) == pytest.approx(0.65e-3, rel=0.1)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_model_refuses_missing_parameters_and_stimulus(tmp_path):
    print("a missing parameter, an empty stimulus or an unordered one fails")
    with pytest.raises(MeasureError, match="lacks"):
        run_model(tmp_path, "partial", {"beta": 0.1}, STIMULUS, tracks(2))
    with pytest.raises(MeasureError, match="no track"):
        run_model(tmp_path, "empty", PARAMETERS, STIMULUS, [])
    with pytest.raises(MeasureError, match="out of order"):
        run_model(tmp_path, "unordered", PARAMETERS, STIMULUS, list(reversed(tracks(3))))


@pytest.mark.parametrize("case, message", [("held_short.txt", "not 3"), ("held_garbled.txt", "line 2"),
                                           ("held_out_of_order.txt", "out of order"), ("absent.txt", "no absent.txt")])
def test_held_file_must_be_whole(case, message):
    print(f"{case} is refused")
    with pytest.raises(MeasureError, match=message):
        read_held(CASES / case, 3)
