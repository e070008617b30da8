#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

Yosys has no pin order for the kit cells and drops their supply pins, so the
order is taken from the kit's own .subckt lines, with VPWR and VPB on vdd and
VGND and VNB on vss.
"""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_kit(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit cells: {error}") from error

    # continuation lines
    text = re.sub(r"\n\+", " ", text)

    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError(f"no .subckt line in {path}")
    return cells


def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key}")
    return module


def single_bit(bits, where):
    if not isinstance(bits, list) or len(bits) != 1:
        raise NetlistError(f"{where} is not a single-bit connection")
    bit = bits[0]
    if bit in ("0", "1", "x", "z"):
        raise NetlistError(f"{where} is tied to the constant '{bit}'")
    if not isinstance(bit, int):
        raise NetlistError(f"{where} has the unreadable net {bit!r}")
    return bit


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def net_names(module):
    names = {}

    # ports first, then public nets, then numbered
    for port, info in module["ports"].items():
        bit = single_bit(info.get("bits"), f"port {port}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net")
        names[bit] = spice_name(port)
    for name, info in module["netnames"].items():
        if info.get("hide_name", 1):
            continue
        for bit in info.get("bits", []):
            if isinstance(bit, int) and bit not in names and len(info["bits"]) == 1:
                names[bit] = spice_name(name)
    return names


def write_subckt(module, top, kit):
    names = net_names(module)
    taken = set(names.values()) | set(SUPPLY.values())
    if "vdd" in names.values() or "vss" in names.values():
        raise NetlistError("a port is named vdd or vss")

    def net(bit):
        if bit not in names:
            name = f"n{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    ports = ["vdd", "vss"] + [spice_name(port) for port in module["ports"]]
    lines = [f".subckt {top} {' '.join(ports)}"]

    for instance, cell in module["cells"].items():
        kind = cell.get("type", "")
        if kind not in kit:
            raise NetlistError(f"cell {kind or '?'} of {instance} is not in the kit")
        pins = kit[kind]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})

        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"{instance} ({kind}) has no pin {pin} in the kit")

        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                if pin in connections:
                    raise NetlistError(f"{instance} connects supply pin {pin}")
                nodes.append(SUPPLY[pin])
            elif pin in connections and connections[pin]:
                nodes.append(net(single_bit(connections[pin], f"{instance}.{pin}")))
            elif directions.get(pin) == "output":
                nodes.append(net(f"{instance}_{pin}_open"))
            else:
                raise NetlistError(f"{instance} ({kind}) leaves input pin {pin} open")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {kind}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="sky130_fd_sc_hd.spice")
    parser.add_argument("--top", default="decision")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        kit = read_kit(args.kit)
        module = read_module(args.netlist, args.top)
        text = write_subckt(module, args.top, kit)
    except NetlistError as error:
        print(f"write_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} from {args.netlist}\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
