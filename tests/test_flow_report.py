"""Flow report reading tests"""
import shutil
import sys
from pathlib import Path

import pytest

from printed import run_printing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
PLACES = {
    "finish.rpt": "reports/ihp-sg13g2/cutwell_seq/base/6_finish.rpt",
    "drc.lyrdb": "reports/ihp-sg13g2/cutwell_seq/base/6_drc.lyrdb",
    "route.json": "logs/ihp-sg13g2/cutwell_seq/base/5_2_route.json",
    "report.json": "logs/ihp-sg13g2/cutwell_seq/base/6_report.json",
    "route.log": "logs/ihp-sg13g2/cutwell_seq/base/5_2_route.log",
}


def flow_folder(tmp_path):
    for case, place in PLACES.items():
        (tmp_path / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / place)
    return tmp_path


def edit(tmp_path, case, old, new):
    path = tmp_path / PLACES[case]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run(folder):
    return run_printing([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(folder), "--reports-only"])


def test_known_reports_read(tmp_path):
    print("the worst slow max slack, the worst fast min slack and 12 violations are read, density rules aside")
    code, figures, output = run(flow_folder(tmp_path))
    assert code == 0, output
    assert figures == {"setup_slack_ns": 12.5, "hold_slack_ns": 0.31, "violations": 12}


def test_violated_slack_keeps_its_sign(tmp_path):
    print("a violated setup path reads negative")
    folder = flow_folder(tmp_path)
    edit(folder, "finish.rpt", "12.50   slack (MET)", "-0.25   slack (VIOLATED)")
    code, figures, output = run(folder)
    assert code == 0, output
    assert figures["setup_slack_ns"] == -0.25


def test_unrouted_nets_count(tmp_path):
    print("the flow's unrouted-net error in the route log counts as a violation")
    folder = flow_folder(tmp_path)
    edit(folder, "route.log", "Design area", "Error: Design has unrouted nets.\nDesign area")
    code, figures, output = run(folder)
    assert code == 0, output
    assert figures["violations"] == 13


@pytest.mark.parametrize("case, old, new", [
    ("finish.rpt", "12.50   slack (MET)", "-0.25   slack (MET)"),
    ("finish.rpt", "0.31   slack (MET)", "0.31   slack"),
    ("finish.rpt", "finish report_checks -path_delay max", "finish report_checks max"),
    ("finish.rpt", "Corner: fast", "Corner: slow"),
    ("route.json", '"detailedroute__route__drc_errors": 2', '"drc_errors": 2'),
    ("report.json", '"finish__timing__drv__max_cap": 3', '"finish__timing__drv__max_cap": "3"'),
    ("report.json", "{", "{{"),
    ("drc.lyrdb", "</report-database>", ""),
    ("drc.lyrdb", "<category>'M1.b'</category>", "<category>'M9.z'</category>"),
])
def test_garbled_report_fails(tmp_path, case, old, new):
    print(f"{case} with {old!r} made {new!r} fails and prints no figure")
    folder = flow_folder(tmp_path)
    edit(folder, case, old, new)
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("case", sorted(PLACES))
def test_missing_report_fails(tmp_path, case):
    print(f"a flow folder without {case} fails and prints no figure")
    folder = flow_folder(tmp_path)
    (folder / PLACES[case]).unlink()
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}
