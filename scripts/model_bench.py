#!/usr/bin/env python3
import argparse
import math
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path.cwd()))
from measure.waveform import MeasureError, read_columns, read_figures  # noqa: E402

LEVELS = ("spice/amplifier.spice", "spice/mdac.spice", "benches/load.spice")
MODEL = ("model/pulsett_stage.sv", "model/ideal_backend.sv", "model/model_tb.sv")
BOLTZMANN = 1.380649e-23
VREF = 0.6

# capacitors per side
SAMPLING_CAP = 0.8e-12
NEXT_STAGE_CAP = 0.4e-12
UNIT_SIDE = 6.9
UNITS_PER_CAP = 4
MIM_MATCHING = 4.7e-3

# figures of the plan where no block simulation gives them
BETA = 0.43
AMP_NOISE_INPUT = 149e-6
COMPARATOR_SIGMA = 15e-3

# tone
SAMPLES = 4096
CYCLES = 1993
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)

# block simulation: D = 0 steps to +/- STEP_INPUT * 2, with phi2 held for LONG_PHASE
STEP_INPUT = 0.29
PERIOD = 100e-9
LONG_PHASE = 250e-9
FIT_START = 0.1
FIT_FLOOR = 1e-4
SETTLED_SPAN = 10e-9
SLOPE_GRID = 0.05e-9
SLOPE_SPAN = 0.3e-9

# phi2 is 47 ns between its 50% points
HOLD_TIME = 47e-9
HOLD_MISMATCH = 50e-6

# two nearly equal time constants fit any tail with huge opposite amplitudes
DOUBLET_SEPARATION = 2.0

PLAN = {
    "dc_gain_db": 85.0,
    "beta": BETA,
    "tau": 1.8e-9,
    "doublet_share": 1e-3,
    "doublet_tau": 5e-9,
    "slew_rate": 150e6,
    "dead_time": 1e-9,
}


class BenchError(Exception):
    pass


def environment(fixed):
    names = ["SIGNOFF_DIR", "SIGNOFF_TEMP"]
    if not fixed:
        names += ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    found = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        found[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in found and not Path(found[name]).is_file():
            raise BenchError(f"{name} names no file: {found[name]}")
    return found


def phase_edges(conversions):
    """PWL points of phi1, phi2 (as shares of vdd) and the input, with the phi2 window of each conversion.

    phi1 is high for 47 ns and phi2 rises 3 ns after it falls. The input moves 1 ns before phi1 rises.
    """
    phi1, phi2, vind, windows = [], [(0.0, 0.0)], [], []
    start, previous = 0.0, None
    for vin, phase in conversions:
        vind += [(start - 1.5e-9, previous), (start - 0.5e-9, vin)] if previous is not None else [(0.0, vin)]
        rise = start + 50e-9
        fall = rise + phase
        phi1 += [(start, 0.0), (start + 1e-9, 1.0), (start + 47e-9, 1.0), (start + 48e-9, 0.0)]
        phi2 += [(rise, 0.0), (rise + 1e-9, 1.0), (fall, 1.0), (fall + 1e-9, 0.0)]
        windows.append((rise + 0.5e-9, fall + 0.5e-9))
        start, previous = fall + 3e-9, vin
    return phi1, phi2, vind, windows, start


def pwl(points, supply=False):
    unit = "*vdd" if supply else ""
    return "pwl(" + " ".join(f"{time:.4e} {{{value:.6g}{unit}}}" for time, value in points) + ")"


def step_deck(root, header, netlist):
    conversions = [(STEP_INPUT, 47e-9), (-STEP_INPUT, 47e-9), (STEP_INPUT, LONG_PHASE), (-STEP_INPUT, LONG_PHASE)]
    phi1, phi2, vind, windows, stop = phase_edges(conversions)
    includes = "\n".join(f".include {root / level}" for level in LEVELS)
    deck = f"""Pulsett model parameters: flip-around steps into the next stage's sampling network
.include {header}
.include {netlist}
{includes}
.param vref={VREF}
.options reltol=1e-5 vntol=1e-7

vvdd vdd 0 {{vdd}}
vvcm vcm 0 {{vdd/2}}
vvrefp vrefp 0 {{vdd/2+vref/2}}
vvrefn vrefn 0 {{vdd/2-vref/2}}
iibias vdd ibias 10u
vphi1 phi1 0 {pwl(phi1, True)}
vphi2 phi2 0 {pwl(phi2, True)}
vselp selp 0 0
vsel0 sel0 0 {{vdd}}
vselm selm 0 0
vind vind 0 {pwl(vind)}

bsrcp srcp 0 v=v(vcm)+v(vind)/2
bsrcn srcn 0 v=v(vcm)-v(vind)/2
rsrcp srcp inp 200
rsrcn srcn inn 200

xclock vdd 0 phi1 phi2 selp sel0 selm p1 p1b p1d p1db p2 p2b p2d p2db cmpclk
+ refp refpb ref0 ref0b refm refmb clock_gen
xmdac vdd 0 ibias vcm vrefp vrefn inp inn outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ refp refpb ref0 ref0b refm refmb mdac
cwcmpclk cmpclk 0 10f

* the next stage holds a zero residue, so each step starts from the shorted outputs
vvicmnext vicmnext 0 0.3
xload vdd 0 outp outn phi2 phi1 vicmnext vcm vcm next_stage

.control
set num_threads=1
save v(outp) v(outn) v(xmdac.sump) v(xmdac.sumn)
tran 0.1n {stop:.4e}
wrdata steps.txt v(outp)-v(outn) v(xmdac.sump)-v(xmdac.sumn)
.endc
.end
"""
    return deck, windows[2:]


def run_ngspice(deck_path, log_path):
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()
           or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck_path.name}: {detail} (see {log_path})")


