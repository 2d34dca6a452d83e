"""Antenna check tests"""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "antenna_check.py"
CASES = ROOT / "tests" / "cases"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
METAL4_TEXT = (50, 25)

# A gate 0.13 um by 1 um (0.13 um2) whose poly pad is lifted to Metal4 by 0.5 um by 0.4 um pads.
GATE_AREA = 0.13
PAD = (0.0, 1.3, 0.5, 1.7)
STRAP_WIDTH = 0.6


def via_square(x, y, size=0.19):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def gate_shapes(top_metal=4):
    shapes = [(ACTIV, (0.0, 0.0, 0.5, 1.0)), (GATPOLY, (0.185, -0.2, 0.315, 1.3)),
              (GATPOLY, (0.05, 1.3, 0.45, 1.7)), (CONT, (0.17, 1.42, 0.33, 1.58))]
    for level in range(top_metal):
        shapes.append((METALS[level], PAD))
        if level + 1 < top_metal:
            shapes.append((VIAS[level], via_square(0.25, 1.5)))
    return shapes


def write_gds(path, shapes, labels=(), top="planted"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run(gds, tmp_path, *extra, cell="planted"):
    command = [PYTHON, str(SCRIPT), str(gds), "--cells", cell, "--out", str(tmp_path / "antenna"), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_long_strap_on_a_small_gate_fails(tmp_path):
    print("a 100 um Metal4 strap on a 0.13 um2 gate reads 466.2 against 200 at Metal4 and above")
    strap = (0.0, 1.3, 100.0, 1.3 + STRAP_WIDTH)
    shapes = gate_shapes() + [(METALS[3], strap)]
    gds = write_gds(tmp_path / "long.gds", shapes, [(METAL4_TEXT, "strap", 50.0, 1.6)])
    result = run(gds, tmp_path)
    assert result.returncode == 1
    expected = (3 * 0.5 * 0.4 + 100.0 * STRAP_WIDTH) / GATE_AREA
    assert f"Ant.b_Metal4 {expected:.1f} (limit 200)" in result.stdout
    assert "gate on net strap" in result.stdout
    assert "planted has 4 violations on 1 gate" in result.stdout
    assert (tmp_path / "antenna" / "planted.lyrdb").is_file()


def test_short_wire_on_the_same_gate_passes(tmp_path):
    print("a 5 um Metal4 wire on the same gate reads 27.7 and passes")
    shapes = gate_shapes() + [(METALS[3], (0.0, 1.3, 5.0, 1.3 + STRAP_WIDTH))]
    result = run(write_gds(tmp_path / "short.gds", shapes), tmp_path)
    assert result.returncode == 0
    assert "ANTENNA: PASS 0 violations" in result.stdout


def test_jumper_to_metal5_passes(tmp_path):
    print("the long strap joined to the gate's pad only through a Metal5 jumper passes")
    shapes = gate_shapes() + [
        (METALS[3], (2.0, 1.3, 102.0, 1.3 + STRAP_WIDTH)),
        (VIAS[3], via_square(0.25, 1.5)),
        (VIAS[3], via_square(2.5, 1.5)),
        (METALS[4], (0.0, 1.3, 3.0, 1.7)),
    ]
    result = run(write_gds(tmp_path / "jumper.gds", shapes), tmp_path)
    assert result.returncode == 0
    assert "ANTENNA: PASS 0 violations" in result.stdout


def test_missing_report_fails(tmp_path):
    print("a report that is not there fails")
    gds = write_gds(tmp_path / "short.gds", gate_shapes())
    result = run(gds, tmp_path, "--report", str(tmp_path / "absent.lyrdb"))
    assert result.returncode == 2
    assert "antenna: ERROR no report" in result.stdout


def test_garbled_report_fails(tmp_path):
    print("a report cut short in the middle of its XML fails")
    gds = write_gds(tmp_path / "short.gds", gate_shapes())
    result = run(gds, tmp_path, "--report", str(CASES / "antenna_garbled.lyrdb"))
    assert result.returncode == 2
    assert "is not a readable report" in result.stdout


def test_unfinished_report_fails(tmp_path):
    print("a well-formed report whose later rules are missing comes from a run that stopped, and fails")
    gds = write_gds(tmp_path / "short.gds", gate_shapes())
    result = run(gds, tmp_path, "--report", str(CASES / "antenna_unfinished.lyrdb"))
    assert result.returncode == 2
    assert "so the deck did not finish" in result.stdout


def test_missing_top_cell_fails(tmp_path):
    print("a GDS without the named cell fails in the deck")
    gds = write_gds(tmp_path / "other.gds", gate_shapes())
    result = run(gds, tmp_path, cell="th_core")
    assert result.returncode == 2
    assert "the antenna deck failed on th_core" in result.stdout
