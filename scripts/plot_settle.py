"""Plot the settle bench's two residue steps and their error against the final value."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.settle import value_at
from measure.waveform import read_figures, trace


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a settle bench run folder (settle.txt and run.log)")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    parser.add_argument("--tolerance", type=float, default=0.6e-3)
    arguments = parser.parse_args()

    time, value = trace(Path(arguments.run) / "settle.txt")
    figures = read_figures(Path(arguments.run) / "run.log")
    figure, (whole, error) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for step, colour in ((1, "tab:blue"), (2, "tab:red")):
        start, end = figures[f"step{step}_start"], figures[f"step{step}_end"]
        final = value_at(time, value, end)
        window = [(t - start) * 1e9 for t in time if start - 2e-9 <= t <= start + 60e-9]
        levels = [v for t, v in zip(time, value) if start - 2e-9 <= t <= start + 60e-9]
        whole.plot(window, levels, color=colour, label=f"step to {final:+.3f} V")
        error.plot(window, [(v - final) * 1e3 for v in levels], color=colour)

    error.axhline(arguments.tolerance * 1e3, color="grey", linestyle="--")
    error.axhline(-arguments.tolerance * 1e3, color="grey", linestyle="--")
    error.set_ylim(-5, 5)
    whole.set_ylabel("outp - outn (V)")
    error.set_ylabel("error (mV)")
    error.set_xlabel("time from phi2 rise (ns)")
    whole.legend()
    whole.set_title(arguments.title, fontsize=10)
    for axes in (whole, error):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
