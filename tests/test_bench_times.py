"""Bench run time tests"""
import os

import pytest

from bench_times import bench_counts, bench_minutes, count_cells, log_counts
from cutwell import MeasureError


def make_run(folder, start, end, post=None, command=False):
    folder.mkdir(parents=True)
    names = ("command.log.cmd", "command.log") if command else ("run.log.cmd", "run.log")
    for name, when in ((names[0], start), (names[1], end), ("post.log", post)):
        if when is not None:
            (folder / name).write_text("")
            os.utime(folder / name, (when, when))


def test_minutes_are_summed_over_runs(tmp_path):
    print("two runs of 60 s and 120 s make 3 minutes, the post-script's log included")
    make_run(tmp_path / "ripple" / "tt", 1000, 1050, post=1060)
    make_run(tmp_path / "ripple" / "ss_cold", 2000, 2120)
    make_run(tmp_path / "vgs" / "tt", 500, 530)
    found = bench_minutes(tmp_path)
    assert found["ripple"] == (2, pytest.approx(3.0))
    assert found["vgs"] == (1, pytest.approx(0.5))


def test_command_benches_are_timed(tmp_path):
    print("a command bench's run of 90 s counts as 1.5 minutes")
    make_run(tmp_path / "ripple" / "tt", 1000, 1090, command=True)
    assert bench_minutes(tmp_path)["ripple"] == (1, pytest.approx(1.5))


def test_command_without_log_fails(tmp_path):
    print("a command bench's run folder with no command.log is refused")
    make_run(tmp_path / "model" / "tt", 1000, None, command=True)
    with pytest.raises(MeasureError, match="no command.log"):
        bench_minutes(tmp_path)


def test_run_without_command_file_fails(tmp_path):
    print("a run folder with neither command file is refused")
    folder = tmp_path / "logic" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("")
    with pytest.raises(MeasureError, match="not one"):
        bench_minutes(tmp_path)


def test_run_without_log_fails(tmp_path):
    print("a run folder with no log is refused")
    make_run(tmp_path / "sfdr" / "tt", 1000, None)
    with pytest.raises(MeasureError, match="no run.log"):
        bench_minutes(tmp_path)


def test_run_that_ends_before_it_starts_fails(tmp_path):
    print("a log older than its command file is refused")
    make_run(tmp_path / "sfdr" / "tt", 1000, 900)
    with pytest.raises(MeasureError, match="before it starts"):
        bench_minutes(tmp_path)


def test_missing_folder_fails(tmp_path):
    print("a spec folder that is not there is refused")
    with pytest.raises(MeasureError, match="no folder"):
        bench_minutes(tmp_path / "absent")


# The end of a run.log as ngspice 45 prints it after 'rusage traniter tranpoints accept rejected trantime tranloadtime'
RUSAGE = """Note: Simulation executed from .control section
Transient iterations = 161233

Transient timepoints = 48877

Accepted timepoints = 48877

Rejected timepoints = 2911


Transient analysis time = 152.417


Transient load time = 139.02
"""


def test_counts_are_read_and_summed(tmp_path):
    print("two runs that print their counts are summed, and the table's cells show them")
    make_run(tmp_path / "sfdr" / "tt", 1000, 1150)
    make_run(tmp_path / "sfdr" / "ff_hot", 2000, 2120)
    (tmp_path / "sfdr" / "tt" / "run.log").write_text(RUSAGE)
    (tmp_path / "sfdr" / "ff_hot" / "run.log").write_text(RUSAGE.replace("2911", "89"))
    runs, counts = bench_counts(tmp_path)["sfdr"]
    assert runs == 2
    assert counts == {"timepoints": 97754, "rejected": 3000, "iterations": 322466, "transient_s": pytest.approx(304.834)}
    assert count_cells(2, (runs, counts)) == ["97754", "3000", "322466", "305"]


def test_counts_of_a_command_bench_come_from_its_deck_logs(tmp_path):
    print("a command bench's counts are read from the ngspice logs below its run folder")
    make_run(tmp_path / "ripple" / "tt", 1000, 2000, command=True)
    (tmp_path / "ripple" / "tt" / "ripple.log").write_text(RUSAGE)
    (tmp_path / "ripple" / "tt" / "blocks").mkdir()
    (tmp_path / "ripple" / "tt" / "blocks" / "core.log").write_text("Note: no counts here\n")
    assert bench_counts(tmp_path)["ripple"][1]["timepoints"] == 48877


def test_older_logs_have_no_counts(tmp_path):
    print("a log without rusage lines gives blank cells, and the minutes still count")
    make_run(tmp_path / "vgs" / "tt", 500, 530)
    log = tmp_path / "vgs" / "tt" / "run.log"
    log.write_text("Note: Simulation executed from .control section\n")
    os.utime(log, (530, 530))
    assert bench_counts(tmp_path) == {}
    assert count_cells(1, None) == ["", "", "", ""]
    assert bench_minutes(tmp_path)["vgs"] == (1, pytest.approx(0.5))


def test_partly_counted_bench_says_so(tmp_path):
    print("a bench whose counts come from one run of three says so in its cell")
    assert count_cells(3, (1, log_counts_of(tmp_path, RUSAGE)))[0] == "48877 (1 of 3 runs)"


def log_counts_of(folder, text):
    log = folder / "run.log"
    log.write_text(text)
    return log_counts(log)


@pytest.mark.parametrize("garbled, reason", [
    (RUSAGE.replace("48877\n\nRejected", "4887?\n\nRejected"), "garbled line: Accepted timepoints"),
    (RUSAGE.replace("= 152.417", "="), "garbled line: Transient analysis time"),
    (RUSAGE.replace("= 2911", "= nan"), "garbled line: Rejected timepoints"),
    (RUSAGE.replace("Transient iterations = 161233", "Transient iterat"), "no Transient iterations"),
    (RUSAGE + "Accepted timepoints = 10\n", "Accepted timepoints twice"),
])
def test_garbled_log_fails(tmp_path, garbled, reason):
    print(f"a log with a broken rusage line is refused ({reason})")
    with pytest.raises(MeasureError, match=reason):
        log_counts_of(tmp_path, garbled)
