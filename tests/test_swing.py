import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import model_bench  # noqa: E402
import swing_bench  # noqa: E402

SCHEMATIC = """* ota_core
.subckt ota_core vdd vss inp inn
XM1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=140 nf=40
+ ad=20.3 as=21.3
XM2 sn_n inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=120 nf=24
C1 tail vss 5f
.ends
.subckt booster_n vdd vss
XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.6 W=4 nf=2
.ends
"""

EXTRACTED = """.subckt ota_core vdd vss inp inn
X0 outn gp_n sp_n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 w=5 l=0.35
X54 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 w=5 l=0.35
X3 vss vbn sn_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 w=2 l=0.6
C0 tail vss 1.2f
.ends ota_core
"""


def test_schematic_devices_are_read_from_their_own_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    assert swing_bench.cell_devices(netlist) == [("xm1", "sky130_fd_pr__pfet_01v8"),
                                                 ("xm2", "sky130_fd_pr__pfet_01v8_lvt")]


def test_extracted_fingers_count_and_shorted_dummies_do_not(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert swing_bench.cell_devices(netlist) == [("x0", "sky130_fd_pr__pfet_01v8_lvt"),
                                                 ("x3", "sky130_fd_pr__nfet_01v8")]


def test_merged_dummies_do_not_count(tmp_path):
    # the stage benches take the extraction with fingers merged, which leaves out the tied-off
    # dummies on vss or vdd and keeps every real device
    import merge_fingers
    extracted = """.subckt ota_core vdd vss inp inn
X0 outn gp_n sp_n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X1 sp_n gp_n outn vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=84.9 ps=633 w=5 l=0.35
X3 vss vbn sn_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1.2
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1.2
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=30.2 ps=236 w=2 l=1.2
C0 sn_p vss 1.2f
.ends ota_core
"""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(merge_fingers.merge(extracted)[0])
    assert swing_bench.cell_devices(netlist) == [("xm0", "sky130_fd_pr__pfet_01v8_lvt"),
                                                 ("xm1", "sky130_fd_pr__nfet_01v8")]


def test_a_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.replace("ota_core", "nokit_core"))
    with pytest.raises(model_bench.BenchError):
        swing_bench.cell_devices(netlist)


def test_a_cell_without_transistors_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota_core a b\nC1 a b 1f\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        swing_bench.cell_devices(netlist)


def test_the_deck_gets_every_device_path(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    text, count = swing_bench.swing_deck(ROOT, Path("/h.spice"), netlist, Path("/k.spice"), 1.62)
    assert count == 2
    assert "DEVICES" not in text
    assert f"{swing_bench.PATH}.x0.msky130_fd_pr__pfet_01v8_lvt" in text
    assert f"{swing_bench.PATH}.x3.msky130_fd_pr__nfet_01v8" in text
