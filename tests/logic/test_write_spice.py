import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "write_spice.py"
KIT = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
       / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# the kit's own line, typed in
DFRTP = "CLK D RESET_B VGND VNB VPB VPWR Q".split()


def module(cells, ports=None):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "data": {"direction": "input", "bits": [3]},
        "rst_n": {"direction": "input", "bits": [4]},
        "q": {"direction": "output", "bits": [5]},
    }
    return {"modules": {"decision": {"ports": ports, "cells": cells, "netnames": {}}}}


def flop(**overrides):
    cell = {
        "type": "sky130_fd_sc_hd__dfrtp_1",
        "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
        # yosys lists pins by name, not in the kit's order
        "connections": {"Q": [5], "RESET_B": [4], "D": [3], "CLK": [2]},
    }
    cell.update(overrides)
    return cell


def run(tmp_path, design, text=None):
    netlist = tmp_path / "decision.json"
    netlist.write_text(text if text is not None else json.dumps(design))
    output = tmp_path / "decision.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "--kit", str(KIT), "-o", str(output)],
        capture_output=True, text=True)
    return result, output


def instance_lines(output):
    return [line.split() for line in output.read_text().splitlines() if line.startswith("x")]


def test_kit_line_matches_typed_order():
    for line in KIT.read_text().splitlines():
        if line.startswith(".subckt sky130_fd_sc_hd__dfrtp_1 "):
            assert line.split()[2:] == DFRTP
            return
    pytest.fail("dfrtp_1 not found in the kit")


def test_pins_follow_the_kit_order(tmp_path):
    result, output = run(tmp_path, module({"u0": flop()}))
    assert result.returncode == 0, result.stderr
    (line,) = instance_lines(output)
    nets = {"CLK": "clk", "D": "data", "RESET_B": "rst_n", "Q": "q",
            "VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
    assert line == ["xu0"] + [nets[pin] for pin in DFRTP] + ["sky130_fd_sc_hd__dfrtp_1"]


def test_subckt_ports_are_supplies_then_module_ports(tmp_path):
    result, output = run(tmp_path, module({"u0": flop()}))
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ".subckt decision vdd vss clk data rst_n q" in lines
    assert lines[-1] == ".ends decision"


def test_open_output_gets_its_own_node(tmp_path):
    cells = {
        "u0": flop(),
        "u1": flop(connections={"Q": [], "RESET_B": [4], "D": [5], "CLK": [2]}),
    }
    result, output = run(tmp_path, module(cells))
    assert result.returncode == 0, result.stderr
    second = instance_lines(output)[1]
    assert second[8] not in {"clk", "data", "rst_n", "q", "vdd", "vss"}


@pytest.mark.parametrize("design, message", [
    (module({"u0": flop(type="sky130_fd_sc_hd__nosuch_1")}), "not in the kit"),
    (module({"u0": flop(connections={"Q": [5], "RESET_B": [4], "D": [3], "CK": [2]})}), "no pin CK"),
    (module({"u0": flop(connections={"Q": [5], "RESET_B": [4], "CLK": [2]})}), "input pin D open"),
    (module({"u0": flop(connections={"Q": [5], "RESET_B": [4], "D": ["1"], "CLK": [2]})}), "constant"),
    (module({"u0": flop(connections={"Q": [5], "RESET_B": [4], "D": [3], "CLK": [2], "VPWR": [3]})}),
     "supply pin"),
    ({"modules": {"other": {}}}, "module decision not found"),
])
def test_bad_netlist_fails(tmp_path, design, message):
    result, output = run(tmp_path, design)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_garbled_json_fails(tmp_path):
    text = json.dumps(module({"u0": flop()}))
    result, output = run(tmp_path, None, text=text[: len(text) // 2])
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "decision.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "none.json"), "--kit", str(KIT), "-o", str(output)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read netlist" in result.stderr


def test_missing_kit_fails(tmp_path):
    netlist = tmp_path / "decision.json"
    netlist.write_text(json.dumps(module({"u0": flop()})))
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "--kit", str(tmp_path / "nokit.spice"),
         "-o", str(tmp_path / "decision.spice")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read kit cells" in result.stderr
