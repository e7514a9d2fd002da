import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* test
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=2 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2 as=0.2 ps=1 w=1 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=1 l=0.15
X3 a b vss sky130_fd_pr__res_high_po_0p35 l=5
C0 a vss 1.5f
.ends
"""


def test_fingers_with_the_same_nets_merge():
    text, fingers, devices = merge_fingers.merge(NETLIST)
    assert (fingers, devices) == (3, 2)
    merged = [line for line in text.splitlines() if line.startswith("X0 ")][0]
    assert "mult=2 m=2" in merged
    assert "ad=0.3 as=0.3" in merged


def test_other_lines_are_kept():
    text, _, _ = merge_fingers.merge(NETLIST)
    assert "C0 a vss 1.5f" in text
    assert "X3 a b vss sky130_fd_pr__res_high_po_0p35 l=5" in text
    assert "X2 a g vss vss" in text


def test_different_gate_does_not_merge():
    other = NETLIST.replace("X1 b g a", "X1 b a a")
    _, _, devices = merge_fingers.merge(other)
    assert devices == 3


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("ad=0.2 pd=1 as=0.4", "ad=0.2 pd1 as=0.4"))


def test_multiplied_input_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("w=1 l=0.15\nX1", "w=1 l=0.15 m=2\nX1"))


def test_truncated_netlist_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace(".ends\n", ""))


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
