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
    assert "ad=0.29 pd=2.58 as=0.18 ps=1.36" in pair
    assert "w=2 " in next(line for line in fets if "mult=1" in line)


def test_each_node_keeps_its_own_junction_whichever_order_the_fingers_come_in():
    # A leak switch as Magic writes it: a small junction on the top plate, a large one on the
    # summing node, with drain and source in either order.
    text = """.subckt leak top sum on vss
X0 top on sum vss sky130_fd_pr__nfet_01v8 ad=0.0756 pd=0.78 as=0.4158 ps=2.82 w=0.42 l=0.15
X1 sum on top vss sky130_fd_pr__nfet_01v8 ad=0.4158 pd=2.82 as=0.0756 ps=0.78 w=0.42 l=0.15
X2 sum on top vss sky130_fd_pr__nfet_01v8 ad=0.4158 pd=2.82 as=0.0756 ps=0.78 w=0.42 l=0.15
.ends leak
"""
    lines = text.splitlines(keepends=True)
    for order in (text, "".join([lines[0], lines[2], lines[1]] + lines[3:])):
        line = next(line for line in merged(order) if "nfet" in line)
        words = dict(word.split("=") for word in line.split() if "=" in word)
        nets = line.split()[1:4]
        top_side = "d" if nets[0] == "top" else "s"
        sum_side = "s" if top_side == "d" else "d"
        assert float(words[f"a{top_side}"]) == pytest.approx(0.0756)
        assert float(words[f"p{top_side}"]) == pytest.approx(0.78)
        assert float(words[f"a{sum_side}"]) == pytest.approx(0.4158)
        assert float(words[f"p{sum_side}"]) == pytest.approx(2.82)
        assert "mult=3 m=3" in line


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
