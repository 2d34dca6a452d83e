"""Waveform table tests"""
from pathlib import Path

import numpy as np
import pytest

from cutwell import MeasureError
from cutwell.waveform import crossings, read_table, sample, settling_time, turn_on_time

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    print("a wrdata table gives its columns by name")
    table = read_table(CASES / "wrdata_good.txt", ["v(outp,outn)", "v(clk)"])
    assert table["v(clk)"][2] == pytest.approx(1.2)
    assert table["time"][-1] == pytest.approx(4e-9)


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_no_header.txt", "missing.txt"])
def test_bad_tables_fail(case):
    print(f"the table {case} fails")
    with pytest.raises(MeasureError):
        read_table(CASES / case, ["v(outp,outn)"])


def test_missing_column_fails():
    print("a column that the bench did not write fails")
    with pytest.raises(MeasureError, match="no column"):
        read_table(CASES / "wrdata_good.txt", ["v(vb)"])


def test_crossings_both_edges():
    print("rising and falling edges are told apart and interpolated")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([0.5])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([2.5])


def test_sample_outside_fails():
    print("an instant outside the run fails")
    with pytest.raises(MeasureError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_settling_time_known():
    print("a value within 1 mV from its 4th sample on settles there, and from its 5th when the 4th is 3 mV off")
    instants = np.arange(20) * 1e-7
    values = np.concatenate([[0.5, 0.7, 0.75, 0.79], np.full(16, 0.8)])
    values[3] = 0.7995
    assert settling_time(instants, values, 1e-3) == pytest.approx(instants[3])
    values[3] = 0.797
    assert settling_time(instants, values, 1e-3) == pytest.approx(instants[4])


def test_settling_time_still_moving_fails():
    print("a ramp that never settles fails")
    with pytest.raises(MeasureError):
        settling_time(np.arange(20), np.linspace(0, 0.1, 20), 1e-3)


def exponential_gate(tau, final=0.7, start=1e-9, end=23e-9):
    time = np.linspace(0.0, 25e-9, 2501)
    values = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, values, start, end


def test_turn_on_of_a_known_exponential():
    print("an exponential of 1 ns reaches 5 mV of 0.7 V after ln(140) ns")
    time, values, start, end = exponential_gate(1e-9)
    assert turn_on_time(time, values, start, end, 5e-3, 0.6) == pytest.approx(np.log(0.7 / 5e-3) * 1e-9, rel=1e-3)


def test_turn_on_scales_with_the_time_constant():
    print("twice the time constant gives twice the turn-on time")
    fast = turn_on_time(*exponential_gate(0.5e-9), 5e-3, 0.6)
    slow = turn_on_time(*exponential_gate(1e-9), 5e-3, 0.6)
    assert slow == pytest.approx(2 * fast, rel=1e-2)


def test_turn_on_waits_for_a_late_dip():
    print("a dip out of the band later in the track restarts the count")
    time, values, start, end = exponential_gate(0.5e-9)
    values = values - 0.02 * ((time > 15e-9) & (time < 16e-9))
    assert turn_on_time(time, values, start, end, 5e-3, 0.6) == pytest.approx(16e-9 - start, abs=1e-11)


@pytest.mark.parametrize("final", [0.5, 0.0])
def test_gate_that_never_turns_on(final):
    print(f"a gate that ends at {final} V, below 0.6 V, has no turn-on time")
    time, values, start, end = exponential_gate(1e-9, final=final)
    assert turn_on_time(time, values, start, end, 5e-3, 0.6) is None


def test_gate_still_moving_at_the_end():
    print("a gate still ramping at 20 mV/ns reads a turn-on time that ends 0.25 ns before the track does")
    time = np.linspace(0.0, 25e-9, 2501)
    values = 0.6 + 0.02e9 * time
    assert turn_on_time(time, values, 1e-9, 23e-9, 5e-3, 0.6) == pytest.approx(21.75e-9, abs=1e-11)


def test_turn_on_window_needs_points():
    print("a window with no simulated points fails")
    time = np.array([0.0, 1e-9, 50e-9])
    with pytest.raises(MeasureError):
        turn_on_time(time, np.array([0.0, 0.7, 0.7]), 2e-9, 20e-9, 5e-3, 0.6)
