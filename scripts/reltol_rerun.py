#!/usr/bin/env python3
"""Bench figure against a tenfold tighter reltol"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

LIMIT_DB = 0.5


def value(config, bench, name, corner):
    """The figure that signoff sim prints for the bench."""
    print(f"reltol: signoff sim {config} {bench} --corner {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner], capture_output=True, text=True)
    print(done.stdout, done.stderr, sep="", end="")
    found = re.findall(rf"\b{re.escape(name)}=(-?[\d.]+(?:e[-+]?\d+)?)", done.stdout)
    # signoff sim exits non-zero while any row of the bench is unmet, so the figure itself decides.
    if not found:
        sys.exit(f"reltol: the {bench} bench gave no {name}")
    return float(found[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/cutwell.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", default="ripple")
    parser.add_argument("--figure", default="spur_dbfs", help="a figure in dB that the bench prints")
    arguments = parser.parse_args()
    text = Path(arguments.config).read_text()
    match = re.search(r'(?m)^options = "(.*)reltol=([\d.e-]+)(.*)"$', text)
    if not match:
        sys.exit(f"reltol: {arguments.config} sets no reltol in [spice] options")
    tight = float(match[2]) / 10
    folder = Path("build/reltol")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "cutwell.toml"
    copy.write_text(f'name = "cutwell-reltol"\n' + text.replace(match[0], f'options = "{match[1]}reltol={tight:g}{match[3]}"'))

    # Run the bench at both tolerances
    normal = value(arguments.config, arguments.bench, arguments.figure, arguments.corner)
    tightened = value(copy, arguments.bench, arguments.figure, arguments.corner)

    # Compare
    moved = abs(tightened - normal)
    print(f"{arguments.figure} = {normal:.2f} at reltol={match[2]}, {tightened:.2f} at reltol={tight:g}")
    print(f"moved_db = {moved:.3f}")
    if moved >= LIMIT_DB:
        sys.exit(f"reltol: {arguments.figure} moved {moved:.2f} dB, not less than {LIMIT_DB} dB")


if __name__ == "__main__":
    main()
