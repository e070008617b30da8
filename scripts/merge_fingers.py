"""Merge the parallel fingers of an extracted netlist into one multi-finger device each.

signoff's extraction writes one transistor a finger, so the drawn ota_core holds about 200 of
them and a stage transient takes 2.5 times as long as on the schematic. Fingers that share
model, length, width, gate, bulk and the two channel nets are one device with nf fingers, as
the schematic has it: widths, junction areas and perimeters add, and the wiring capacitors
stay as they are. A tied-off dummy, whose four terminals are one net, is left out: it carries
no current, and every junction that Magic lumps onto it lies between that net and itself. Left
in, such a device with a large lumped junction behind the models' body resistors stopped a
transient in its first picosecond. A netlist of capacitors alone (cap_array) is written back
unchanged.
"""
import argparse
import re
import sys
from pathlib import Path

FINGER = re.compile(r"(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$",
                    re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parameters(text):
    values = {}
    for word in text.split():
        name, sep, value = word.partition("=")
        if not sep:
            raise MergeError(f"unparsed parameter '{word}'")
        values[name.lower()] = float(value)
    for name in SUMMED + ("w", "l"):
        if name not in values:
            raise MergeError(f"a finger has no {name}")
    return values


def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no subcircuit")
    groups, order, others = {}, [], []
    shorted = 0
    for line in lines:
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in an extracted netlist")
        match = FINGER.match(line)
        if not match:
            if line[:1].lower() == "x" and re.search(r"sky130_fd_pr__[np]fet", line):
                raise MergeError(f"unparsed transistor line: {line}")
            others.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if drain == gate == source == bulk:
            shorted += 1
            continue
        if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
            raise MergeError(f"a finger already has nf or m: {line}")
        key = (model, values["l"], values["w"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "count": 0, **{name: 0.0 for name in SUMMED}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["ad"] += values["as" if flipped else "ad"]
        group["as"] += values["ad" if flipped else "as"]
        group["pd"] += values["ps" if flipped else "pd"]
        group["ps"] += values["pd" if flipped else "ps"]
        group["count"] += 1
    if not order and not any(line[:1].lower() == "x" for line in others):
        raise MergeError("no device")
    devices = []
    for index, key in enumerate(order):
        model, length, width, gate, bulk, _ = key
        group = groups[key]
        devices.append(f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                       f"w={width * group['count']:.6g} l={length:.6g} nf={group['count']} "
                       + " ".join(f"{name}={group[name]:.6g}" for name in SUMMED))
    ends = [index for index, line in enumerate(others) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError("expected one .ends")
    head, tail = others[:ends[0]], others[ends[0]:]
    subckt = [index for index, line in enumerate(head) if line.lower().startswith(".subckt")][0]
    return "\n".join(head[:subckt + 1] + devices + head[subckt + 1:] + tail) + "\n", sum(
        group["count"] for group in groups.values()) + shorted, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.extracted.is_file():
            raise MergeError("no such file")
        text, fingers, devices = merge(arguments.extracted.read_text())
    except MergeError as error:
        print(f"error: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"{arguments.out}: {fingers} fingers in {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
