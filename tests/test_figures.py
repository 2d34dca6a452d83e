"""Bench figure script tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

from printed import run_printing

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
PERIOD = 50e-9
STEP = 0.1e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(script, folder, *arguments):
    return run_printing([sys.executable, str(SCRIPTS / script), *arguments],
                        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def phases(time):
    phase = time % PERIOD
    return np.where(phase < 22e-9, 1.2, 0.0), np.where((phase > 25e-9) & (phase < 47e-9), 1.2, 0.0)


def use_phases(time):
    cycle = np.floor(time / PERIOD)
    track = (time % PERIOD) < 22e-9
    return np.where(track & (cycle % 2 == 0), 1.2, 0.0), np.where(track & (cycle % 2 == 1), 1.2, 0.0)


def pedestal_table(path, duration, step_time, offset_a_mv, offset_b_mv, gain=0.65):
    # The held output of each hold is -gain times (input + the serving network's offset), where the
    # network that served the track before it is A in even cycles and B in odd ones.
    time = np.arange(0, duration, STEP)
    p1e, p2 = phases(time)
    use_a, use_b = use_phases(time)
    cycle = np.floor(time / PERIOD)
    offset = np.where(cycle % 2 == 0, offset_a_mv, offset_b_mv) * 1e-3
    differential = np.where(cycle * PERIOD + 22e-9 > step_time, 20e-3, 0.0)
    write_table(path, {"time": time, "held": -gain * (differential + offset), "p1e": p1e, "p2": p2,
                       "use_a": use_a, "use_b": use_b})


@pytest.mark.parametrize("offset_a_mv, offset_b_mv", [(0.4, -0.7), (-0.7, 0.4)])
def test_pedestal_reads_each_network(tmp_path, offset_a_mv, offset_b_mv):
    print(f"offsets of {offset_a_mv} mV on A and {offset_b_mv} mV on B read apart, their mean as offset_mv")
    pedestal_table(tmp_path / "pedestal.txt", 300e-9, 176e-9, offset_a_mv, offset_b_mv)
    code, figures, output = run("pedestal_figures.py", tmp_path)
    assert code == 0, output
    assert figures["offset_a_mv"] == pytest.approx(offset_a_mv, rel=1e-6)
    assert figures["offset_b_mv"] == pytest.approx(offset_b_mv, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx((offset_a_mv + offset_b_mv) / 2, rel=1e-6)
    assert figures["gain"] == pytest.approx(0.65, rel=1e-6)


def test_pedestal_reads_the_whole_circuit_timing(tmp_path):
    print("the whole-circuit timing, a step at 500 ns after four settling samples, reads the same way")
    pedestal_table(tmp_path / "pedestal.txt", 800e-9, 500e-9, 0.3, 0.1, gain=0.66)
    code, figures, output = run("pedestal_figures.py", tmp_path, "--step-time", "500e-9", "--cycles", "1", "--settle", "4")
    assert code == 0, output
    assert figures["offset_mv"] == pytest.approx(0.2, rel=1e-6)
    assert figures["gain"] == pytest.approx(0.66, rel=1e-6)


def test_pedestal_fails_on_a_missing_table(tmp_path):
    print("a run that wrote no table fails")
    code, _, _ = run("pedestal_figures.py", tmp_path)
    assert code != 0


def test_pedestal_fails_without_the_use_phases(tmp_path):
    print("a table without use_b fails, since the networks cannot be told apart")
    time = np.arange(0, 300e-9, STEP)
    p1e, p2 = phases(time)
    write_table(tmp_path / "pedestal.txt", {"time": time, "held": np.zeros_like(time), "p1e": p1e, "p2": p2,
                                            "use_a": use_phases(time)[0]})
    code, _, output = run("pedestal_figures.py", tmp_path)
    assert code != 0
    assert "use_b" in output


def test_pedestal_fails_when_one_network_never_serves(tmp_path):
    print("a run in which network B never serves fails")
    time = np.arange(0, 300e-9, STEP)
    p1e, p2 = phases(time)
    use_a = np.where((time % PERIOD) < 22e-9, 1.2, 0.0)
    write_table(tmp_path / "pedestal.txt", {"time": time, "held": -0.65 * np.where(time > 176e-9, 20e-3, 0.0),
                                            "p1e": p1e, "p2": p2, "use_a": use_a, "use_b": np.zeros_like(time)})
    code, _, output = run("pedestal_figures.py", tmp_path)
    assert code != 0
    assert "network b" in output


def test_pedestal_fails_on_a_step_of_the_wrong_sign(tmp_path):
    print("a held output that follows the input with the wrong sign fails")
    pedestal_table(tmp_path / "pedestal.txt", 300e-9, 176e-9, 0.1, 0.1, gain=-0.65)
    code, _, output = run("pedestal_figures.py", tmp_path)
    assert code != 0
    assert "wrong way" in output


# vgs schedule: supply pairs of four tracks each (inputs low, high, middle, middle), two tracks apart
LEVELS = (0.275, 0.725, 0.5, 0.5)
PAIRS = ((1.20, 1.20), (1.08, 1.08), (1.08, 1.32), (1.32, 1.32), (1.32, 1.08))


def vgs_table(path, model, pairs=PAIRS, use_b_on=True, vb_drift=0.0, drop=None, tau=None):
    # Each change falls 15 ns before a cycle ends, in its hold, and the first track of every pair is an A track.
    cycles = []
    for vdd, vddclk in pairs:
        cycles += [(vdd, vddclk, 0.5, 0.0)] * 2
        cycles += [(vdd, vddclk, level, 1.0) for level in LEVELS]
    time = np.arange(0, len(cycles) * PERIOD, 0.5e-9)
    index = np.minimum(np.floor((time + 15e-9) / PERIOD).astype(int), len(cycles) - 1)
    vdd, vddclk, inp, valid = (np.array([cycles[i][column] for i in index]) for column in range(4))
    inn = 1.0 - inp
    use_a, use_b = use_phases(time)
    network_b = use_b > 0.6
    columns = {"time": time, "vgs_p": model(inp, vdd, vddclk, network_b), "vgs_n": model(inn, vdd, vddclk, network_b),
               "use_a": use_a, "use_b": use_b if use_b_on else np.zeros_like(time), "vb": 0.77 + vb_drift * time / time[-1],
               "v(vdd)": vdd, "v(vddclk)": vddclk, "v(inp)": inp, "v(inn)": inn, "v(valid)": valid}
    if tau:
        # Each track's VGS rises from 0 V as an exponential from the track's start.
        rise = 1 - np.exp(-(time % PERIOD) / tau)
        for half in ("vgs_p", "vgs_n"):
            columns[half] = columns[half] * rise
    if drop:
        del columns[drop]
    write_table(path, columns)


def linear_vgs(input_mv=20.0, vdd_mv=3.0, vddclk_mv=1.0, network_mv=0.5):
    def model(vin, vdd, vddclk, network_b):
        return (0.70 - 1e-3 * input_mv * (vin - 0.275) / 0.45 + 1e-3 * vdd_mv * (vdd - 1.08) / 0.24
                + 1e-3 * vddclk_mv * (vddclk - 1.08) / 0.24 + 1e-3 * network_mv * network_b)
    return model


def test_vgs_splits_input_and_both_supply_terms(tmp_path):
    print("VGS that falls 20 mV over the input, rises 3 mV with vdd and 1 mV with vddclk reads those terms")
    vgs_table(tmp_path / "vgs.txt", linear_vgs())
    code, figures, output = run("vgs_figures.py", tmp_path)
    assert code == 0, output
    assert figures["input_term_mv"] == pytest.approx(20, abs=0.01)
    assert figures["supply_term_mv"] == pytest.approx(3, abs=0.01)
    assert figures["vddclk_term_mv"] == pytest.approx(1, abs=0.01)
    assert figures["spread_mv"] == pytest.approx(24.5, abs=0.01)
    assert figures["spread_a_mv"] == pytest.approx(24, abs=0.01)
    assert figures["spread_b_mv"] == pytest.approx(24, abs=0.01)


@pytest.mark.parametrize("low_clock_mv, high_clock_mv", [(3.0, 5.0), (5.0, 3.0)])
def test_vgs_supply_term_is_the_worst_in_either_order(tmp_path, low_clock_mv, high_clock_mv):
    print(f"a vdd slope of {low_clock_mv} mV at vddclk 1.08 V and {high_clock_mv} mV at 1.32 V reads 5 mV")
    def model(vin, vdd, vddclk, network_b):
        slope = np.where(vddclk < 1.2, low_clock_mv, high_clock_mv)
        return 0.70 - 0.02 * (vin - 0.275) / 0.45 + 1e-3 * slope * (vdd - 1.08) / 0.24
    vgs_table(tmp_path / "vgs.txt", model)
    code, figures, output = run("vgs_figures.py", tmp_path)
    assert code == 0, output
    assert figures["supply_term_mv"] == pytest.approx(5, abs=0.01)


@pytest.mark.parametrize("low_mv, high_mv", [(1.0, 2.5), (2.5, 1.0)])
def test_vgs_clock_term_is_the_worst_in_either_order(tmp_path, low_mv, high_mv):
    print(f"a vddclk slope of {low_mv} mV at vdd 1.08 V and {high_mv} mV at 1.32 V reads 2.5 mV")
    def model(vin, vdd, vddclk, network_b):
        slope = np.where(vdd < 1.2, low_mv, high_mv)
        return 0.70 - 0.02 * (vin - 0.275) / 0.45 + 1e-3 * slope * (vddclk - 1.08) / 0.24
    vgs_table(tmp_path / "vgs.txt", model)
    code, figures, output = run("vgs_figures.py", tmp_path)
    assert code == 0, output
    assert figures["vddclk_term_mv"] == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("tau", [0.5e-9, 1e-9])
def test_vgs_times_the_turn_on(tmp_path, tau):
    print(f"VGS rising with a time constant of {tau * 1e9:g} ns reaches 5 mV of about 0.7 V after ln(140) of them")
    vgs_table(tmp_path / "vgs.txt", linear_vgs(), tau=tau)
    code, figures, output = run("vgs_figures.py", tmp_path)
    assert code == 0, output
    # use's rise crosses half its level a quarter of the table's 0.5 ns step before the track starts
    assert figures["turn_on_ns"] == pytest.approx(1e9 * tau * np.log(0.70 / 5e-3) + 0.25, abs=0.1)


def test_vgs_turn_on_of_a_switch_that_stays_low(tmp_path):
    print("a switch whose VGS ends its tracks near 0.5 V reads the figure for one that never turns on")
    vgs_table(tmp_path / "vgs.txt", lambda vin, vdd, vddclk, network_b: 0.5 - 0.01 * vin)
    code, figures, output = run("vgs_figures.py", tmp_path)
    assert code == 0, output
    assert figures["turn_on_ns"] == 1000
    assert figures["turn_on_band_ns"] < 1


def test_vgs_fails_when_a_network_never_serves(tmp_path):
    print("a run in which network B never serves a track fails")
    vgs_table(tmp_path / "vgs.txt", linear_vgs(), use_b_on=False)
    code, _, output = run("vgs_figures.py", tmp_path)
    assert code != 0
    assert "network b" in output


def test_vgs_fails_when_vddclk_never_steps(tmp_path):
    print("a run in which vddclk stays at 1.2 V fails")
    vgs_table(tmp_path / "vgs.txt", linear_vgs(), pairs=((1.08, 1.2), (1.2, 1.2), (1.32, 1.2)))
    code, _, output = run("vgs_figures.py", tmp_path)
    assert code != 0
    assert "vddclk" in output


def test_vgs_fails_while_vb_settles(tmp_path):
    print("VB that drifts by 20 mV over the run, over 1 mV between two tracks of one network, fails")
    vgs_table(tmp_path / "vgs.txt", linear_vgs(), vb_drift=20e-3)
    code, _, output = run("vgs_figures.py", tmp_path)
    assert code != 0
    assert "settled" in output


def test_vgs_fails_on_a_missing_column(tmp_path):
    print("a table without the valid marker fails")
    vgs_table(tmp_path / "vgs.txt", linear_vgs(), drop="v(valid)")
    code, _, output = run("vgs_figures.py", tmp_path)
    assert code != 0
    assert "valid" in output


def test_sfdr_prints_the_floor_beside_the_spur(tmp_path):
    print("HD3 at -90 dBc and a bin-27 tone at -97 dBc read sfdr 90 dBc and floor -97 dBc on bin 27")
    time = np.arange(0, 66 * PERIOD, 0.5e-9)
    p1e, p2 = phases(time)
    cycle = np.floor(time / PERIOD)
    index = cycle - 2
    held = 0.29 * (np.sin(2 * np.pi * 29 * index / 64) + 10 ** (-90 / 20) * np.sin(2 * np.pi * 23 * index / 64)
                   + 10 ** (-97 / 20) * np.sin(2 * np.pi * 27 * index / 64))
    write_table(tmp_path / "sfdr.txt", {"time": time, "held": held, "p1e": p1e, "p2": p2})
    code, figures, output = run("sfdr_figures.py", tmp_path)
    assert code == 0, output
    assert figures["sfdr_dbc"] == pytest.approx(90, abs=0.01)
    assert figures["worst_bin"] == 23
    assert figures["floor_dbc"] == pytest.approx(-97, abs=0.01)
    assert figures["floor_bin"] == 27


def test_sfdr_fails_on_a_garbled_table(tmp_path):
    print("a table with a non-numeric line fails")
    (tmp_path / "sfdr.txt").write_text("time held p1e p2\n0 0 0 0\n1e-9 x 0 0\n2e-9 0 0 0\n")
    code, _, output = run("sfdr_figures.py", tmp_path)
    assert code != 0
    assert "not numeric" in output


def function_table(path, ready_cycle, cycles, spoiled):
    """A function run with gain 0.65 whose held samples are spoiled by 20 mV wherever spoiled(cycle) holds."""
    step = 0.5e-9
    time = np.arange(0, cycles * PERIOD, step)
    p1e, p2 = phases(time)
    cycle = np.floor(time / PERIOD)
    instant = cycle * PERIOD + 22e-9
    held = -0.65 * 0.45 * np.sin(2 * np.pi * 1.875e6 * instant) + np.where(spoiled(cycle), 20e-3, 0.0)
    select = (cycle + (time % PERIOD > 30e-9)) % 2
    ramp = np.minimum(1.2, time / 100e-9 * 1.2)
    ready = np.where(time > ready_cycle * PERIOD + 3e-9, 1.2, 0.0) if ready_cycle is not None else np.zeros_like(time)
    write_table(path, {"time": time, "held": np.where(p2 > 0, held, 0.0), "p1e": p1e, "p2": p2,
                       "vb": np.full_like(time, 0.78), "refb_a": 1.2 * select, "refb_b": 1.2 * (1 - select),
                       "v(vdd)": ramp, "v(vddclk)": ramp, "v(ready)": ready})


def test_function_counts_samples_from_ready(tmp_path):
    print("the 32 samples after ready's rise are fitted, and spoiled ones before and after them are not")
    function_table(tmp_path / "function.txt", 10, 50, lambda cycle: (cycle < 10) | (cycle > 42))
    code, figures, output = run("function_figures.py", tmp_path, "--frequency", "1.875e6")
    assert code == 0, output
    assert figures["gain"] == pytest.approx(0.65, rel=1e-3)
    assert figures["error_pct"] < 1e-3


def test_function_reads_a_spoiled_sample_after_ready(tmp_path):
    print("a sample spoiled by 20 mV just after ready reads about 20 mV / 0.65 / 0.9 V of error")
    function_table(tmp_path / "function.txt", 10, 50, lambda cycle: cycle == 12)
    code, figures, output = run("function_figures.py", tmp_path, "--frequency", "1.875e6")
    assert code == 0, output
    assert 2.0 < figures["error_pct"] < 3.6


def test_function_fails_when_ready_never_rises(tmp_path):
    print("a run in which ready never rises fails and prints no figure")
    function_table(tmp_path / "function.txt", None, 50, lambda cycle: cycle < 0)
    code, figures, output = run("function_figures.py", tmp_path, "--frequency", "1.875e6")
    assert code != 0
    assert figures == {}
    assert "ready never rises" in output


def test_function_fails_when_too_few_samples_follow_ready(tmp_path):
    print("a run that ends 20 samples after ready fails")
    function_table(tmp_path / "function.txt", 30, 50, lambda cycle: cycle < 0)
    code, figures, _ = run("function_figures.py", tmp_path, "--frequency", "1.875e6")
    assert code != 0
    assert figures == {}
