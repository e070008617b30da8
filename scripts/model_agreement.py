#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))
import model_bench as bench  # noqa: E402
from measure.residue import code_of, gather, signed_errors  # noqa: E402
from measure.waveform import MeasureError, read_columns, read_figures  # noqa: E402

STAGE_DECK = "benches/stage.sp"
LOGIC = "build/logic/decision.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OFFSET = "6"
START_UP = ("set ngbehavior=hsa", "set num_threads=1")
QUIET = {"ktc_noise": 0, "amp_noise": 0, "hold_noise": 0, "cap_sigma": 0, "offset_high": 0, "offset_low": 0}


def stage_deck(root, header, netlist, kit_cells, supply, source=STAGE_DECK):
    """A stage bench's deck behind the corner's header and netlist, with absolute include paths.

    The deck sets vdd to 1.8 V itself, so the corner's supply is set again after it.
    """
    deck = root / source
    lines = deck.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise bench.BenchError(f"{source} does not end with .end")
    body = []
    for line in lines[1:-1]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = (deck.parent / match[1].strip("\"'")).resolve()
            if not target.is_file():
                raise bench.BenchError(f"{source} includes {match[1]}, which is missing")
            line = f".include {target}"
        body.append(line)
    return "\n".join([f"Pulsett agreement: {lines[0].lstrip('* ')}",
                      f".include {header}", f".include {kit_cells}", f".include {netlist}",
                      *body, f".param vdd={supply}", ".end", ""])


def stage_environment(tools):
    """signoff's settings for a command bench of the stage, each checked, and the tools it runs."""
    found = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise bench.BenchError(f"{name} is not set")
        found[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise bench.BenchError(f"{name} names no file: {found[name]}")
    for tool in tools:
        if shutil.which(tool) is None:
            raise bench.BenchError(f"{tool} is not installed")
    return found


def start_up(workdir):
    """A start-up folder whose .spiceinit holds signoff's own lines, with hsa binning and one thread."""
    lines = []
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        lines = (Path(given) / ".spiceinit").read_text().splitlines()
    lines += [line for line in START_UP if line not in lines]
    folder = workdir / "spiceinit"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def transistor_errors(workdir, root, found):
    kit_cells = Path(found["PDK_ROOT"]) / KIT_CELLS
    if not kit_cells.is_file():
        raise bench.BenchError(f"{kit_cells} is missing")
    if not (root / LOGIC).is_file():
        raise bench.BenchError(f"{LOGIC} is missing: run make first")
    deck = workdir / "agreement_stage.sp"
    deck.write_text(stage_deck(root, Path(found["SIGNOFF_HEADER"]).resolve(),
                               Path(found["SIGNOFF_NETLIST"]).resolve(), kit_cells, found["SIGNOFF_VDD"]))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_up(workdir)))
    log = workdir / "agreement_stage.log"
    bench.run_ngspice(deck, log, environment)
    conversions = gather(read_figures(log))
    if OFFSET not in conversions:
        raise MeasureError(f"the stage run printed no offset conversion (res_{OFFSET})")
    offset = conversions.pop(OFFSET)
    errors = signed_errors(list(conversions.values()), offset)
    return offset, conversions, dict(zip(conversions, errors))


def model_errors(workdir, root, parameters, offset, conversions, decisions):
    """The model's signed errors at the stage run's inputs, converted with the stage's own decisions.

    The stage's comparators sit within redundancy but not at the model's ideal thresholds, and a
    different code moves the residue by Vref, so the model takes each decision from the stage run.
    """
    names = [OFFSET, *conversions]
    inputs = [offset["vin"]] + [one["vin"] for one in conversions.values()]
    (workdir / "agreement_inputs.txt").write_text("".join(f"{vin:.9g}\n" for vin in inputs))
    (workdir / "agreement_decisions.txt").write_text("".join(f"{decisions[name]}\n" for name in names))
    settings = dict(parameters, **QUIET, vref=offset["vref"], inputs="agreement_inputs.txt",
                    residues="agreement_residues.txt", decisions="agreement_decisions.txt")
    bench.run_model(workdir, root, settings)
    rows = read_columns(workdir / "agreement_residues.txt")
    if len(rows) != len(inputs):
        raise bench.BenchError(f"the model held {len(rows)} residues for {len(inputs)} inputs")
    held = {}
    for name, (_, vin, residue, code) in zip(names, rows):
        pins = {1: (1.0, 0.0), 0: (0.0, 1.0), -1: (0.0, 0.0)}[int(code)]
        held[name] = {"vin": vin, "res": residue, "d1": pins[0], "d0": pins[1], "vref": offset["vref"], "supply": 1.0}
    model_offset = held.pop(OFFSET)
    return dict(zip(held, signed_errors(list(held.values()), model_offset)))


def largest_difference(transistor, model):
    """Largest |transistor error - model error| over the conversions that both hold."""
    if not transistor or set(transistor) != set(model):
        raise MeasureError("the transistor and model runs hold different conversions")
    return max(abs(transistor[name][0] - model[name][0]) for name in transistor)


def main(argv=None):
    parser = argparse.ArgumentParser(description="held-residue error of the transistor stage against the model")
    parser.parse_args(argv)
    root = Path.cwd()
    try:
        found = stage_environment(("ngspice", "iverilog", "vvp"))
        workdir = Path(found["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)

        offset, conversions, transistor = transistor_errors(workdir, root, found)
        parameters = bench.extract(workdir, root, Path(found["SIGNOFF_HEADER"]).resolve(),
                                   Path(found["SIGNOFF_NETLIST"]).resolve())
        parameters.pop("step_gain_error", None)
        for name, value in parameters.items():
            print(f"{name} = {bench.printable(value)}")
        decisions = {name: code for name, (_, code) in transistor.items()}
        decisions[OFFSET] = code_of(offset)
        model = model_errors(workdir, root, parameters, offset, conversions, decisions)
        worst = largest_difference(transistor, model)
    except (bench.BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in conversions:
        (stage_error, stage_code), (model_error, model_code) = transistor[name], model[name]
        print(f"vin_{name} = {conversions[name]['vin']:.6g}")
        print(f"d_stage_{name} = {stage_code}")
        print(f"d_model_{name} = {model_code}")
        print(f"error_stage_{name}_mv = {stage_error * 1e3:.4f}")
        print(f"error_model_{name}_mv = {model_error * 1e3:.4f}")
    print(f"residue_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
