import argparse
import math
import sys
from pathlib import Path

import numpy

from .waveform import MeasureError

HARMONICS = 9
MIN_SAMPLES = 64


def read_codes(path):
    """Output codes, one integer a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such code file")
    codes = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        word = line.strip()
        if not word:
            continue
        try:
            codes.append(int(word))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not an integer code: {line[:60]!r}") from None
    if len(codes) < MIN_SAMPLES:
        raise MeasureError(f"{path}: {len(codes)} codes, fewer than {MIN_SAMPLES}")
    return codes


def stage_codes(conversions, vref, bits):
    """Output codes of the stage's (residue, D) pairs ahead of ideal later stages of bits bits.

    The residue is quantised over +/- vref and joined to D with the 1.5-bit redundancy, as the
    model's ideal back end does: code = (D + 1) * 2^(bits-1) + backend.
    """
    levels = 2 ** bits
    codes = []
    for residue, decision in conversions:
        if decision not in (-1, 0, 1):
            raise MeasureError(f"{decision!r} is not a stage decision")
        if not math.isfinite(residue):
            raise MeasureError("a residue is not finite")
        backend = min(max(math.floor((residue + vref) / (2 * vref) * levels), 0), levels - 1)
        codes.append((decision + 1) * levels // 2 + backend)
    return codes


def folded(bin_index, samples):
    """The bin at which a component at bin_index appears after sampling, in 0 to samples/2."""
    bin_index %= samples
    return samples - bin_index if bin_index > samples // 2 else bin_index


def power_spectrum(codes):
    """One-sided power per bin, 0 to samples/2, of a record with no window."""
    values = numpy.asarray(codes, dtype=float)
    samples = len(values)
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2 / samples**2

    # both halves of the two-sided spectrum fold into every bin but DC and Nyquist
    power[1:(samples + 1) // 2] *= 2
    return power


def analyse(codes, cycles=None, bits=None):
    """Figures of a coherently sampled tone: the signal must sit in one bin, with no leakage."""
    samples = len(codes)
    power = power_spectrum(codes)
    if cycles is None:
        signal_bin = int(numpy.argmax(power[1:])) + 1
    else:
        signal_bin = folded(cycles, samples)
        strongest = int(numpy.argmax(power[1:])) + 1
        if strongest != signal_bin:
            raise MeasureError(f"the strongest bin is {strongest}, not the tone's bin {signal_bin}")
    if signal_bin == 0:
        raise MeasureError("the tone sits at DC")
    signal = power[signal_bin]
    if signal <= 0:
        raise MeasureError("the record holds no tone")

    others = power.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0
    rest = others.sum()
    if rest <= 0:
        raise MeasureError("the record holds no noise or distortion to measure against")

    harmonic_bins = {folded(order * signal_bin, samples) for order in range(2, HARMONICS + 2)}
    harmonic_bins -= {0, signal_bin}
    distortion = sum(power[index] for index in harmonic_bins)
    noise = rest - distortion
    spur = others.max()

    third = power[folded(3 * signal_bin, samples)]
    figures = {
        "signal_bin": signal_bin,
        "sndr_db": 10 * math.log10(signal / rest),
        "sfdr_db": 10 * math.log10(signal / spur),
        "snr_db": 10 * math.log10(signal / noise) if noise > 0 else math.inf,
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        "hd3_db": 10 * math.log10(third / signal) if third > 0 else -math.inf,
        "spur_bin": int(numpy.argmax(others)),
    }
    figures["enob"] = (figures["sndr_db"] - 1.76) / 6.02
    if bits is not None:
        amplitude = math.sqrt(2 * signal)
        figures["signal_dbfs"] = 20 * math.log10(amplitude / 2 ** (bits - 1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR, SNR, THD and ENOB of a coherent tone")
    parser.add_argument("codes", help="text file with one output code a line")
    parser.add_argument("--cycles", type=int, help="tone cycles in the record; its bin must be the strongest")
    parser.add_argument("--bits", type=int, help="resolution, to print the tone's level in dBFS")
    arguments = parser.parse_args(argv)
    try:
        figures = analyse(read_codes(arguments.codes), arguments.cycles, arguments.bits)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"signal_bin = {figures['signal_bin']}")
    if "signal_dbfs" in figures:
        print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
    for name in ("sndr_db", "sfdr_db", "snr_db", "thd_db", "hd3_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"spur_bin = {figures['spur_bin']}")
    print(f"enob = {figures['enob']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
