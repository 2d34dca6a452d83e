"""Block run deck tests"""
import pytest

from cutwell import MeasureError
from cutwell.simulate import compose, printed


def deck(folder, text):
    path = folder / "block.sp"
    path.write_text(text)
    return path


def test_compose_puts_header_and_cells_first(tmp_path):
    print("the corner's header and the netlist follow the title; the schematic include is dropped and .end comes last")
    (tmp_path / "phases.spice").write_text("* phases\n")
    path = deck(tmp_path, "* a block run\n.include ../circuits/th_core.spice\n.include phases.spice\nR1 a 0 1k\n.end\n")
    lines = compose(path, "/h/header.spice", "/n/cells.spice", {"vgs_track": 0.7}, ["Vinp inp_source 0 0.5"]).splitlines()
    assert lines[:3] == ["* a block run", '.include "/h/header.spice"', '.include "/n/cells.spice"']
    assert not any("circuits/" in line for line in lines)
    assert f'.include "{tmp_path / "phases.spice"}"' in lines
    assert lines[-4:] == ["R1 a 0 1k", "Vinp inp_source 0 0.5", ".param vgs_track=0.7", ".end"]


def test_compose_refuses_a_deck_without_title_or_include(tmp_path):
    print("a deck with no title line, or one that includes a missing file, is refused")
    with pytest.raises(MeasureError, match="title"):
        compose(deck(tmp_path, "R1 a 0 1k\n"), "h", "n")
    with pytest.raises(MeasureError, match="no file"):
        compose(deck(tmp_path, "* block\n.include absent.spice\n"), "h", "n")


def test_printed_values():
    print("the last value printed under a name is read, and a missing or garbled one fails")
    text = "track_p_v = 1.0e-05\ntrack_p_v = 6.02e-05\nhold_v = 7.5e-05\nbroken = 1.2.3\n"
    assert printed(text, ["track_p_v", "hold_v"]) == {"track_p_v": pytest.approx(6.02e-5), "hold_v": pytest.approx(7.5e-5)}
    with pytest.raises(MeasureError, match="no track_n_v"):
        printed(text, ["track_n_v"])
    with pytest.raises(MeasureError, match="not a number"):
        printed(text, ["broken"])
