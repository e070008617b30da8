#!/usr/bin/env python3
"""Harmonics of the input tracking lag at a corner, from the sampling path's delays, outside CI."""
import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402
import sampling_path  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

POINTS = 4096
CELLS = ["ota_core", "booster_n", "booster_p", "bias", "cmfb", "comparator", "sw_in", "sw_ref",
         "sw_fb", "sw_top", "sw_out", "ladder", "clock_gen"]


def lag_harmonics(table, amplitude, frequency):
    """HD3 and HD5 in dBc of v - tau(v) dv/dt over one period of a tone, tau from the delay table."""
    step = table["track_step"]
    levels = [index * step for index in range(sampling_path.TRACK_POINTS)]
    taus = [table[f"track_tau_{index}"] for index in range(sampling_path.TRACK_POINTS)]
    omega = 2 * numpy.pi * frequency
    time = numpy.arange(POINTS) / (POINTS * frequency)
    level = amplitude * numpy.sin(omega * time)
    slope = amplitude * omega * numpy.cos(omega * time)
    lagged = level - numpy.interp(numpy.abs(level), levels, taus) * slope
    lines = numpy.abs(numpy.fft.rfft(lagged))
    return {order: 20 * numpy.log10(lines[order] / lines[1]) for order in (3, 5)}


def write_config(root, out, cells):
    """The project's configuration with the tracking bench added, and trial netlists of cells."""
    config = (root / "signoff/pulsett.toml").read_text()
    include = 'include = "signoff/pulsett.limits.toml"'
    if include not in config:
        raise bench.BenchError("signoff/pulsett.toml does not include the locked limits")
    config = config.replace(include, f'{include}\nname = "track"')
    for cell, path in cells:
        config += f'\n[[cell]]\nname = "{cell}"\nschematic = "{Path(path).resolve()}"\n'
    listed = ", ".join(f'"{cell}"' for cell in CELLS)
    config += (f'\n[[bench]]\nname = "track"\ncommand = "python3 scripts/track_harmonics.py"\n'
               f'cell = [{listed}]\n')
    out.mkdir(parents=True, exist_ok=True)
    (out / "track.toml").write_text(config)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, help="write the tracking configuration into this folder and stop")
    parser.add_argument("--cell", nargs=2, action="append", default=[], metavar=("CELL", "NETLIST"),
                        help="simulate this netlist of a cell in the written configuration")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if arguments.config:
            write_config(root, arguments.config, arguments.cell)
            return 0
        found = bench.stage_environment(("ngspice",))
        workdir = Path(found["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header, netlist = Path(found["SIGNOFF_HEADER"]).resolve(), Path(found["SIGNOFF_NETLIST"]).resolve()
        frequency = bench.CYCLES / bench.SAMPLES / 100e-9
        table = bench.tracking(workdir, root, header, netlist, frequency)
        harmonics = lag_harmonics(table, bench.AMPLITUDE, frequency)
    except (bench.BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"track_hd3_db = {harmonics[3]:.2f}")
    print(f"track_hd5_db = {harmonics[5]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
