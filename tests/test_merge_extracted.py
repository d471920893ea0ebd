import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_extracted  # noqa: E402

NETLIST = """* block, extracted
.subckt block a b c vss
X0 a c b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.18 ps=1.36 w=1 l=0.15
X1 b c a vss sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.36 as=0.29 ps=2.58 w=1 l=0.15
X2 a c b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 b a sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 a vss 1f
C1 vss a 2e-15
C2 b vss 3f
.ends block
"""


def merged(text):
    return merge_extracted.merge(text.splitlines(keepends=True))


def test_parallel_fingers_become_one_multiplied_instance_with_the_same_junction_totals():
    fets = [line for line in merged(NETLIST) if "nfet" in line]
    assert len(fets) == 2
    pair = next(line for line in fets if "w=1 " in line)
    assert "mult=2 m=2" in pair
    assert "ad=0.235" in pair and "as=0.235" in pair
    assert "w=2 " in next(line for line in fets if "mult=1" in line)


def test_mim_units_merge_by_plate_order_and_dummies_are_dropped():
    mims = [line for line in merged(NETLIST) if "cap_mim" in line]
    assert sorted(line.split()[1:3] + [line.split()[-1]] for line in mims) == [["a", "b", "m=2"], ["b", "a", "m=1"]]


def test_wiring_capacitors_between_the_same_nets_are_summed():
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in merged(NETLIST) if line.startswith("CM")}
    assert capacitors[("a", "vss")] == pytest.approx(3e-15)
    assert capacitors[("b", "vss")] == pytest.approx(3e-15)


def test_an_unknown_element_or_a_missing_end_fails():
    with pytest.raises(ValueError, match="unknown"):
        merged(NETLIST.replace("C2 b vss 3f", "R0 b vss 1k"))
    with pytest.raises(ValueError, match="ends"):
        merged(NETLIST.replace(".ends block\n", ""))
