#!/usr/bin/env python3
"""Vds - Vdsat of every ota_core device over the settled full-swing phases, on the netlist of the corner.

The drawn ota_core is extracted finger by finger under new names, so the device list is read
from the netlist that the run is given and typed into the swing deck.
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402
from measure import levels  # noqa: E402
from measure.waveform import MeasureError, read_figures  # noqa: E402

SWING_DECK = "benches/swing.sp"
CELL = "ota_core"
PATH = "xdut.xstage.xmdac.xamp.xopen.xcore"
PLACE = "set devices = ( DEVICES )"

# the full-swing conversions start with the third period
BEGIN = 200e-9
VECTORS = ("outd", "worst", "phi1", "phi2", "vdd")


def cell_devices(netlist, cell=CELL):
    """MOSFET instances of a subcircuit as (name, model); shorted dummies carry no Vds and are left out."""
    lines, inside, found = [], False, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.lstrip("+ ")
        elif inside:
            lines.append(line)
    if not found:
        raise bench.BenchError(f"{netlist} holds no subcircuit {cell}")
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        models = [word for word in words[1:] if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", word)]
        if len(models) != 1 or words.index(models[0]) != 5:
            continue
        drain, _, source, _ = words[1:5]
        if drain != source:
            devices.append((words[0].lower(), models[0]))
    if not devices:
        raise bench.BenchError(f"{cell} in {netlist} holds no transistor")
    return devices


def swing_deck(root, header, netlist, kit_cells, supply):
    text = bench.stage_deck(root, header, netlist, kit_cells, supply, source=SWING_DECK)
    if text.count(PLACE) != 1:
        raise bench.BenchError(f"{SWING_DECK} has no single line '{PLACE}'")
    names = [f"{PATH}.{name}.m{model}" for name, model in cell_devices(netlist)]
    listing = "set devices = ( " + "\n+ ".join(names) + " )"
    return text.replace(PLACE, listing), len(names)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    root = Path.cwd()
    try:
        found = bench.stage_environment(("ngspice",))
        kit_cells = Path(found["PDK_ROOT"]) / bench.KIT_CELLS
        for path in (kit_cells, root / bench.LOGIC):
            if not path.is_file():
                raise bench.BenchError(f"{path} is missing")
        workdir = Path(found["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        text, count = swing_deck(root, Path(found["SIGNOFF_HEADER"]).resolve(),
                                 Path(found["SIGNOFF_NETLIST"]).resolve(), kit_cells, found["SIGNOFF_VDD"])
        deck = workdir / "swing.sp"
        deck.write_text(text)
        log = workdir / "swing.log"
        bench.run_ngspice(deck, log, dict(os.environ, SPICE_USERINIT_DIR=str(bench.start_up(workdir))))
        figures = read_figures(log)
        time, vectors = levels.read_levels(workdir / "swing.txt", VECTORS)
        phases = levels.Phases(time, vectors["outd"], vectors["phi1"], vectors["phi2"],
                               min(vectors["vdd"]), BEGIN)
        held = phases.lowest(time, vectors["worst"], phases.settled + phases.settled_sampling)
        slewing = phases.lowest(time, vectors["worst"], phases.slewing + phases.reset)
    except (bench.BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"devices = {count}")
    for name in ("outd_2", "outd_3"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    print(f"margin_slew_mv = {slewing * 1e3:.4f}")
    print(f"margin_mv = {held * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
