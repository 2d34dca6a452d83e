"""Start-up bench figure tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

from printed import run_printing

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "startup_figures.py"
PERIOD = 50e-9
STEP = 0.1e-9
SUPPLIES_UP = 90e-9


def startup_table(path, vb, cycles=44, networks=("refb_a", "refb_b")):
    """Supplies ramped over 100 ns, then each network's refresh in alternate cycles, ending 30 ns into it."""
    time = np.arange(0, cycles * PERIOD, STEP)
    ramp = np.minimum(1.2, time / 100e-9 * 1.2)
    cycle = np.floor(time / PERIOD)
    refreshing = (time % PERIOD) < 30e-9
    columns = {"time": time, "vb": vb(time),
               "refb_a": np.where(refreshing & (cycle % 2 == 0), 0.0, 1.2),
               "refb_b": np.where(refreshing & (cycle % 2 == 1), 0.0, 1.2),
               "v(vdd)": ramp, "v(vddclk)": ramp}
    for phase in ("refb_a", "refb_b"):
        if phase not in networks:
            columns[phase] = np.zeros_like(time)
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    return run_printing([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def settling(time, at):
    return np.where(time < at, 0.80 * (1 - np.exp(-time / 200e-9)), 0.80)


def test_startup_known(tmp_path):
    print("VB that settles at 0.80 V 1.0 us after the supplies reach 90 % reads 1.0 us and 0.80 V")
    startup_table(tmp_path / "startup.txt", lambda time: settling(time, SUPPLIES_UP + 1.0e-6))
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures["startup_us"] == pytest.approx(1.0, abs=PERIOD * 1e6)
    assert figures["vb_v"] == pytest.approx(0.80, abs=1e-6)
    assert figures["refreshes"] == 21


def test_startup_of_a_vb_that_never_rises(tmp_path):
    print("VB stuck at zero reads a short start-up and a VB near zero, which the rows refuse")
    startup_table(tmp_path / "startup.txt", lambda time: np.full_like(time, 1e-4))
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures["vb_v"] < 0.01
    assert figures["startup_us"] < 0.1


def test_startup_counts_a_network_that_never_refreshes(tmp_path):
    print("a network whose refresh never ends reads zero refreshes")
    startup_table(tmp_path / "startup.txt", lambda time: settling(time, 0.5e-6), networks=("refb_a",))
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures["refreshes"] == 0


def test_startup_fails_while_vb_still_moves(tmp_path):
    print("VB still rising at the end of the run gives no figure")
    startup_table(tmp_path / "startup.txt", lambda time: 0.80 * time / time[-1])
    code, figures, output = run(tmp_path)
    assert code != 0
    assert "startup_us" not in figures
    assert "still moving" in output


def test_startup_fails_on_a_missing_table(tmp_path):
    print("a run that wrote no table fails")
    code, figures, output = run(tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such waveform file" in output


def test_startup_fails_on_a_garbled_table(tmp_path):
    print("a table with a non-numeric line fails")
    startup_table(tmp_path / "startup.txt", lambda time: settling(time, 0.5e-6))
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    code, figures, output = run(tmp_path)
    assert code != 0
    assert figures == {}
    assert "not numeric" in output


def test_startup_fails_without_the_supplies(tmp_path):
    print("a table without vddclk fails")
    startup_table(tmp_path / "startup.txt", lambda time: settling(time, 0.5e-6))
    text = (tmp_path / "startup.txt").read_text().replace("v(vddclk)", "v(other)", 1)
    (tmp_path / "startup.txt").write_text(text)
    code, figures, output = run(tmp_path)
    assert code != 0
    assert figures == {}
