#!/usr/bin/env python3
"""Datasheet plots from a signoff run: the loop gains of the loops bench and the model's spectrum
and code histogram from the model bench."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import spectrum  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

LOOPS = (("main", "main differential, phi2"), ("cm_phi1", "output CMFB, phi1"),
         ("cm_phi2", "output CMFB, phi2"), ("booster_n_phi2", "booster_n differential, phi2"),
         ("booster_p_phi2", "booster_p differential, phi2"))


def read_loop(folder, name):
    path = Path(folder) / f"loop_{name}.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run the loops bench with this deck first")
    rows = numpy.loadtxt(path)
    return rows[:, 0], rows[:, 1], rows[:, 3]


def crossing(frequency, gain, phase):
    """Unity-gain frequency and phase margin at the last fall through 0 dB."""
    falls = numpy.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if len(falls) == 0:
        raise MeasureError("a loop gain never falls through 0 dB")
    index = falls[-1]
    share = gain[index] / (gain[index] - gain[index + 1])
    unity = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return unity, margin


def bode(folder, output, title):
    figure, (magnitude, angle) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6))
    for name, label in LOOPS:
        frequency, gain, phase = read_loop(folder, name)
        phase = numpy.degrees(numpy.unwrap(numpy.radians(phase)))
        if phase[0] > 90:
            phase -= 360
        unity, margin = crossing(frequency, gain, phase)
        line, = magnitude.semilogx(frequency, gain, label=f"{label}: {unity / 1e6:.0f} MHz, {margin:.0f} deg")
        angle.semilogx(frequency, phase, color=line.get_color())
        angle.plot([unity], [margin - 180], "o", color=line.get_color())
    magnitude.axhline(0, color="grey", linewidth=0.8)
    angle.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 120)
    angle.set_ylabel("phase (deg)")
    angle.set_ylim(-270, 0)
    angle.set_xlabel("frequency (Hz)")
    angle.set_xlim(1e3, 2e10)
    magnitude.legend(fontsize=7, loc="lower left")
    magnitude.set_title(title, fontsize=9)
    for axes in (magnitude, angle):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def model(folder, output, title):
    folder = Path(folder)
    codes = spectrum.read_codes(folder / "codes.txt")
    figures = spectrum.analyse(codes, cycles=None, bits=10)
    power = spectrum.power_spectrum(codes)
    full_scale = (2 ** 10) ** 2 / 8
    level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
    histogram = numpy.loadtxt(folder / "histogram.txt")

    figure, (plot, bars) = pyplot.subplots(2, 1, figsize=(7, 6))
    bins = numpy.arange(len(level)) / len(codes)
    plot.plot(bins, level, linewidth=0.6)
    plot.set_xlabel("frequency (fraction of the sample rate)")
    plot.set_ylabel("power (dBFS)")
    plot.set_ylim(-140, 5)
    plot.set_title(f"{title}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    plot.grid(True, linewidth=0.3)
    bars.bar(histogram[:, 0], histogram[:, 1], width=1.0)
    bars.set_xlabel("output code")
    bars.set_ylabel("hits")
    bars.set_xlim(0, 1023)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["bode", "model"])
    parser.add_argument("folder", help="the bench's run folder at one corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "bode":
            bode(arguments.folder, arguments.output, arguments.title)
        else:
            model(arguments.folder, arguments.output, arguments.title)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