def settled_value(time, value, end):
    inside = (time > end - 1e-9 - SETTLED_SPAN) & (time < end - 1e-9)
    if inside.sum() < 3:
        raise MeasureError("too few points at the end of a step")
    return float(value[inside].mean())


def grid_fit(time, error, weight, tau_range, doublet_range, points=60):
    best = None
    for tau in numpy.geomspace(*tau_range, points):
        for doublet in numpy.geomspace(*doublet_range, points):
            if doublet < tau * DOUBLET_SEPARATION:
                continue
            basis = numpy.stack([numpy.exp(-time / tau), numpy.exp(-time / doublet)], axis=1)
            amplitudes, *_ = numpy.linalg.lstsq(basis * weight[:, None], error * weight, rcond=None)
            misfit = float(numpy.sum(((basis @ amplitudes - error) * weight) ** 2))
            if best is None or misfit < best[0]:
                best = (misfit, tau, doublet, amplitudes)
    return best


def fit_two_poles(time, error, floor):
    """error = fast exp(-t/tau) + slow exp(-t/doublet), weighted by 1/(|error| + floor).

    The slow term may have either sign. The time constants come from a coarse and then a fine
    grid, with the amplitudes solved by least squares at each point.
    """
    weight = 1 / (numpy.abs(error) + floor)
    _, tau, doublet, _ = grid_fit(time, error, weight, (0.2e-9, 20e-9), (0.5e-9, 200e-9))
    _, tau, doublet, (fast, slow) = grid_fit(time, error, weight, (tau / 1.2, tau * 1.2),
                                             (doublet / 1.2, doublet * 1.2))
    return fast, tau, slow, doublet


