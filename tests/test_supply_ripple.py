"""Supply ripple tolerance tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

from cutwell import MeasureError
from cutwell.values import largest_within, read_values, split_where
from printed import run_printing

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 50e-9
STEP = 0.5e-9
FULL_SCALE = 0.29


def tone(bin_index, amplitude, points=64):
    return amplitude * np.cos(2 * np.pi * bin_index * np.arange(points) / points)


def held_table(path, records, cycles=70):
    """A waveform table whose held columns take the given 64-sample records in the last 64 holds."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = time % PERIOD
    cycle = np.floor(time / PERIOD).astype(int) - (cycles - 64)
    columns = {"time": time}
    for name, record in records.items():
        columns[name] = np.where(cycle >= 0, np.asarray(record)[np.clip(cycle, 0, 63)], 0.0)
    columns["p1e"] = np.where(phase < 22e-9, 1.2, 0.0)
    columns["p2"] = np.where((phase > 25e-9) & (phase < 47e-9), 1.2, 0.0)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def run(script, folder, *arguments, cwd=None):
    return run_printing([sys.executable, str(SCRIPTS / script), *arguments],
                        cwd=cwd, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def ripple_records(spur_dbfs, floor_dbfs=-150.0, spur_bin=20):
    quiet = tone(29, FULL_SCALE) + tone(3 * 29 % 64, 1e-4)
    rippled = quiet + tone(spur_bin, FULL_SCALE * 10 ** (spur_dbfs / 20)) + tone(5, FULL_SCALE * 10 ** (floor_dbfs / 20))
    return {"held": rippled, "held_quiet": quiet, "vb": 0.77 + tone(1, 0.5e-3), "vb_quiet": np.full(64, 0.77)}


@pytest.mark.parametrize("spur_dbfs", [-100.0, -70.0])
def test_figures_read_the_added_spur(tmp_path, spur_dbfs):
    print(f"a product of {spur_dbfs} dBFS on bin 20 reads as the spur, VB's 1 mVpp as its ripple")
    held_table(tmp_path / "supply_ripple.txt", ripple_records(spur_dbfs))
    code, figures, output = run("supply_ripple_figures.py", tmp_path)
    assert code == 0, output
    assert figures["spur_dbfs"] == pytest.approx(spur_dbfs, abs=0.05)
    assert figures["floor_dbfs"] == pytest.approx(-150.0, abs=0.5)
    assert figures["vb_ripple_mvpp"] == pytest.approx(1.0, rel=0.01)


def test_figures_fail_when_the_floor_reaches_the_spur(tmp_path):
    print("a floor 5 dB below the spur fails")
    held_table(tmp_path / "supply_ripple.txt", ripple_records(-100.0, floor_dbfs=-105.0))
    code, _, output = run("supply_ripple_figures.py", tmp_path)
    assert code != 0
    assert "floor" in output


def test_figures_fail_without_the_quiet_copy(tmp_path):
    print("a table without held_quiet fails")
    records = ripple_records(-100.0)
    del records["held_quiet"]
    held_table(tmp_path / "supply_ripple.txt", records)
    code, _, output = run("supply_ripple_figures.py", tmp_path)
    assert code != 0
    assert "held_quiet" in output


def test_figures_fail_on_a_missing_table(tmp_path):
    print("a run that wrote no table fails")
    code, _, _ = run("supply_ripple_figures.py", tmp_path)
    assert code != 0


def test_where_fields_split_into_corner_and_conditions():
    print("where fields of plain, swept and sampled rows")
    assert split_where("tt") == ("tt", "")
    assert split_where("ss_cold iload=40u") == ("ss_cold", "iload=40u")
    assert split_where("ff_hot, sigma of 30 samples") == ("ff_hot", "sigma of 30 samples")
    with pytest.raises(MeasureError):
        split_where("  ")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_amplitude_within_the_limit(order):
    print("the largest amplitude up to which every spur holds, whatever the order of the points")
    points = dict(list({0.1: -110.0, 0.2: -80.0, 0.4: -60.0}.items())[::order])
    assert largest_within(points, -72) == 0.2
    assert largest_within(points, -100) == 0.1
    assert largest_within(points, -120) is None


def test_largest_amplitude_stops_at_the_first_miss():
    print("a point that holds above one that misses does not count")
    assert largest_within({0.01: -90.0, 0.03: -70.0, 0.1: -80.0}, -72) == 0.01


def test_largest_amplitude_needs_every_point():
    print("an amplitude without a value fails")
    with pytest.raises(MeasureError, match="0.4"):
        largest_within({0.1: -110.0, 0.4: None}, -72)


def test_values_fail_when_garbled(tmp_path):
    print("a value table with the wrong header or a word for a number fails")
    (tmp_path / "header.csv").write_text("row,value\nsfdr,90\n")
    (tmp_path / "word.csv").write_text("row,where,value,unit,netlist\nsfdr,tt,ninety,dBc,schematic\n")
    for name in ("header.csv", "word.csv", "missing.csv"):
        with pytest.raises(MeasureError):
            read_values(tmp_path / name)


def test_tolerance_reads_each_supply(tmp_path):
    print("vdd holds up to 200 mVpp and vddclk up to 100 mVpp in the case table")
    code, _, output = run("supply_ripple.py", tmp_path, "--values", str(CASES / "supply_ripple_values.csv"),
                          "--corner", "tt", cwd=ROOT)
    assert code == 0, output
    assert "vdd at tt holds -72 dBFS up to 200 mVpp" in output
    assert "vddclk at tt holds -72 dBFS up to 100 mVpp" in output


def test_tolerance_reads_each_corner(tmp_path):
    print("with 20 dB more at ss_cold and 3 dB less at ff_hot, vdd holds 100, 200 and 200 mVpp and vddclk 50, 100 and 100 mVpp")
    code, _, output = run("supply_ripple.py", tmp_path, "--values", str(CASES / "supply_ripple_values_corners.csv"), cwd=ROOT)
    assert code == 0, output
    assert "vdd at ss_cold holds -72 dBFS up to 100 mVpp" in output
    assert "vddclk at ss_cold holds -72 dBFS up to 50 mVpp" in output
    assert "vdd at ff_hot holds -72 dBFS up to 200 mVpp" in output
    assert "vddclk at ff_hot holds -72 dBFS up to 100 mVpp" in output


def test_tolerance_fails_on_a_missing_corner(tmp_path):
    print("a table with tt alone fails when every corner is asked for")
    code, _, output = run("supply_ripple.py", tmp_path, "--values", str(CASES / "supply_ripple_values.csv"), cwd=ROOT)
    assert code != 0, output


def test_tolerance_fails_on_a_missing_run(tmp_path):
    print("a planned amplitude whose run gave no value fails")
    code, _, output = run("supply_ripple.py", tmp_path, "--values", str(CASES / "supply_ripple_values_missing.csv"),
                          "--corner", "tt", cwd=ROOT)
    assert code != 0
    assert "no value at 0.1" in output
