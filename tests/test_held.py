"""Held sample and start-up tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

from cutwell import MeasureError
from cutwell.held import following, held_samples, last

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from function_figures import startup  # noqa: E402

PERIOD = 50e-9
STEP = 0.05e-9


def clocked_table(cycles, vb=None):
    """Phases of a 20 MHz clock: p1e high for the first 22 ns of each cycle, p2 from 25 ns to 47 ns."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = time % PERIOD
    p1e = np.where(phase < 22e-9, 1.2, 0.0)
    p2 = np.where((phase > 25e-9) & (phase < 47e-9), 1.2, 0.0)
    cycle = np.floor(time / PERIOD)
    # The output holds the cycle's number during hold, and something else during track.
    held = np.where(p2 > 0, cycle * 1e-3, -1.0)
    toggle = (phase > 30e-9).astype(float)
    select = (cycle + toggle) % 2
    table = {"time": time, "p1e": p1e, "p2": p2, "held": held,
             "refb_a": 1.2 * select, "refb_b": 1.2 * (1 - select),
             "v(vdd)": np.minimum(1.2, time / 100e-9 * 1.2), "v(vddclk)": np.minimum(1.2, time / 100e-9 * 1.2)}
    table["vb"] = vb(time) if vb else np.full_like(time, 0.78)
    return table


def test_held_values_come_from_the_end_of_hold():
    print("each held sample is its own cycle's hold value, read at the end of p2")
    instants, values = held_samples(clocked_table(6), "held", "p1e", "p2")
    assert instants == pytest.approx(np.arange(6) * PERIOD + 22e-9, abs=STEP)
    assert values == pytest.approx(np.arange(6) * 1e-3)


def test_last_refuses_a_short_run():
    print("asking for more held samples than the run holds fails")
    instants, values = held_samples(clocked_table(6), "held", "p1e", "p2")
    with pytest.raises(MeasureError):
        last(instants, values, 32)


def test_phases_that_never_rise_fail():
    print("a run with a dead clock fails")
    table = clocked_table(4)
    table["p1e"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        held_samples(table, "held", "p1e", "p2")


def test_startup_known():
    print("VB that settles 1.0 us after the supplies reach 90 % reads 1.0 us")
    supply_ready = 90e-9

    def vb(time):
        return np.where(time < supply_ready + 1.0e-6 - 10e-9, 0.70, 0.78)

    assert startup(clocked_table(60, vb), 1e-3) == pytest.approx(1.0e-6, abs=PERIOD)


def test_startup_reads_vb_at_refresh_ends_only():
    print("a dip of VB between refresh ends does not count, one at a refresh end does")

    def dipping(time):
        return np.where((time % PERIOD > 33e-9) & (time % PERIOD < 40e-9), 0.75, 0.78)

    assert startup(clocked_table(40, dipping), 1e-3) < 0.1e-6

    def dipping_late(time):
        return np.where((time > 1.5e-6) & (time < 1.6e-6), 0.75, 0.78)

    assert startup(clocked_table(60, dipping_late), 1e-3) > 1.4e-6


def test_following_takes_the_samples_after_a_start():
    print("the samples that follow a start time are the next ones, not the last ones")
    instants, values = held_samples(clocked_table(12), "held", "p1e", "p2")
    chosen, held = following(instants, values, 3.5 * PERIOD, 4)
    assert chosen == pytest.approx(np.arange(4, 8) * PERIOD + 22e-9, abs=STEP)
    assert held == pytest.approx(np.arange(4, 8) * 1e-3)


def test_following_refuses_too_few_samples():
    print("asking for more samples after the start than the run holds fails")
    instants, values = held_samples(clocked_table(12), "held", "p1e", "p2")
    with pytest.raises(MeasureError):
        following(instants, values, 9.5 * PERIOD, 4)
