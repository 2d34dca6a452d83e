"""LU.b check tests"""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "lub_check.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)


def write_gds(path, shapes, top="planted"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    """A 1 um substrate tie with its lower left corner at (x, y)"""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.03, y - 0.03, x + 1.03, y + 1.03))]


def bar(length):
    """An N+ bar 1 um tall, from x = 0 to the length"""
    return [(ACTIV, (0, 0, length, 1))]


def run(path, top="planted"):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), top], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_bar_tied_at_one_end_fails(tmp_path):
    print("a 25 um bar with its only tie at one end has 5 um beyond reach")
    result = run(write_gds(tmp_path / "end.gds", bar(25) + tie(-1.5, 0)))
    assert result.returncode == 1
    assert "LU.b: FAIL" in result.stdout


def test_bar_tied_in_its_middle_passes(tmp_path):
    print("the same bar with its tie beside its middle is everywhere within 13 um")
    result = run(write_gds(tmp_path / "middle.gds", bar(25) + tie(12, 1.5)))
    assert result.returncode == 0
    assert "LU.b: PASS" in result.stdout


def test_reach_is_twenty_micrometres(tmp_path):
    print("a tie at one end passes a bar whose far end is 19 um away and fails one at 21 um")
    assert run(write_gds(tmp_path / "near.gds", bar(19) + tie(-1.0, 0))).returncode == 0
    assert run(write_gds(tmp_path / "far.gds", bar(21) + tie(-1.0, 0))).returncode == 1


def test_reach_is_a_distance_not_a_box(tmp_path):
    print("a square 15.5 um across and 15.5 um up from the tie's corner is 21.9 um away and fails")
    shapes = tie(-1.0, -1.0) + [(ACTIV, (0, 0, 1, 1)), (ACTIV, (15.5, 15.5, 16.5, 16.5))]
    assert run(write_gds(tmp_path / "diagonal.gds", shapes)).returncode == 1


def test_active_in_a_well_and_p_active_are_not_n_plus(tmp_path):
    print("active inside an n-well or under pSD needs no substrate tie")
    shapes = tie(-1.0, 0) + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2)),
                             (ACTIV, (60, 0, 61, 1)), (PSD, (59.7, -0.3, 61.3, 1.3))]
    assert run(write_gds(tmp_path / "well.gds", shapes)).returncode == 0


def test_tie_inside_a_well_does_not_count(tmp_path):
    print("P+ active inside an n-well is not a substrate tie")
    shapes = bar(5) + tie(6, 0) + [(NWELL, (5.5, -0.5, 7.5, 1.5))]
    assert run(write_gds(tmp_path / "well_tie.gds", shapes)).returncode == 1


def test_missing_gds_fails(tmp_path):
    print("a GDS that is not there fails")
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "LU.b: ERROR" in result.stdout


def test_garbled_gds_fails(tmp_path):
    print("a GDS cut short in its first record fails")
    good = write_gds(tmp_path / "good.gds", bar(5) + tie(-1.5, 0))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:40])
    result = run(garbled)
    assert result.returncode != 0
    assert "LU.b: ERROR" in result.stdout


def test_missing_top_cell_fails(tmp_path):
    print("a GDS without the named top cell fails")
    result = run(write_gds(tmp_path / "other.gds", bar(5) + tie(-1.5, 0)), top="th_core")
    assert result.returncode != 0
    assert "LU.b: ERROR" in result.stdout


def test_missing_layer_fails(tmp_path):
    print("a layout without pSD cannot be judged and fails")
    result = run(write_gds(tmp_path / "no_psd.gds", bar(5) + [(METAL1, (0, 0, 1, 1))]))
    assert result.returncode != 0
    assert "LU.b: ERROR" in result.stdout
