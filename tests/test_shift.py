"""Sampling shift tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

from cutwell import MeasureError
from cutwell.shift import sampling_shifts
from printed import run_printing

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
PERIOD = 50e-9
STEP = 0.02e-9
SLOPE = 28e6          # input slope at each sampling instant, V/s
GAIN = 0.65


def edge(time, fall, rise, high):
    """A phase high from rise to fall of each period, with 0.1 ns edges."""
    phase = time % PERIOD
    up = np.clip((phase - rise) / 0.1e-9, 0, 1)
    down = np.clip((fall + 0.1e-9 - phase) / 0.1e-9, 0, 1)
    return high * np.minimum(up, down)


def copies(shifts, edges=None, level=None, cycles=12, p2_rise=3e-9):
    """Two copies sampling a zero-crossing input: the copy samples shifts[k] later than the quiet copy in cycle k."""
    time = np.arange(0, cycles * PERIOD, STEP)
    cycle = np.floor(time / PERIOD).astype(int)
    fall = 25e-9
    shifts = np.resize(np.asarray(shifts, dtype=float), cycles)
    edges = shifts if edges is None else np.resize(np.asarray(edges, dtype=float), cycles)
    level = np.zeros(cycles) if level is None else np.resize(np.asarray(level, dtype=float), cycles)
    sign = np.where(cycle % 2 == 0, 1.0, -1.0)
    since = time - cycle * PERIOD - fall
    # the output follows the input after the instant, the input crossing zero at the quiet copy's instant
    held_quiet = np.where(since > 0, GAIN * sign * SLOPE * since, 0.0)
    held = np.where(since > 0, GAIN * sign * SLOPE * (since - shifts[cycle]), 0.0)
    table = {"time": time, "held": held, "held_quiet": held_quiet}
    table["p1e_quiet"] = edge(time, fall, 2e-9, 1.2)
    table["p1e"] = np.zeros_like(time)
    for k in range(cycles):
        inside = cycle == k
        table["p1e"][inside] = edge(time[inside] - edges[k], fall, 2e-9, 1.2 + level[k])
    table["p2"] = edge(time, 45e-9, fall + p2_rise, 1.2)
    table["p2_quiet"] = table["p2"].copy()
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_known_shift():
    print("a copy that samples 3 ps late in one cycle and 1 ps early in the next reads +3 ps and -1 ps")
    shifts, edges, levels = sampling_shifts(copies([3e-12, -1e-12]), 0.0, 10)
    assert shifts[0::2] == pytest.approx(np.full(5, 3e-12), rel=1e-3)
    assert shifts[1::2] == pytest.approx(np.full(5, -1e-12), rel=1e-3)
    assert edges[0::2] == pytest.approx(np.full(5, 3e-12), abs=0.05e-12)


def test_shift_apart_from_the_edge():
    print("a held difference without an edge shift, as from the on-resistance, reads as shift and not as edge")
    shifts, edges, _ = sampling_shifts(copies([2e-12], edges=[0.0]), 0.0, 8)
    assert shifts == pytest.approx(np.full(8, 2e-12), rel=1e-3)
    assert np.max(np.abs(edges)) < 0.05e-12


def test_level_difference():
    print("p1e 3 mV above and 2 mV below the quiet copy in turn reads as those differences")
    _, _, levels = sampling_shifts(copies([0.0], level=[3e-3, -2e-3]), 0.0, 8)
    assert levels[0::2] == pytest.approx(np.full(4, 3e-3), rel=1e-6)
    assert levels[1::2] == pytest.approx(np.full(4, -2e-3), rel=1e-6)


def test_too_few_instants_fail():
    print("asking for more sampling instants than the run holds fails")
    with pytest.raises(MeasureError):
        sampling_shifts(copies([1e-12], cycles=6), 0.0, 16)


def test_early_hold_fails():
    print("a hold phase that starts inside the read window fails")
    with pytest.raises(MeasureError):
        sampling_shifts(copies([1e-12], p2_rise=0.7e-9), 0.0, 8)


def test_missing_edge_fails():
    print("a copy whose p1e never falls near the quiet copy's fall fails")
    table = copies([1e-12])
    table["p1e"] = np.full_like(table["time"], 1.2)
    with pytest.raises(MeasureError):
        sampling_shifts(table, 0.0, 8)


@pytest.mark.parametrize("worst", [0, 1])
def test_figures_take_the_largest_shift(tmp_path, worst):
    print(f"the figure is the largest magnitude, with the 4 ps shift in cycle {worst} and -1 ps in the other")
    shifts = [-1e-12, -1e-12]
    shifts[worst] = 4e-12
    write(tmp_path / "sampling_shift.txt", copies(shifts, cycles=20))
    code, figures, output = run_printing([sys.executable, str(SCRIPTS / "sampling_shift_figures.py"), "--start", "0"],
                                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert code == 0, output
    assert figures["shift_ps"] == pytest.approx(4.0, rel=1e-3)
    assert figures["edge_shift_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["resistance_shift_ps"] < 0.05
    assert figures["samples"] == 16


def test_figures_split_edge_and_resistance(tmp_path):
    print("a 2 ps shift with a -1 ps edge reads 3 ps from the on-resistance")
    write(tmp_path / "sampling_shift.txt", copies([2e-12], edges=[-1e-12], cycles=20))
    code, figures, output = run_printing([sys.executable, str(SCRIPTS / "sampling_shift_figures.py"), "--start", "0"],
                                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert code == 0, output
    assert figures["shift_ps"] == pytest.approx(2.0, rel=1e-3)
    assert figures["edge_shift_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["resistance_shift_ps"] == pytest.approx(3.0, abs=0.05)


def test_garbled_table_fails(tmp_path):
    print("a garbled waveform file fails")
    (tmp_path / "sampling_shift.txt").write_text("time held\n0 1\nx y\n")
    code, _, output = run_printing([sys.executable, str(SCRIPTS / "sampling_shift_figures.py")],
                                   env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert code != 0, output