def extract_step(time, dout, dsum, window):
    start, end = window
    final = settled_value(time, dout, end)
    summing = settled_value(time, dsum, end)
    grid = numpy.arange(start, end - 1e-9, SLOPE_GRID)
    error = (final - numpy.interp(grid, time, dout)) * math.copysign(1, final)
    t = grid - start

    # slew: steepest approach after the output last stood at or beyond its start
    behind = numpy.nonzero(error[: len(error) // 2] >= abs(final))[0]
    first = behind[-1] + 1 if len(behind) else 0
    slope = -numpy.diff(error[first:]) / SLOPE_GRID
    if len(slope) < 10:
        raise MeasureError("the step never leaves its start")
    spread = max(1, int(round(SLOPE_SPAN / SLOPE_GRID)))
    slew_rate = float(numpy.convolve(slope, numpy.ones(spread) / spread, mode="valid").max())

    # linear settling and doublet, from where the error is under FIT_START of the step
    inside = numpy.nonzero(error < FIT_START * abs(final))[0]
    if len(inside) == 0 or len(error) - inside[0] < 50:
        raise MeasureError("the step has too few points in its settling window")
    fit = slice(inside[0], None)
    fast, tau, slow, doublet = fit_two_poles(t[fit], error[fit], FIT_FLOOR * abs(final))
    held_error = float(numpy.interp(HOLD_TIME, t, error))
    return {"final": final, "summing": summing, "slew_rate": slew_rate, "held_error": held_error,
            "fast": fast, "tau": tau, "slow": slow, "doublet_tau": doublet}


def settling_error(size, tau, share, doublet_tau, slew_rate, time):
    """Error left by the model's slew, linear settling and doublet after time, for a step of size."""
    slow = share * size
    fast = size - slow
    slew_time = fast / slew_rate - tau
    if slew_time > 0 and time < slew_time:
        remaining = fast - slew_rate * time
    elif slew_time > 0:
        remaining = slew_rate * tau * math.exp(-(time - slew_time) / tau)
    else:
        remaining = fast * math.exp(-time / tau)
    return remaining + slow * math.exp(-time / doublet_tau)


def extract(workdir, root, header, netlist):
    for level in LEVELS:
        if not (root / level).is_file():
            raise BenchError(f"{level} is missing, so the amplifier cannot be simulated")
    deck, windows = step_deck(root, header, netlist)
    deck_path = workdir / "model_steps.sp"
    deck_path.write_text(deck)
    run_ngspice(deck_path, workdir / "model_steps.log")
    rows = numpy.array(read_columns(workdir / "steps.txt"))
    time, dout, dsum = rows[:, 0], rows[:, 1], rows[:, 3]
    if time[-1] < windows[-1][1]:
        raise MeasureError("the step simulation ended early")
    rise, fall = (extract_step(time, dout, dsum, window) for window in windows)

    # gain from the summing node, time constants from the slower of the two steps
    gain = (rise["final"] - fall["final"]) / abs(rise["summing"] - fall["summing"])
    if not gain > 1:
        raise MeasureError(f"the summing node gives no gain ({gain:.3g})")
    slower = max(rise, fall, key=lambda step: step["tau"])
    size = abs(slower["final"])
    slew_rate = min(rise["slew_rate"], fall["slew_rate"])
    tau = slower["tau"]

    # dead time and doublet share that put the model's tail where the fit put it; the model
    # counts its time from the dead time, so the two are solved together
    dead, share = 0.0, slower["slow"] / size
    for _ in range(20):
        share = slower["slow"] / size * math.exp(-dead / slower["doublet_tau"])
        fast = size * (1 - share)
        slew_time = fast / slew_rate - tau
        if slew_time > 0:
            dead = tau * math.log(slower["fast"] / (slew_rate * tau)) - slew_time
        else:
            dead = tau * math.log(slower["fast"] / fast)
        dead = max(dead, 0.0)
    # the fit must reproduce the step where the stage holds it
    held = slower["held_error"]
    modelled = settling_error(size, tau, share, slower["doublet_tau"], slew_rate, HOLD_TIME - dead)
    if abs(modelled - held) > HOLD_MISMATCH:
        raise MeasureError(f"the step does not follow linear settling with a doublet: error at the hold "
                           f"{held * 1e3:.3f} mV, fitted {modelled * 1e3:.3f} mV")
    return {
        "dc_gain_db": 20 * math.log10(gain),
        "beta": BETA,
        "tau": tau,
        "doublet_share": share,
        "doublet_tau": slower["doublet_tau"],
        "slew_rate": slew_rate,
        "dead_time": dead,
        "step_gain_error": 1 - (rise["final"] - fall["final"]) / (4 * STEP_INPUT),
    }


def noise_and_mismatch(temp, seed):
    kelvin = temp + 273.15
    unit_sigma = MIM_MATCHING / math.sqrt(UNIT_SIDE * UNIT_SIDE)
    draw = random.Random(seed)
    return {
        "ktc_noise": math.sqrt(2 * BOLTZMANN * kelvin / SAMPLING_CAP),
        "amp_noise": 2 * AMP_NOISE_INPUT,
        "hold_noise": math.sqrt(2 * BOLTZMANN * kelvin / NEXT_STAGE_CAP),
        "cap_sigma": math.sqrt(2) * unit_sigma / math.sqrt(UNITS_PER_CAP),
        "offset_high": draw.gauss(0, COMPARATOR_SIGMA),
        "offset_low": draw.gauss(0, COMPARATOR_SIGMA),
        "cap_seed": 1000 + seed,
        "ktc_seed": 2000 + seed,
        "amp_seed": 3000 + seed,
        "hold_seed": 4000 + seed,
    }


def run_model(workdir, root, settings):
    binary = workdir / "model_tb.vvp"
    sources = [str(root / name) for name in MODEL]
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary), *sources],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout.strip()}")
    plusargs = [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (workdir / "model.log").write_text(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise BenchError(f"the model failed (see {workdir / 'model.log'})")
    return read_figures(workdir / "model.log")


def printable(value):
    return f"{value}" if isinstance(value, int) else f"{value:.6g}"


def tone(workdir, root, parameters):
    settings = dict(parameters, samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE,
                    codes="codes.txt", histogram="histogram.txt")
    drawn = run_model(workdir, root, settings)
    codes = (workdir / "codes.txt").read_text().split() if (workdir / "codes.txt").is_file() else []
    if len(codes) != SAMPLES:
        raise BenchError(f"the model wrote {len(codes)} codes, not {SAMPLES}")
    result = subprocess.run([sys.executable, "-m", "measure.spectrum", str(workdir / "codes.txt"),
                             "--cycles", str(CYCLES), "--bits", "10"],
                            cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise BenchError(f"the spectrum measurement failed: {result.stderr.strip()}")
    for name in ("ratio_error_p", "ratio_error_n"):
        print(f"{name} = {drawn[name]:.6g}")
    print(result.stdout, end="")


def agreement(workdir, root, parameters, inputs):
    quiet = dict(parameters, ktc_noise=0, amp_noise=0, hold_noise=0, cap_sigma=0, offset_high=0, offset_low=0)
    (workdir / "inputs.txt").write_text("".join(f"{vin:.9g}\n" for vin in inputs.values()))
    run_model(workdir, root, dict(quiet, inputs="inputs.txt", residues="residues.txt"))
    rows = read_columns(workdir / "residues.txt")
    if len(rows) != len(inputs):
        raise BenchError(f"the model held {len(rows)} residues for {len(inputs)} inputs")
    for name, (_, vin, residue, code) in zip(inputs, rows):
        print(f"vin_{name} = {vin:.6g}")
        print(f"res_{name} = {residue:.9g}")
        print(f"d_{name} = {int(code)}")
        print(f"error_{name}_mv = {(residue - (2 * vin - code * VREF)) * 1e3:.6f}")


def agreement_inputs(arguments):
    if arguments.inputs_from:
        figures = read_figures(arguments.inputs_from)
        found = {key[4:]: value for key, value in figures.items() if key.startswith("vin_")}
        if not found or any(math.isnan(value) for value in found.values()):
            raise BenchError(f"{arguments.inputs_from} names no usable vin_K")
        return found
    return {str(index): vin for index, vin in enumerate(arguments.agreement, 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="block simulations at the signoff corner, then the stage model")
    parser.add_argument("--fixed", action="store_true", help="take the amplifier figures from the plan, with no simulation")
    parser.add_argument("--agreement", type=float, nargs="+", metavar="VIN",
                        help="held residues of these inputs with noise, offsets and mismatch at zero")
    parser.add_argument("--inputs-from", help="the agreement's inputs, from the vin_K lines of a log")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        found = environment(arguments.fixed)
        workdir = Path(found["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        if arguments.fixed:
            parameters = dict(PLAN)
        else:
            parameters = extract(workdir, root, Path(found["SIGNOFF_HEADER"]).resolve(),
                                 Path(found["SIGNOFF_NETLIST"]).resolve())
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        parameters.update(noise_and_mismatch(float(found["SIGNOFF_TEMP"]), seed))
        for name, value in parameters.items():
            print(f"{name} = {printable(value)}")
        parameters.pop("step_gain_error", None)

        if arguments.agreement or arguments.inputs_from:
            agreement(workdir, root, parameters, agreement_inputs(arguments))
        else:
            tone(workdir, root, parameters)
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
