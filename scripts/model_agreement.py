#!/usr/bin/env python3
import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))
import model_bench as bench  # noqa: E402
from measure.waveform import MeasureError, read_columns  # noqa: E402


# settling-limited conversions: phi2 cut short while the residue still moves, at full scale (D = +/-1,
# residue +/-0.58 V) and mid scale (D = 0, residue +/-0.28 V), each into a next stage that holds the
# opposite full-scale residue
SHORT_PHASES = (15e-9, 17e-9, 20e-9)
FULL_SCALE = 0.59
MID_SCALE = 0.14
OFFSET_PHASE = 47e-9

# the largest transistor error must stand well above the row's 0.3 mV, or the comparison cannot fail
LEAST_SETTLING_ERROR = 1e-3

# The settling-limited conversions still move after two warm-up conversions from the settled cmfb
# charge: the first full-scale pair at 15 ns by 0.10 and 0.06 mV at typical, which doubled the
# row's figure. The model bench's long steps do not, so only this deck keeps six.
WARM_UP = 6


def agreement_conversions():
    """Warm-up, the offset conversion at 0 V, then the scored conversions, as model_bench conversions
    (vin, phi2 width, previous residue, decision)."""
    warm_up = bench.warm_up_conversions(WARM_UP)
    offset = [(0.0, OFFSET_PHASE, bench.PREVIOUS_RESIDUE, 0)]
    scored = []
    for phase in SHORT_PHASES:
        scored += [(FULL_SCALE, phase, -bench.PREVIOUS_RESIDUE, 1),
                   (-FULL_SCALE, phase, bench.PREVIOUS_RESIDUE, -1),
                   (MID_SCALE, phase, -bench.PREVIOUS_RESIDUE, 0),
                   (-MID_SCALE, phase, bench.PREVIOUS_RESIDUE, 0)]
    return warm_up + offset + scored, len(warm_up)


def errors_against(conversions, residues):
    """Signed held-residue errors, res - (2 vin - D vref), with the offset conversion's removed.

    conversions and residues run from the offset conversion on; the result is keyed by position.
    """
    offset_error = residues[0] - 2 * conversions[0][0] + conversions[0][3] * bench.VREF
    return {str(index): residue - offset_error - (2 * vin - decision * bench.VREF)
            for index, ((vin, _, _, decision), residue) in enumerate(zip(conversions, residues)) if index > 0}


def transistor_errors(workdir, root, found, conversions, first):
    header = Path(found["SIGNOFF_HEADER"]).resolve()
    netlist = Path(found["SIGNOFF_NETLIST"]).resolve()
    measured = list(range(first, len(conversions)))
    deck, windows = bench.conversion_deck(root, header, netlist, conversions, measured,
                                          "Pulsett agreement: conversions cut short while the residue settles",
                                          waveform="agreement.txt")
    path = workdir / "agreement_stage.sp"
    path.write_text(deck)
    log = workdir / "agreement_stage.log"
    bench.run_ngspice(path, log, dict(os.environ, SPICE_USERINIT_DIR=str(bench.start_up(workdir))))
    held = bench.read_held(log, [(index, windows[index]) for index in measured])
    return errors_against(conversions[first:], [residue for _, residue in held])


def model_errors(workdir, root, parameters, conversions, first):
    """The model's errors on the same conversions, with the same decisions and phi2 widths."""
    (workdir / "agreement_inputs.txt").write_text("".join(f"{vin:.9g}\n" for vin, *_ in conversions))
    (workdir / "agreement_phases.txt").write_text("".join(f"{phase * 1e9:.6g}\n" for _, phase, _, _ in conversions))
    (workdir / "agreement_decisions.txt").write_text("".join(f"{decision}\n" for *_, decision in conversions))
    (workdir / "agreement_levels.txt").write_text("".join(f"{level:.9g}\n" for _, _, level, _ in conversions))
    settings = dict(parameters, **bench.QUIET, vref=bench.VREF, inputs="agreement_inputs.txt",
                    residues="agreement_residues.txt", decisions="agreement_decisions.txt",
                    phases="agreement_phases.txt", levels="agreement_levels.txt", settling="settling.txt")
    bench.run_model(workdir, root, settings)
    rows = read_columns(workdir / "agreement_residues.txt")
    if len(rows) != len(conversions):
        raise bench.BenchError(f"the model held {len(rows)} residues for {len(conversions)} inputs")
    for (_, _, _, code), (*_, decision) in zip(rows, conversions):
        if int(code) != decision:
            raise bench.BenchError("the model put out a decision other than the one it was given")
    return errors_against(conversions[first:], [row[2] for row in rows[first:]])


def largest_difference(transistor, model):
    """Largest |transistor error - model error| over the conversions that both hold."""
    if not transistor or set(transistor) != set(model):
        raise MeasureError("the transistor and model runs hold different conversions")
    return max(abs(transistor[name] - model[name]) for name in transistor)


def main(argv=None):
    parser = argparse.ArgumentParser(description="held-residue error of the transistor stage against the model, "
                                                 "on conversions whose residue is still settling")
    parser.parse_args(argv)
    root = Path.cwd()
    try:
        found = bench.stage_environment(("ngspice", "iverilog", "vvp"))
        workdir = Path(found["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)

        conversions, first = agreement_conversions()
        transistor = transistor_errors(workdir, root, found, conversions, first)
        worst_settling = max(abs(error) for error in transistor.values())
        print(f"largest_stage_error_mv = {worst_settling * 1e3:.4f}")
        if worst_settling < LEAST_SETTLING_ERROR:
            raise MeasureError(f"the shortest conversions err by only {worst_settling * 1e3:.3f} mV, "
                               f"so the comparison cannot tell a model that settles too fast")

        parameters, table = bench.extract(workdir, root, Path(found["SIGNOFF_HEADER"]).resolve(),
                                          Path(found["SIGNOFF_NETLIST"]).resolve())
        parameters.pop("step_gain_error", None)
        parameters.pop("transfer_misfit", None)
        for name, value in parameters.items():
            print(f"{name} = {bench.printable(value)}")
        for number, row in enumerate(table):
            for name in bench.TABLE_COLUMNS:
                print(f"row{number}_{name} = {bench.printable(row[name])}")
        bench.write_table(workdir / "settling.txt", table)
        model = model_errors(workdir, root, parameters, conversions, first)
        worst = largest_difference(transistor, model)
    except (bench.BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    record = {"parameters": parameters, "table": table, "conversions": conversions[first:],
              "stage_errors": transistor, "model_errors": model}
    (workdir / "agreement.json").write_text(json.dumps(record, indent=1) + "\n")
    scored = conversions[first + 1:]
    for (name, stage_error), (vin, phase, _, decision) in zip(transistor.items(), scored):
        print(f"vin_{name} = {vin:.6g}")
        print(f"phase_{name}_ns = {phase * 1e9:.4g}")
        print(f"d_{name} = {decision}")
        print(f"error_stage_{name}_mv = {stage_error * 1e3:.4f}")
        print(f"error_model_{name}_mv = {model[name] * 1e3:.4f}")
    print(f"residue_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
