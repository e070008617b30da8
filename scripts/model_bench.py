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
sys.path.insert(0, str(Path(__file__).resolve().parent))
import sampling_path  # noqa: E402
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

# block simulation: D = 0 steps to +/- STEP_INPUT * 2 into a next stage that holds the opposite
# full-scale residue, with phi2 held for LONG_PHASE in the fitted steps
STEP_INPUT = 0.29
PREVIOUS_RESIDUE = 0.6
PHASE = 47e-9
LONG_PHASE = 100e-9
WARM_UP = 6
FIT_START = 0.1
FIT_FLOOR = 1e-4
SETTLED_SPAN = 10e-9
SLOPE_GRID = 0.05e-9
SLOPE_SPAN = 0.3e-9
HOLD_MISMATCH = 20e-6

# a doublet near the ringing's own decay fits any tail with huge opposite amplitudes
DOUBLET_SEPARATION = 1.5

PLAN = {
    "dc_gain_db": 85.0,
    "beta": BETA,
    "tau": 1.8e-9,
    "ring_frequency": 0.0,
    "ring_sine": 0.0,
    "linear_error": 150e6 * 1.8e-9,
    "doublet_share": 1e-3,
    "doublet_tau": 5e-9,
    "slew_rate": 150e6,
    "dead_time": 1e-9,
    "hold_delay": 0.8e-9,
    "freeze_gain_error": 0.0,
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
    """PWL points of phi1, phi2 (as shares of vdd), the input and the next stage's previous residue,
    with the phi2 window of each conversion.

    phi1 is high for 47 ns and phi2 rises 3 ns after it falls. The input moves 1 ns before phi1
    rises, and the previous residue just before that, while the next stage is in its own phase.
    """
    phi1, phi2, vind, vpre, windows = [], [(0.0, 0.0)], [], [], []
    start, previous = 0.0, None
    for vin, phase, held in conversions:
        if previous is None:
            vind.append((0.0, vin))
            vpre.append((0.0, held))
        else:
            vind += [(start - 1.5e-9, previous[0]), (start - 0.5e-9, vin)]
            vpre += [(start - 0.8e-9, previous[1]), (start - 0.3e-9, held)]
        rise = start + 50e-9
        fall = rise + phase
        phi1 += [(start, 0.0), (start + 1e-9, 1.0), (start + 47e-9, 1.0), (start + 48e-9, 0.0)]
        phi2 += [(rise, 0.0), (rise + 1e-9, 1.0), (fall, 1.0), (fall + 1e-9, 0.0)]
        windows.append((rise + 0.5e-9, fall + 0.5e-9))
        start, previous = fall + 3e-9, (vin, held)
    return phi1, phi2, vind, vpre, windows, start


def pwl(points, supply=False):
    unit = "*vdd" if supply else ""
    return "pwl(" + " ".join(f"{time:.4e} {{{value:.6g}{unit}}}" for time, value in points) + ")"


def step_conversions():
    """Warm-up conversions, two long steps for the fit and two held at the normal phase."""
    pair = [(STEP_INPUT, -PREVIOUS_RESIDUE), (-STEP_INPUT, PREVIOUS_RESIDUE)]
    warm_up = [(vin, PHASE, held) for _ in range(WARM_UP // 2) for vin, held in pair]
    return (warm_up + [(vin, LONG_PHASE, held) for vin, held in pair]
            + [(vin, PHASE, held) for vin, held in pair])


def step_deck(root, header, netlist):
    conversions = step_conversions()
    phi1, phi2, vind, vpre, windows, stop = phase_edges(conversions)
    includes = "\n".join(f".include {root / level}" for level in LEVELS)
    held = len(conversions) - 2
    measures = []
    for index in (held, held + 1):
        fall = windows[index][1] - 0.5e-9
        measures += [f"meas tran ttop_{index} when v(xload.p1)=$&half fall=1 td={fall:.4e}",
                     f"meas tran tbottom_{index} when v(xload.p1db)=$&half rise=1 td={fall:.4e}",
                     f"let tfreeze_{index} = (ttop_{index}+tbottom_{index})/2",
                     f"print tfreeze_{index}",
                     f"meas tran held_{index} find held at=$&tfreeze_{index}"]
    measures = "\n".join(measures)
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
vpre vpre 0 {pwl(vpre)}

bsrcp srcp 0 v=v(vcm)+v(vind)/2
bsrcn srcn 0 v=v(vcm)-v(vind)/2
rsrcp srcp inp 200
rsrcn srcn inn 200

xclock vdd 0 phi1 phi2 selp sel0 selm p1 p1b p1d p1db p2 p2b p2d p2db cmpclk
+ refp refpb ref0 ref0b refm refmb clock_gen
xmdac vdd 0 ibias vcm vrefp vrefn inp inn outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ refp refpb ref0 ref0b refm refmb mdac
cwcmpclk cmpclk 0 10f

* next stage with the opposite full-scale residue from its previous cycle
bprep prep 0 v=v(vcm)+v(vpre)/2
bpren pren 0 v=v(vcm)-v(vpre)/2
vvicmnext vicmnext 0 0.3
xload vdd 0 outp outn phi2 phi1 vicmnext prep pren next_stage

.control
set num_threads=1
save v(outp) v(outn) v(xmdac.sump) v(xmdac.sumn) v(vdd) v(xload.p1) v(xload.p1db)
+ v(xload.bp) v(xload.tp) v(xload.bn) v(xload.tn)
tran 0.1n {stop:.4e}
wrdata steps.txt v(outp)-v(outn) v(xmdac.sump)-v(xmdac.sumn)

* held residue across the next stage's capacitors, halfway between its top-plate and bottom-plate edges
meas tran supply find v(vdd) at=1e-9
let half = 0.5*supply
let held = (v(xload.bp)-v(xload.tp))-(v(xload.bn)-v(xload.tn))
{measures}
.endc
.end
"""
    fitted = windows[len(conversions) - 4:len(conversions) - 2]
    normal = [(index, windows[index]) for index in (held, held + 1)]
    return deck, fitted, normal


def run_ngspice(deck_path, log_path, environment=None):
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=environment,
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


def tail_basis(time, tau, omega, doublet_tau):
    decay = numpy.exp(-time / tau)
    return numpy.stack([decay * numpy.cos(omega * time), decay * numpy.sin(omega * time),
                        numpy.exp(-time / doublet_tau)], axis=1)


def tail_misfit(time, error, weight, tau, omega, doublet_tau):
    basis = tail_basis(time, tau, omega, doublet_tau)
    amplitudes, *_ = numpy.linalg.lstsq(basis * weight[:, None], error * weight, rcond=None)
    return float(numpy.sum(((basis @ amplitudes - error) * weight) ** 2)), amplitudes


def fit_tail(time, error, floor):
    """error = exp(-t/tau) (cosine a cos wt + sine a sin wt) + slow exp(-t/doublet_tau).

    Weighted by 1/(|error| + floor). tau, w and doublet_tau come from a coarse grid that is then
    narrowed around its best point, with the amplitudes solved by least squares at each point.
    Returns tau, w, doublet_tau and the three amplitudes.
    """
    weight = 1 / (numpy.abs(error) + floor)
    taus = numpy.geomspace(0.2e-9, 30e-9, 24)
    omegas = numpy.linspace(0.0, 2 * math.pi / 8e-9, 24)
    doublets = numpy.geomspace(1e-9, 300e-9, 16)
    best = None
    for narrowing in range(8):
        for tau in taus:
            for omega in omegas:
                for doublet_tau in doublets:
                    if doublet_tau < DOUBLET_SEPARATION * tau:
                        continue
                    misfit, amplitudes = tail_misfit(time, error, weight, tau, omega, doublet_tau)
                    if best is None or misfit < best[0]:
                        best = (misfit, tau, omega, doublet_tau, amplitudes)
        _, tau, omega, doublet_tau, _ = best
        ratio = 1.3 ** (0.6 ** narrowing)
        span = (omegas[1] - omegas[0]) * 1.2
        taus = numpy.geomspace(tau / ratio, tau * ratio, 9)
        omegas = numpy.linspace(max(0.0, omega - span), omega + span, 9)
        doublets = numpy.geomspace(doublet_tau / ratio, doublet_tau * ratio, 9)
    _, tau, omega, doublet_tau, amplitudes = best
    return tau, omega, doublet_tau, amplitudes


def extract_step(time, dout, dsum, window, hold_time):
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

    # ringing and doublet, from where the error is under FIT_START of the step
    inside = numpy.nonzero(error < FIT_START * abs(final))[0]
    if len(inside) == 0 or len(error) - inside[0] < 50:
        raise MeasureError("the step has too few points in its settling window")
    fit = slice(inside[0], None)
    tau, omega, doublet_tau, (cosine, sine, slow) = fit_tail(t[fit] - t[fit][0], error[fit],
                                                             FIT_FLOOR * abs(final))
    if hold_time > t[-1]:
        raise MeasureError("the fitted step ends before the hold instant")
    return {"final": final, "summing": summing, "slew_rate": slew_rate,
            "held_error": float(numpy.interp(hold_time, t, error)), "fit_start": float(t[fit][0]),
            "tau": tau, "omega": omega, "cosine": cosine, "sine": sine,
            "slow": slow, "doublet_tau": doublet_tau}


def settling_error(size, parameters, time):
    """Error that the model leaves after time (counted from its dead time) for a step of size."""
    slow = parameters["doublet_share"] * size
    fast = size - slow
    linear = parameters["linear_error"]
    slew_time = max(fast - linear, 0.0) / parameters["slew_rate"]
    if time < slew_time:
        remaining = fast - parameters["slew_rate"] * time
    else:
        ring = 2 * math.pi * parameters["ring_frequency"] * (time - slew_time)
        remaining = (min(fast, linear) * math.exp(-(time - slew_time) / parameters["tau"])
                     * (math.cos(ring) + parameters["ring_sine"] * math.sin(ring)))
    return remaining + slow * math.exp(-time / parameters["doublet_tau"])


def step_parameters(step, slew_rate):
    """Model settings that put the model's tail on the fitted one for this step's size.

    The model counts its time from the dead time and its doublet from there too, so the dead
    time and the doublet share are solved together.
    """
    size = abs(step["final"])
    if step["cosine"] <= 0:
        raise MeasureError(f"the fitted ringing starts on the far side of the final value "
                           f"({step['cosine'] * 1e3:.3f} mV)")
    dead = 0.0
    for _ in range(30):
        share = step["slow"] / size * math.exp((step["fit_start"] - dead) / step["doublet_tau"])
        dead = max(step["fit_start"] - max(size * (1 - share) - step["cosine"], 0.0) / slew_rate, 0.0)
    return {
        "tau": step["tau"],
        "ring_frequency": step["omega"] / (2 * math.pi),
        "ring_sine": step["sine"] / step["cosine"],
        "linear_error": step["cosine"],
        "doublet_share": share,
        "doublet_tau": step["doublet_tau"],
        "slew_rate": slew_rate,
        "dead_time": dead,
    }


def odd_part(time, dout, dsum, rise, fall):
    """The part of a rising and a falling step that turns with the step, on one time axis.

    Half the difference of the two windows. What the two steps share in the same direction of
    the output (a slow drift of the output common to both) is an offset, which the model does
    not carry and which every figure that it is compared on removes.
    """
    duration = min(rise[1] - rise[0], fall[1] - fall[0])
    if duration <= 0:
        raise MeasureError("a step window ends before it starts")
    grid = numpy.arange(0.0, duration, SLOPE_GRID / 5)
    output = (numpy.interp(rise[0] + grid, time, dout) - numpy.interp(fall[0] + grid, time, dout)) / 2
    summing = (numpy.interp(rise[0] + grid, time, dsum) - numpy.interp(fall[0] + grid, time, dsum)) / 2
    return grid, output, summing, (0.0, float(grid[-1]) + SLOPE_GRID / 5)


def check_hold(steps, parameters, hold_time):
    """The fitted form must reproduce every step where the stage holds it."""
    for step in steps:
        modelled = settling_error(abs(step["final"]), parameters, hold_time - parameters["dead_time"])
        if not abs(modelled - step["held_error"]) <= HOLD_MISMATCH:
            raise MeasureError(f"the fitted settling does not follow the step: error at the hold "
                               f"{step['held_error'] * 1e3:.4f} mV, fitted {modelled * 1e3:.4f} mV")


def read_held(log_path, normal):
    figures = read_figures(log_path)
    held = []
    for index, (start, end) in normal:
        for name in (f"ttop_{index}", f"tbottom_{index}", f"tfreeze_{index}", f"held_{index}"):
            if name not in figures or math.isnan(figures[name]):
                raise MeasureError(f"the step simulation printed no {name}")
        freeze = figures[f"tfreeze_{index}"] - start
        if not 0 < freeze - (end - start) < 5e-9:
            raise MeasureError(f"the next stage freezes its charge {freeze * 1e9:.2f} ns after phi2 rises")
        held.append((freeze, figures[f"held_{index}"]))
    return held


def extract(workdir, root, header, netlist):
    for level in LEVELS:
        if not (root / level).is_file():
            raise BenchError(f"{level} is missing, so the amplifier cannot be simulated")
    deck, fitted, normal = step_deck(root, header, netlist)
    deck_path = workdir / "model_steps.sp"
    deck_path.write_text(deck)
    run_ngspice(deck_path, workdir / "model_steps.log")
    rows = numpy.array(read_columns(workdir / "steps.txt"))
    time, dout, dsum = rows[:, 0], rows[:, 1], rows[:, 3]
    if time[-1] < normal[-1][1][1]:
        raise MeasureError("the step simulation ended early")
    held = read_held(workdir / "model_steps.log", normal)
    hold_time = sum(freeze for freeze, _ in held) / len(held)
    rise, fall = (extract_step(time, dout, dsum, window, hold_time) for window in fitted)

    # gain from the summing node, settling from the part of the two steps that turns with them
    gain = (rise["final"] - fall["final"]) / abs(rise["summing"] - fall["summing"])
    if not gain > 1:
        raise MeasureError(f"the summing node gives no gain ({gain:.3g})")
    step = extract_step(*odd_part(time, dout, dsum, *fitted), hold_time)
    slew_rate = min(rise["slew_rate"], fall["slew_rate"])
    parameters = {"dc_gain_db": 20 * math.log10(gain), "beta": BETA}
    parameters.update(step_parameters(step, slew_rate))
    parameters["hold_delay"] = hold_time - PHASE

    check_hold((step,), parameters, hold_time)

    # the next stage's charge freeze scales the held residue against the model's output
    ideal = 2 * STEP_INPUT / (1 + 1 / (gain * BETA))
    outputs = [ideal - settling_error(ideal, parameters, freeze - parameters["dead_time"]) for freeze, _ in held]
    parameters["freeze_gain_error"] = (held[0][1] - held[1][1]) / (outputs[0] + outputs[1]) - 1
    parameters["step_gain_error"] = 1 - (rise["final"] - fall["final"]) / (4 * STEP_INPUT)
    return parameters


def tracking(workdir, root, header, netlist, frequency=CYCLES / SAMPLES / 100e-9):
    """The model's tracking term from the sampling path's delay at the corner."""
    parameters, delays = sampling_path.tracking_parameters(workdir, root, header, netlist, frequency, run_ngspice)
    values = [delay for _, delay in delays]
    print(f"track_delay_mid_ps = {dict(delays)[0.0] * 1e12:.2f}")
    print(f"track_spread_ps = {(max(values) - min(values)) * 1e12:.2f}")
    return parameters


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="block simulations at the signoff corner, then the stage model")
    parser.add_argument("--fixed", action="store_true", help="take the amplifier figures from the plan, with no simulation")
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
            header, netlist = Path(found["SIGNOFF_HEADER"]).resolve(), Path(found["SIGNOFF_NETLIST"]).resolve()
            parameters = extract(workdir, root, header, netlist)
            parameters.update(tracking(workdir, root, header, netlist))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        parameters.update(noise_and_mismatch(float(found["SIGNOFF_TEMP"]), seed))
        for name, value in parameters.items():
            print(f"{name} = {printable(value)}")
        parameters.pop("step_gain_error", None)
        tone(workdir, root, parameters)
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
