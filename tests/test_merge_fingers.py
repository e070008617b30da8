import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.6
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0.5 ps=3 w=2 l=0.6
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 a b 1.5e-16
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_parallel_fingers_add_up_in_both_orientations():
    text, fingers, count = merge_fingers.merge(EXTRACTED)
    assert (fingers, count) == (3, 2)
    first = devices(text)[0]
    assert first[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert first[6:] == ["w=4", "l=0.6", "nf=2", "ad=1", "as=2", "pd=6", "ps=12"]


def test_another_length_stays_apart_and_the_rest_is_kept():
    text, _, _ = merge_fingers.merge(EXTRACTED)
    assert devices(text)[1][6:9] == ["w=2", "l=0.5", "nf=1"]
    assert "X3 a vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in text
    assert "Cw0 a b 1.5e-16" in text
    assert text.splitlines()[-1] == ".ends cell"


def test_a_finger_without_its_areas_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace(" ad=0.5 pd=3", "", 1))


def test_a_garbled_transistor_line_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace("X0 a g b vss", "X0 a g", 1))


def test_an_empty_netlist_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("")


def test_tied_off_dummies_are_left_out_and_counted_as_fingers():
    # a dummy at each end of a row, gate, source and drain on vss; Magic lumps a node's junction
    # area on one finger, so the two carry different areas
    dummies = ("X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=30.2 ps=236 w=2 l=0.6\n"
               "X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.6\n")
    text, fingers, count = merge_fingers.merge(EXTRACTED.replace("X3 a vss", dummies + "X3 a vss", 1))
    assert (fingers, count) == (5, 2)
    assert "vss vss vss vss" not in text
    row = devices(text)[0]
    assert row[6:9] == ["w=4", "l=0.6", "nf=2"]


def test_a_device_with_three_terminals_on_one_net_is_kept():
    diode = "X6 vss vss vss a sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.6\n"
    text, fingers, count = merge_fingers.merge(EXTRACTED.replace("X3 a vss", diode + "X3 a vss", 1))
    assert "vss vss vss a" in text


def test_a_netlist_of_dummies_alone_is_no_device_netlist():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(".subckt cell a\nX1 a a a a sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n.ends cell\n")


def test_a_capacitor_array_is_kept_as_it_is():
    array = "\n".join(line for line in EXTRACTED.splitlines() if " sky130_fd_pr__nfet" not in line) + "\n"
    text, fingers, count = merge_fingers.merge(array)
    assert (fingers, count) == (0, 0)
    assert text == array


def test_a_netlist_without_devices_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(".subckt cell a b\nCw0 a b 1e-16\n.ends cell\n")
