"""Tests of the finger merge of extracted netlists."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

PAIR = """* two fingers and a capacitor
.subckt cell d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.3 as=2.36 ps=16.59 w=8 l=0.18
X1 d g s b sky130_fd_pr__pfet_01v8 ad=1.0 pd=7.0 as=2.0 ps=15.0 w=8 l=0.18
C0 d s 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith(("X", "x"))]


def parameters(fields):
    return {key: float(value) for key, _, value in (item.partition("=") for item in fields[6:])}


def test_two_fingers_become_one_device():
    merged, before, after = merge_fingers.merge(PAIR)
    assert (before, after) == (2, 1)
    [device] = devices(merged)
    assert device[1:6] == ["d", "g", "s", "b", "sky130_fd_pr__pfet_01v8"]
    values = parameters(device)
    assert values["w"] == pytest.approx(16)
    assert values["l"] == pytest.approx(0.18)
    assert values["nf"] == 2
    assert values["ad"] == pytest.approx(2.2)
    assert values["as"] == pytest.approx(4.36)
    assert values["pd"] == pytest.approx(15.3)
    assert values["ps"] == pytest.approx(31.59)
    assert "m" not in values
    assert "C0 d s 1.5f" in merged


def test_exchanged_drain_and_source_merge_with_their_areas():
    swapped = PAIR.replace("X1 d g s b", "X1 s g d b")
    merged, _, after = merge_fingers.merge(swapped)
    print("merged:", devices(merged)[0])
    assert after == 1
    values = parameters(devices(merged)[0])
    assert values["w"] == pytest.approx(16)
    assert values["ad"] == pytest.approx(1.2 + 2.0)
    assert values["as"] == pytest.approx(2.36 + 1.0)
    assert values["pd"] == pytest.approx(8.3 + 15.0)
    assert values["ps"] == pytest.approx(16.59 + 7.0)


def test_other_gate_or_length_stays_apart():
    other_gate = PAIR.replace("X1 d g s b", "X1 d g2 s b")
    other_length = PAIR.replace("w=8 l=0.18\nC0", "w=8 l=0.5\nC0")
    for text in (other_gate, other_length):
        merged, before, after = merge_fingers.merge(text)
        print("kept apart:", before, "into", after)
        assert (before, after) == (2, 2)


def test_schematic_names_and_drain_are_kept(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell d g s b\nxmain d g s b sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2\n.ends cell\n")
    names = merge_fingers.read_schematic_names(schematic)
    merged, _, _ = merge_fingers.merge(PAIR.replace("X0 d g s b", "X0 s g d b"), names)
    [device] = devices(merged)
    assert device[:5] == ["xmain", "d", "g", "s", "b"]


def test_garbled_line_fails():
    garbled = PAIR.replace("C0 d s 1.5f", "C0 d s 1.5f\nthis is no element")
    with pytest.raises(merge_fingers.NetlistError, match="line 6"):
        merge_fingers.merge(garbled)


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(PAIR.replace("w=8 l=0.18\nX1", "w=eight l=0.18\nX1"))


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(PAIR.replace(".ends\n", ""))
