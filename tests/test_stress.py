"""Stress pair tests"""
import subprocess
import sys
from pathlib import Path

import pytest

from cutwell import MeasureError
from cutwell.stress import flatten, subcircuits, terminal_pairs

ROOT = Path(__file__).resolve().parents[1]
NETLIST = """* two levels
.subckt inner a b vdd vss
XMP b a vdd vdd sg13_lv_pmos w=1u l=0.13u ; pull-up
XMN b a vss vss sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt outer in out vdd vss
X1 in mid vdd vss inner
X2 mid out vdd vss inner
XC mid vss cap_cmim w=10u l=10u
XMK out vdd mid vss sg13_lv_nmos w=1u l=0.13u ; cascode
.ends outer
"""


def test_flatten_names_nets_as_ngspice_does():
    print("inner nets take the instance path, ports take the nets outside")
    devices = flatten(subcircuits(NETLIST), "outer", "xdut", {"in": "a_top", "out": "y", "vdd": "vdd", "vss": "0"})
    assert [device for device, _, _ in devices] == ["xdut.x1.xmp", "xdut.x1.xmn", "xdut.x2.xmp", "xdut.x2.xmn", "xdut.xmk"]
    assert devices[0][1] == ["xdut.mid", "a_top", "vdd", "vdd"]
    assert devices[3][1] == ["y", "xdut.mid", "0", "0"]


def test_pairs_keep_nmos_substrate_apart():
    print("an NMOS gate to substrate pair goes apart, unless another terminal pair joins the same nets")
    devices = flatten(subcircuits(NETLIST), "outer", "x", {"in": "i", "out": "o", "vdd": "vdd", "vss": "0"})
    pairs, substrate = terminal_pairs(devices)
    assert ("i", "vdd") in pairs
    assert ("0", "vdd") in substrate
    assert ("0", "vdd") not in pairs
    assert ("0", "i") in pairs
    assert ("0", "i") not in substrate


def test_missing_port_or_cell_fails():
    print("an unmapped port or an unknown cell fails")
    with pytest.raises(MeasureError):
        flatten(subcircuits(NETLIST), "outer", "x", {"in": "i", "out": "o", "vdd": "vdd"})
    with pytest.raises(MeasureError):
        flatten(subcircuits(NETLIST), "nosuch", "x", {})


def test_generated_benches_are_current():
    print("the committed switch and stress benches match their schematics")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/switch_bench.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
