"""Logic bench script tests"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from cutwell import MeasureError  # noqa: E402
from logic_bench import failures_in  # noqa: E402


def run(tmp_path, *arguments):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py"), *arguments],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    return done.returncode, done.stdout, done.stderr


def test_failures_read_from_both_closing_lines():
    print("the failure count comes from each bench's closing line")
    assert failures_in("cutwell_seq_tb", "x\ncutwell_seq_tb: 7989 checks, 60 ready rises, 3 failures\n") == 3
    assert failures_in("cutwell_seq_reset_tb", "cutwell_seq_reset_tb: 553 checks, 12 failures\n") == 12


@pytest.mark.parametrize("output", [
    "",
    "cutwell_seq_tb: 7989 checks, 60 ready rises, three failures\n",
    "cutwell_seq_tb: 0 checks, 0 failures\n",
    "cutwell_seq_tb: 10 checks, 0 failures\ncutwell_seq_tb: 10 checks, 0 failures\n",
    "cutwell_seq_reset_tb: 553 checks, 0 failures\n",
])
def test_missing_or_garbled_closing_line_fails(output):
    print(f"a closing line that is missing, garbled, doubled or another bench's fails: {output!r}")
    with pytest.raises(MeasureError):
        failures_in("cutwell_seq_tb", output)


def test_sequencer_passes_both_benches(tmp_path):
    print("the sequencer as built gives no failure in either bench")
    code, output, errors = run(tmp_path)
    assert code == 0, output + errors
    assert output.splitlines()[-1] == "failures = 0"


@pytest.mark.parametrize("rtl", ["tests/cases/cutwell_seq_broken.sv", "tests/cases/no_such_file.sv"])
def test_rtl_that_does_not_compile_fails(tmp_path, rtl):
    print(f"{rtl} does not compile, so the script exits non-zero and prints no failure count")
    code, output, _ = run(tmp_path, "--rtl", str(ROOT / rtl))
    assert code != 0
    assert "failures =" not in output
