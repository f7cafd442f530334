"""Merging parallel fingers of an extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* amp, extracted by Magic
.subckt amp VDD VSS IN OUT
X0 OUT IN VSS VSS sg13_hv_nmos ad=95f pd=0.88u as=50f ps=0.5u w=0.5u l=1u pre_layout=0
X1 VSS IN OUT VSS sg13_hv_nmos ad=10f pd=0.1u as=95f ps=0.88u w=0.5u l=1u pre_layout=0
X2 OUT IN VSS VSS sg13_hv_nmos ad=95f pd=0.88u as=50f ps=0.5u w=1u l=1u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=0.5u l=1u pre_layout=0
X4 OUT IN VDD VDD sg13_hv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=2u l=0.5u pre_layout=0
Cw0 OUT VSS 1.5e-15
.ends amp
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_merge_with_their_areas():
    print("merge: two 0.5 um fingers, one flipped, and a 1 um finger of another size")
    lines, before, after, dropped = merge_fingers.merge(NETLIST.splitlines())
    assert (before, after, dropped) == (5, 3, 1)
    merged = devices(lines)["X0"]
    assert " ng=2 " in merged and " w=1e-06 " in merged
    # X1 is flipped, so its source areas add to X0's drain areas
    assert " ad=1.9e-13 " in merged and " as=6e-14 " in merged
    assert " pd=1.76e-06 " in merged and " ps=6e-07 " in merged
    assert " ng=1 " in devices(lines)["X2"] and " ng=1 " in devices(lines)["X4"]
    assert "Cw0 OUT VSS 1.5e-15" in lines and "X3" not in devices(lines)


def test_garbled_netlists_fail(tmp_path):
    print("merge: a transistor without its areas, an unreadable number and no transistor must fail")
    with pytest.raises(merge_fingers.NetlistError, match="has no ad"):
        merge_fingers.merge([".subckt a B C", "X0 B C B B sg13_hv_nmos w=1u l=1u", ".ends a"])
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge([".subckt a B C", "X0 B C B B sg13_hv_nmos w=1uu l=1u ad=1f as=1f pd=1u ps=1u",
                             ".ends a"])
    with pytest.raises(merge_fingers.NetlistError, match="no transistor"):
        merge_fingers.merge([".subckt a B C", "R0 B C 1k", ".ends a"])
    sys.argv = ["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]
    assert merge_fingers.main() == 1
