#!/usr/bin/env python3
"""A near-Nyquist tone through the transistor stage and through the model, outside CI."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402
from measure import spectrum  # noqa: E402
from measure.residue import correctable, decision, gather  # noqa: E402
from measure.waveform import MeasureError, read_columns, read_figures  # noqa: E402

TONE_DECK = "benches/tone.sp"
SAMPLES = 256
CYCLES = 127
PERIOD = 100e-9
VOCM_LIMIT = 50e-3

# the model's back end, and a fine one that shows the stage's own distortion: a 256-point
# record quantised to 10 bits leaves spurs of -70 to -74 dBc with an ideal stage
BACKENDS = {"": 9, "fine_": 16}

CELLS = ["ota_core", "booster_n", "booster_p", "bias", "cmfb", "comparator", "sw_in", "sw_ref",
         "sw_fb", "sw_top", "sw_out", "ladder", "clock_gen"]


def tone_settings(root):
    """Amplitude and phase of the deck's tone, checked against the record's length."""
    text = (root / TONE_DECK).read_text()
    found = dict(re.findall(r"^\.param\s+(tone_\w+)=(\S+)\s*$", text, re.MULTILINE))
    try:
        amplitude = float(found["tone_amplitude"])
        frequency = float(found["tone_frequency"])
        phase = float(found["tone_phase"])
    except (KeyError, ValueError):
        raise bench.BenchError(f"{TONE_DECK} does not set tone_amplitude, tone_frequency and tone_phase")
    if not math.isclose(frequency, CYCLES / SAMPLES / PERIOD, rel_tol=1e-9):
        raise bench.BenchError(f"{TONE_DECK} sets {frequency:g} Hz, not {CYCLES} cycles in {SAMPLES} conversions")
    return amplitude, phase


def transistor_tone(workdir, root, found):
    """(residue, D) of each scored conversion of the tone deck, its reference, and the levels."""
    kit_cells = Path(found["PDK_ROOT"]) / bench.KIT_CELLS
    if not kit_cells.is_file():
        raise bench.BenchError(f"{kit_cells} is missing")
    if not (root / bench.LOGIC).is_file():
        raise bench.BenchError(f"{bench.LOGIC} is missing: run make first")
    deck = workdir / "tone_stage.sp"
    deck.write_text(bench.stage_deck(root, Path(found["SIGNOFF_HEADER"]).resolve(),
                                         Path(found["SIGNOFF_NETLIST"]).resolve(), kit_cells,
                                         found["SIGNOFF_VDD"], source=TONE_DECK))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(bench.start_up(workdir)))
    log = workdir / "tone_stage.log"
    bench.run_ngspice(deck, log, environment)

    conversions = gather(read_figures(log))
    names = [str(index) for index in range(SAMPLES)]
    if sorted(conversions, key=int) != names:
        raise MeasureError(f"the tone run printed {len(conversions)} conversions, not {SAMPLES}")
    pairs, beyond, vocm_error = [], 0, 0.0
    vref = sum(conversions[name]["vref"] for name in names) / SAMPLES
    for name in names:
        one = conversions[name]
        code = decision(one["d1"], one["d0"], one["supply"])
        if code is None:
            raise MeasureError(f"conversion {name} put out no valid code")
        beyond += not correctable(one["vin"], code, one["vref"])
        if "vocm" not in one or "vcm" not in one:
            raise MeasureError(f"conversion {name} has no output common mode")
        vocm_error = max(vocm_error, abs(one["vocm"] - one["vcm"]))
        pairs.append((one["res"], code))
    levels = {"vref": vref, "vocm_error_mv": vocm_error * 1e3, "beyond_redundancy": beyond}
    if vocm_error > VOCM_LIMIT:
        raise MeasureError(f"the output common mode is {vocm_error * 1e3:.1f} mV from vcm")
    return pairs, levels


def model_tone(workdir, root, parameters, amplitude, phase, vref):
    """(residue, D) of the model on the same tone, noise, offsets and mismatch at zero."""
    # the transistor run's next stage holds +0.6 V and -0.6 V in turn, from +0.6 V at the first
    # scored conversion
    (workdir / "tone_levels.txt").write_text("".join(f"{0.6 * (-1) ** index}\n" for index in range(SAMPLES)))
    settings = dict(parameters, **bench.QUIET, samples=SAMPLES, cycles=CYCLES, amplitude=amplitude,
                    phase=phase, vref=vref, codes="tone_codes.txt", residues="tone_residues.txt",
                    histogram="tone_histogram.txt", levels="tone_levels.txt", settling="settling.txt")
    bench.run_model(workdir, root, settings)
    rows = read_columns(workdir / "tone_residues.txt")
    if len(rows) != SAMPLES:
        raise bench.BenchError(f"the model held {len(rows)} residues, not {SAMPLES}")
    pairs = [(row[2], int(row[3])) for row in rows]

    # the model's own back end and this script's must give the same codes
    codes = [int(word) for word in (workdir / "tone_codes.txt").read_text().split()]
    if codes != spectrum.stage_codes(pairs, vref, BACKENDS[""]):
        raise bench.BenchError("the model's back end and the tone bench's disagree on the codes")
    return pairs


def figures(pairs, vref):
    found = {}
    for label, bits in BACKENDS.items():
        result = spectrum.analyse(spectrum.stage_codes(pairs, vref, bits), CYCLES, bits + 1)
        for name in ("sndr_db", "sfdr_db", "hd3_db", "signal_dbfs"):
            found[f"{label}{name}"] = result[name]
    return found


def write_config(root, out):
    """The project's configuration with the tone bench added, under a name of its own."""
    config = (root / "signoff/pulsett.toml").read_text()
    include = 'include = "signoff/pulsett.limits.toml"'
    if include not in config:
        raise bench.BenchError("signoff/pulsett.toml does not include the locked limits")
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    config = config.replace(include, f'{include}\nname = "tone"')
    config += (f'\n[[bench]]\nname = "tone"\ncommand = "python3 scripts/tone_bench.py"\n'
               f'cell = [{cells}]\nminutes = 45\n')
    out.mkdir(parents=True, exist_ok=True)
    (out / "tone.toml").write_text(config)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tone through the transistor stage and the model")
    parser.add_argument("--config", type=Path, help="write the tone configuration into this folder and stop")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if arguments.config:
            write_config(root, arguments.config)
            return 0
        found = bench.stage_environment(("ngspice", "iverilog", "vvp"))
        workdir = Path(found["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        amplitude, phase = tone_settings(root)

        transistor, levels = transistor_tone(workdir, root, found)
        for name, value in levels.items():
            print(f"{name} = {bench.printable(value)}")

        header, netlist = Path(found["SIGNOFF_HEADER"]).resolve(), Path(found["SIGNOFF_NETLIST"]).resolve()
        parameters, table = bench.extract(workdir, root, header, netlist)
        bench.write_table(workdir / "settling.txt", table)
        parameters.update(bench.tracking(workdir, root, header, netlist, CYCLES / SAMPLES / PERIOD))
        parameters.pop("step_gain_error", None)
        parameters.pop("transfer_misfit", None)
        for name, value in parameters.items():
            print(f"{name} = {bench.printable(value)}")
        model = model_tone(workdir, root, parameters, amplitude, phase, levels["vref"])

        stage_figures = figures(transistor, levels["vref"])
        model_figures = figures(model, levels["vref"])
    except (bench.BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in stage_figures:
        print(f"transistor_{name} = {stage_figures[name]:.3f}")
        print(f"model_{name} = {model_figures[name]:.3f}")
    for name in ("sndr_db", "sfdr_db", "fine_sndr_db", "fine_sfdr_db"):
        print(f"gap_{name} = {model_figures[name] - stage_figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
