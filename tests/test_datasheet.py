"""Datasheet table and plot tests"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datasheet_tables as tables
from cutwell import MeasureError
from cutwell.values import spec_rows

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def rows():
    found = {}
    for config in tables.CONFIGS:
        found.update(spec_rows(ROOT / config, ROOT))
    return found


def record(figure, where, value, run="run A", view="schematic", unit=""):
    corner, conditions = where.partition(" ")[::2]
    return {"run": run, "figure": figure, "where": where, "corner": corner, "conditions": conditions, "value": value,
            "unit": unit, "view": view}


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit(order):
    print("a row with a lower limit keeps the smallest load's value at a corner, one with an upper limit the largest")
    found = [record("x", "tt iload=0", 71.5), record("x", "tt iload=40u", 70.0), record("x", "ff_hot iload=0", 68.5)][::order]
    assert tables.worst_by_corner(found, 55, None, None) == {"tt": 70.0, "ff_hot": 68.5}
    assert tables.worst_by_corner(found, None, 2, None) == {"tt": 71.5, "ff_hot": 68.5}


def test_worst_needs_a_direction_for_several_values():
    print("two values at a corner of a figure with no limit and no direction fail")
    with pytest.raises(MeasureError):
        tables.worst_by_corner([record("x", "tt a=1", 1.0), record("x", "tt a=2", 2.0)], None, None, None)


def test_line_gives_min_typ_max_over_the_corners(rows):
    print("SFDR of 89.0, 94.3 and 85.4 dBc at tt, ss_cold and ff_hot reads 85.4, 89.0, 94.3 and met")
    found = [record("sfdr", "ss_cold", 94.3), record("sfdr", "ff_hot", 85.4), record("sfdr", "tt", 89.0, run="run B")]
    line = cells(tables.table_lines([("SFDR", "", "sfdr", 1)], found, rows)[2])
    assert line[2:8] == [">= 66", "85.4", "89.0", "94.3", "dBc", "met"]
    assert line[9] == "run A, run B"


def test_line_names_the_corner_that_misses(rows):
    print("a stress of 1.404 V at ff_hot against 1.32 V, in a row of its own, is missed there")
    found = [record("circuit_stress", "tt", 1.274), record("circuit_stress", "ss_cold", 1.287),
             record("circuit_stress_ff_hot", "ff_hot", 1.404)]
    line = cells(tables.table_lines([("stress", "", ("circuit_stress", "circuit_stress_ff_hot"), 3)], found, rows)[2])
    assert line[2:8] == ["<= 1.32", "1.274", "1.274", "1.404", "V", "missed at ff_hot"]


def test_line_of_a_row_split_by_corner_keeps_each_rows_corners(rows):
    print("a value of a row split by corner outside that row's corners is left out")
    found = [record("circuit_stress", "tt", 1.274), record("circuit_stress_ff_hot", "ff_hot", 1.300),
             record("circuit_stress", "ff_hot", 1.5)]
    line = cells(tables.table_lines([("stress", "", ("circuit_stress", "circuit_stress_ff_hot"), 3)], found, rows)[2])
    assert line[3:8] == ["1.274", "1.274", "1.300", "V", "met"]


def test_line_of_a_typical_row_and_of_a_row_with_no_figure(rows):
    print("a row set at tt shows typ alone; a row with no figure says so")
    found = [record("supply_current", "tt", 101.0)]
    line = cells(tables.table_lines([("current", "", "supply_current", 1)], found, rows)[2])
    assert line[2:8] == ["<= 250, tt", "", "101.0", "", "uA", "met"]
    line = cells(tables.table_lines([("model", "", "model_agreement", 1)], found, rows)[2])
    assert line[7] == "no figure"


def test_line_of_a_row_set_at_one_other_corner(rows):
    print("a row set at ss_cold alone shows its figure as both min and max, and no typ")
    found = [record("clock_supply_spur", "ss_cold vddclk_ripple=0.05", -80.7456)]
    line = cells(tables.table_lines([("spur", "", "clock_supply_spur", 1)], found, rows)[2])
    assert line[2:8] == ["<= -72, ss_cold", "-80.7", "", "-80.7", "dBFS", "met"]


def test_line_of_two_rows_sharing_a_figure(rows):
    print("the on-resistance ratio takes its lower and upper limit from two rows")
    found = [record("conventional_ron_match_low", "tt", 1.15)]
    line = cells(tables.table_lines([("ratio", "", ("conventional_ron_match_low", "conventional_ron_match_high"), 3)], found, rows)[2])
    assert line[2] == "0.9 to 1.1, tt"
    assert line[7] == "missed at tt"


def test_ripple_tolerance_tables(rows):
    print("vdd holding up to 200 mVpp and vddclk failing at its first amplitude")
    found = [record("vdd_ripple_spur", "tt vdd_ripple=0.1", -110.0), record("vdd_ripple_spur", "tt vdd_ripple=0.4", -70.0),
             record("vdd_ripple_spur", "tt vdd_ripple=0.2", -90.0), record("vddclk_ripple_spur", "tt vddclk_ripple=0.05", -60.0),
             record("vddclk_ripple_spur", "tt vddclk_ripple=0.1", -50.0), record("vddclk_ripple_spur", "tt vddclk_ripple=0.2", -40.0)]
    blocks = tables.ripple_lines(found, rows, corners=("tt",))
    assert cells(blocks["ripple_tolerance"][2])[:3] == ["vdd", "tt", "200 mVpp"]
    assert cells(blocks["ripple_tolerance"][3])[:3] == ["vddclk", "tt", "below 50 mVpp"]
    assert [cells(line)[:5] for line in blocks["ripple_detail"][2:5]] == [["vdd", "tt", "100", "-110.0", "met"],
                                                                          ["vdd", "tt", "200", "-90.0", "met"],
                                                                          ["vdd", "tt", "400", "-70.0", "missed"]]


def test_ripple_tolerance_by_corner(rows):
    print("vdd holding 400 mVpp at tt and 100 mVpp at ss_cold, each corner on a row of its own")
    found = [record("vdd_ripple_spur", f"{corner} vdd_ripple={amplitude}", value)
             for corner, values in (("tt", (-110.0, -100.0, -90.0)), ("ss_cold", (-80.0, -70.0, -60.0)))
             for amplitude, value in zip(("0.1", "0.2", "0.4"), values)]
    blocks = tables.ripple_lines(found, rows, corners=("ss_cold", "tt"))
    assert cells(blocks["ripple_tolerance"][2])[:3] == ["vdd", "ss_cold", "100 mVpp"]
    assert cells(blocks["ripple_tolerance"][3])[:3] == ["vdd", "tt", "400 mVpp"]
    assert cells(blocks["ripple_tolerance"][4])[:3] == ["vddclk", "ss_cold", "not measured"]


def test_ripple_tolerance_without_every_amplitude(rows):
    print("a supply with an amplitude missing is not measured")
    blocks = tables.ripple_lines([record("vdd_ripple_spur", "tt vdd_ripple=0.1", -110.0)], rows, corners=("tt",))
    assert cells(blocks["ripple_tolerance"][2])[2] == "not measured"


def test_blocks_replace_their_marked_places():
    print("each table lands between its markers; a missing marker fails")
    text = "intro\n<!-- table a: old -->\nold line\n<!-- end of table a -->\nafter\n"
    assert tables.replace_blocks(text, {"a": ["new line"]}, "figures.csv") == (
        "intro\n<!-- table a: generated by scripts/datasheet_tables.py from figures.csv -->\nnew line\n<!-- end of table a -->\nafter\n")
    with pytest.raises(MeasureError):
        tables.replace_blocks(text, {"b": ["line"]}, "figures.csv")


def test_figures_file_fails_when_garbled(tmp_path):
    print("a figures file with a word for a number, a missing field or the wrong header fails")
    header = "run,figure,where,value,unit,view\n"
    cases = {"word.csv": header + "A,sfdr,tt,high,dBc,schematic\n", "short.csv": header + "A,sfdr,tt,90\n",
             "header.csv": "figure,value\nsfdr,90\n"}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            tables.read_figures(tmp_path / name)
    with pytest.raises(MeasureError):
        tables.read_figures(tmp_path / "missing.csv")


def spec_folder(path, extracted):
    """A spec folder of one sfdr run at tt and one stability run at two loads."""
    path.mkdir()
    (path / "values.csv").write_text("row,where,value,unit,netlist\nsfdr,tt,91.5,dBc,schematic\n"
                                     "vb_phase_margin,tt iload=0,72.0,deg,schematic\nvb_phase_margin,tt iload=40u,70.5,deg,schematic\n"
                                     "core_gain,tt,0.65,,layout\n")
    core = "* th_core, extracted by Magic\n" if extracted else "* th_core\n"
    for bench, folder, log in (("sfdr", "tt", "floor_dbc = -110.5\n"), ("stability", "tt_iload_0", ""), ("stability", "tt_iload_40u", "")):
        run = path / bench / folder
        run.mkdir(parents=True)
        (run / "cells.spice").write_text((core if bench == "sfdr" else "* vb_generator\n") + ".subckt x a\n.ends x\n")
        (run / "post.log").write_text("sfdr: reading sfdr.txt\n" + log)


def test_collect_reads_rows_extras_and_views(tmp_path, rows):
    print("rows come from values.csv, extras from the logs, and the view from the run's cells")
    spec_folder(tmp_path / "spec", extracted=True)
    found = {(item["figure"], item["where"]): item for item in tables.collect([tmp_path / "spec"], rows, "run A")}
    assert found[("sfdr", "tt")]["value"] == 91.5
    assert found[("sfdr", "tt")]["view"] == "extracted th_core"
    assert found[("vb_phase_margin", "tt iload=40u")]["view"] == "schematic"
    assert found[("core_gain", "tt")]["view"] == "extracted"
    assert found[("sfdr.floor_dbc", "tt")]["value"] == -110.5


def test_collect_reads_a_schematic_run(tmp_path, rows):
    print("a run without an extracted cell is a schematic run")
    spec_folder(tmp_path / "spec", extracted=False)
    found = {(item["figure"], item["where"]): item for item in tables.collect([tmp_path / "spec"], rows, "run A")}
    assert found[("sfdr", "tt")]["view"] == "schematic"


def test_collect_fails_without_a_value_table(tmp_path, rows):
    print("a spec folder without values.csv fails")
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasureError):
        tables.collect([tmp_path / "spec"], rows, "run A")


def test_committed_datasheet_matches_its_figures(tmp_path):
    print("the datasheet's tables are what the generator writes from the committed figures")
    copy = tmp_path / "datasheet.md"
    committed = (ROOT / "doc" / "datasheet.md").read_text()
    copy.write_text(committed)
    done = subprocess.run([sys.executable, str(SCRIPTS / "datasheet_tables.py"), "write", "--datasheet", str(copy)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert copy.read_text() == committed


# plots

PERIOD = 50e-9


def phase_columns(time):
    phase = time % PERIOD
    return np.where(phase < 22e-9, 1.2, 0.0), np.where((phase > 25e-9) & (phase < 47e-9), 1.2, 0.0)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def vgs_table(path):
    # Four tracks at each of two supply pairs, alternating networks, inputs 0.275 V to 0.725 V.
    time = np.arange(0, 8 * PERIOD, 0.5e-9)
    cycle = np.floor(time / PERIOD).astype(int)
    track = (time % PERIOD) < 22e-9
    inp = np.array([0.275, 0.725, 0.5, 0.5])[cycle % 4]
    vdd = np.where(cycle < 4, 1.2, 1.08)
    write_table(path, {"time": time, "vgs_p": 0.7 - 0.02 * (inp - 0.5), "vgs_n": 0.7 - 0.02 * (0.5 - inp),
                       "use_a": np.where(track & (cycle % 2 == 0), 1.2, 0.0), "use_b": np.where(track & (cycle % 2 == 1), 1.2, 0.0),
                       "vb": np.full(time.size, 0.77), "v(vdd)": vdd, "v(vddclk)": vdd, "v(inp)": inp, "v(inn)": 1 - inp,
                       "v(valid)": np.ones(time.size)})


def plot(tmp_path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / "plots.py"), "--out", str(tmp_path / "plots"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_vgs_plot_draws_from_a_vgs_run(tmp_path):
    print("a vgs run with two supply pairs gives a plot")
    vgs_table(tmp_path / "vgs.txt")
    done = plot(tmp_path, "--vgs", str(tmp_path), "--only", "vgs_tt.png")
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "plots" / "vgs_tt.png").stat().st_size > 1000


def test_plots_fail_on_a_missing_run(tmp_path):
    print("a plot whose run folder holds no table fails")
    done = plot(tmp_path, "--vgs", str(tmp_path), "--only", "vgs_tt.png")
    assert done.returncode != 0
    assert "vgs.txt" in done.stderr


def test_model_plot_needs_a_whole_record(tmp_path):
    print("the model's record must hold 64 held samples of each copy")
    time = np.arange(0, 64 * PERIOD, 0.5e-9)
    p1e, p2 = phase_columns(time)
    held = 0.29 * np.sin(2 * np.pi * 29 / 64 * np.floor(time / PERIOD))
    write_table(tmp_path / "ripple.txt", {"time": time, "held": held, "held_quiet": held, "held_conv": held,
                                          "held_conv_quiet": held, "v(p1e)": p1e, "v(p2)": p2})
    samples = np.arange(32) * PERIOD
    write_table(tmp_path / "model.txt", {"time": samples, "held": np.zeros(32), "held_quiet": np.zeros(32)})
    done = plot(tmp_path, "--ripple", str(tmp_path), "--model", str(tmp_path / "model.txt"), "--only", "model_ripple_tt.png")
    assert done.returncode != 0
    assert "not 64" in done.stderr


def test_collect_fails_when_a_run_printed_no_extra(tmp_path, rows):
    print("an sfdr run whose log lacks floor_dbc fails")
    spec_folder(tmp_path / "spec", extracted=True)
    (tmp_path / "spec" / "sfdr" / "tt" / "post.log").write_text("sfdr: reading sfdr.txt\nsfdr_dbc = 91.5\n")
    with pytest.raises(MeasureError, match="floor_dbc"):
        tables.collect([tmp_path / "spec"], rows, "run A")


def test_collect_reads_a_command_benchs_log(tmp_path, rows):
    print("a command bench's figures are read from its command.log")
    spec_folder(tmp_path / "spec", extracted=True)
    run = tmp_path / "spec" / "sfdr" / "tt"
    (run / "post.log").unlink()
    (run / "command.log").write_text("sfdr: reading sfdr.txt\nfloor_dbc = -98.25\n")
    found = {(item["figure"], item["where"]): item for item in tables.collect([tmp_path / "spec"], rows, "run A")}
    assert found[("sfdr.floor_dbc", "tt")]["value"] == -98.25


@pytest.mark.parametrize("count, shown", [(2, "extracted clock_generator and th_core"),
                                          (3, "extracted clock_generator, th_core and vb_generator")])
def test_view_names_every_extracted_cell(tmp_path, count, shown):
    print(f"a run with {count} extracted cells names them all, in order")
    run = tmp_path / "spec" / "sfdr" / "tt"
    run.mkdir(parents=True)
    names = ["clock_generator", "th_core", "vb_generator"][:count]
    run.joinpath("cells.spice").write_text("".join(f"* {name}, extracted by Magic\n" for name in reversed(names)))
    assert tables.view(tmp_path / "spec", "sfdr", "tt") == shown
