"""Model record of the ripple bench"""
import numpy as np
import pytest

from cutwell import MeasureError
from ripple_bench import model_record


def test_record_matches_the_transistor_samples():
    print("transistor samples 1 ns after the falling clock edges of periods 10 to 73 map onto the model's tracks")
    instants = 75.1e-9 + 50e-9 * np.arange(10, 74) + 1e-9
    tracks, positions = model_record(instants)
    assert positions == list(range(8, 72))
    assert len(tracks) == 72
    assert tracks[positions[0]][1] == pytest.approx(instants[0] - 1e-9)


def test_record_refuses_samples_off_the_clock():
    print("a sample 20 ns after a clock edge, or one before run rises, is refused")
    with pytest.raises(MeasureError, match="falling clock edge"):
        model_record(75.1e-9 + 50e-9 * np.arange(10, 12) + 20e-9)
    with pytest.raises(MeasureError, match="before run"):
        model_record(75.1e-9 + 50e-9 * np.arange(0, 3) + 1e-9)
