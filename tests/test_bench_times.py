"""Bench run time tests"""
import os

import pytest

from bench_times import bench_minutes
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
