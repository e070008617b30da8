import argparse
import math
import re
import sys

from . import levels as phase_levels
from .waveform import MeasureError, read_figures

FULL_SCALE = 1.2
UNCORRECTABLE_PCT = 100.0
CODES = {(1, 0): 1, (0, 1): 0, (0, 0): -1}


def logic_level(volts, supply):
    if volts > 0.7 * supply:
        return 1
    if volts < 0.3 * supply:
        return 0
    return None


def decision(d1, d0, supply):
    """The stage's D from its code pins, or None for an unknown level or the unused code 11."""
    bits = (logic_level(d1, supply), logic_level(d0, supply))
    return CODES.get(bits)


def ideal_decision(vin, threshold):
    if vin > threshold:
        return 1
    if vin < -threshold:
        return -1
    return 0


def correctable(vin, code, vref):
    """Whether redundancy absorbs the code that was put out, for the nominal thresholds at +/- vref/4."""
    ideal = ideal_decision(vin, vref / 4)
    if code == ideal:
        return True
    if abs(code - ideal) > 1:
        return False
    between = vref / 4 * (code + ideal) / abs(code + ideal)
    return abs(vin - between) <= vref / 4


def code_of(one):
    """The code that a conversion put out, or None where it is unknown or redundancy cannot correct it."""
    code = decision(one["d1"], one["d0"], one["supply"])
    if code is None:
        return None
    if "th" in one:
        return code if code == ideal_decision(one["vin"], one["th"]) else None
    return code if correctable(one["vin"], code, one["vref"]) else None


def score(conversions, offset):
    """Error in %FS of each conversion against 2 vin - D vref, with the offset conversion's error removed.

    conversions and offset are dicts with vin, res, d1, d0, vref, supply and, where the sub-ADC
    thresholds were moved, th (the differential threshold that D = +1 needs).
    """
    offset_code = code_of(offset)
    if offset_code is None:
        raise MeasureError("the offset conversion has no usable code")
    error_offset = offset["res"] - (2 * offset["vin"] - offset_code * offset["vref"])
    errors = []
    for one in conversions:
        code = code_of(one)
        if code is None:
            errors.append(UNCORRECTABLE_PCT)
            continue
        error = one["res"] - error_offset - (2 * one["vin"] - code * one["vref"])
        errors.append(abs(error) / FULL_SCALE * 100)
    return errors


def signed_errors(conversions, offset):
    """Signed held-residue error in volts of each conversion, res - (2 vin - D vref), with the offset
    conversion's error removed, and the code D that was put out.

    A code that is unknown or that redundancy cannot correct raises MeasureError, because it has
    no residue error to compare.
    """
    def coded(one):
        code = code_of(one)
        if code is None:
            raise MeasureError(f"conversion at {one['vin']:.4g} V has no usable code")
        return code

    offset_code = coded(offset)
    error_offset = offset["res"] - (2 * offset["vin"] - offset_code * offset["vref"])
    found = []
    for one in conversions:
        code = coded(one)
        found.append((one["res"] - error_offset - (2 * one["vin"] - code * one["vref"]), code))
    return found


def gather(figures):
    """Conversions named in the log: vin_K, res_K, d1_K, d0_K, vref_K, supply_K and optional th_K."""
    needed = ("vin", "res", "d1", "d0", "vref", "supply")
    names = sorted({match[1] for key in figures if (match := re.fullmatch(r"res_(\w+)", key))})
    found = {}
    for name in names:
        one = {}
        for part in needed + ("th",):
            key = f"{part}_{name}"
            if key in figures:
                if math.isnan(figures[key]):
                    raise MeasureError(f"the measure {key} failed")
                one[part] = figures[key]
            elif part in needed:
                raise MeasureError(f"conversion {name} has no {key}")
        found[name] = one
    if len(found) < 2:
        raise MeasureError("the log names no conversion besides the offset one")
    return found


LEVEL_VECTORS = ("dout", "vocm", "vcm", "phi1", "phi2", "vdd")


def common_mode(path, begin):
    """Output common-mode error in mV over the settled part of every amplification and sampling
    phase from begin on, and its peak while the residue slews or the output short collapses it."""
    time, vectors = phase_levels.read_levels(path, LEVEL_VECTORS)
    supply = min(vectors["vdd"])
    phases = phase_levels.Phases(time, vectors["dout"], vectors["phi1"], vectors["phi2"], supply, begin)
    error = [cm - target for cm, target in zip(vectors["vocm"], vectors["vcm"])]
    found = {
        "vocm_phi2_mv": phases.worst(time, error, phases.settled) * 1e3,
        "vocm_phi1_mv": phases.worst(time, error, phases.settled_sampling) * 1e3,
        "vocm_slew_mv": phases.worst(time, error, phases.slewing + phases.reset) * 1e3,
    }
    found["vocm_error_mv"] = max(found["vocm_phi2_mv"], found["vocm_phi1_mv"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="held-residue error of a run's conversions")
    parser.add_argument("log", help="ngspice log with the conversions' measures")
    parser.add_argument("--offset", default="offset", help="name of the conversion at 0 V (res_NAME)")
    parser.add_argument("--levels", help="wrdata file of dout, vocm, vcm, phi1, phi2 and vdd, for the common mode")
    parser.add_argument("--begin", type=float, default=0.0, help="phases that start before this time (s) are not read")
    parser.add_argument("--within", type=float, help="also print within = 1 when the worst error is at most this, in %%FS")
    arguments = parser.parse_args(argv)
    try:
        found = gather(read_figures(arguments.log))
        if arguments.offset not in found:
            raise MeasureError(f"the log names no offset conversion (res_{arguments.offset})")
        offset = found.pop(arguments.offset)
        errors = score(list(found.values()), offset)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, error in zip(found, errors):
        print(f"error_{name}_pct = {error:.5f}")
    worst = max(errors)
    print(f"conversions = {len(errors)}")
    print(f"error_pct = {worst:.5f}")
    if arguments.levels:
        try:
            common = common_mode(arguments.levels, arguments.begin)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name, value in common.items():
            print(f"{name} = {value:.3f}")
    if arguments.within is not None:
        print(f"within = {int(worst <= arguments.within)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
