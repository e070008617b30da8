#!/usr/bin/env python3
import argparse
import math
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path.cwd()))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import sampling_path  # noqa: E402
from measure.waveform import MeasureError, read_columns, read_figures  # noqa: E402

STAGE_DECK = "benches/stage.sp"
CMFB_START = "benches/cmfb_start.spice"
STAGE_PATH = "xdut.xstage."
NOISE_DECK = "benches/noise.sp"
LOGIC = "build/logic/decision.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
START_UP = ("set ngbehavior=hsa", "set num_threads=1")
QUIET = {"ktc_noise": 0, "amp_noise": 0, "hold_noise": 0, "cap_sigma": 0, "offset_high": 0, "offset_low": 0}
LEVELS = ("spice/amplifier.spice", "spice/mdac.spice", "benches/load.spice")
MODEL = ("model/pulsett_stage.sv", "model/ideal_backend.sv", "model/model_tb.sv")
BOLTZMANN = 1.380649e-23
VREF = 0.6

# tone
SAMPLES = 4096
CYCLES = 1993
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)

# block simulation: long steps on a grid of inputs, each into a next stage that holds the opposite
# full-scale residue, at D = 0 below the threshold and D = +/-1 above it, so the travel of the output
# runs from about 0.22 V to 0.68 V with the next stage's kick; then a pair cut short while the output
# moves, for the lag of the next stage's sampling; then a pair held at the normal phase
STEP_INPUT = 0.6
GRID = ((0.03, 0), (0.09, 0), (0.15, 0), (0.4, 1), (0.5, 1), (0.6, 1))
LAG_INPUT = 0.5
LAG_PHASE = 10e-9
PREVIOUS_RESIDUE = 0.6
PHASE = 47e-9
LONG_PHASE = 100e-9
WARM_UP = 2
KICK_SPAN = 3e-9
EVEN_SPAN = 25e-9
FIT_START = 0.1
FIT_FLOOR = 1e-4
SETTLED_SPAN = 10e-9
UNITS_PER_CAP = 4
SLOPE_GRID = 0.05e-9
SLOPE_SPAN = 0.3e-9
HOLD_MISMATCH = 20e-6

# comparator offsets: copies of the front end under mismatch, each servoed onto a trip point
PERIOD = 100e-9
COMPARATOR_COPIES = 10
SERVO_STEPS = (32e-3, 16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3)
SERVO_TIME = 70e-9
GATE_AREA = 0.9e-9

# columns of the settling table that the model reads
TABLE_COLUMNS = ("reference", "travel", "dead_time", "slew_rate", "linear_error", "tau", "ring_frequency", "ring_sine",
                 "doublet_share", "doublet_tau", "even_amplitude", "even_tau")

# a doublet near the ringing's own decay fits any tail with huge opposite amplitudes
DOUBLET_SEPARATION = 1.5


class BenchError(Exception):
    pass


def deck_head(root, header, netlist):
    """The corner, the cells and the project's levels, with the supply and the references."""
    includes = "\n".join(f".include {root / level}" for level in LEVELS)
    return f""".include {header}
.include {netlist}
{includes}
.param vref={VREF}

vvdd vdd 0 {{vdd}}
vvcm vcm 0 {{vdd/2}}
vvrefp vrefp 0 {{vdd/2+vref/2}}
vvrefn vrefn 0 {{vdd/2-vref/2}}
"""


def phase_edges(conversions):
    """PWL points of phi1, phi2 and the three selects (as shares of vdd), the input and the next
    stage's previous residue, with the phi2 window of each conversion.

    Each conversion is (vin, phi2 width, previous residue, decision). phi1 is high for 47 ns and
    phi2 rises 3 ns after it falls. The input moves 1 ns before phi1 rises, and the previous
    residue just before that, while the next stage is in its own phase. The selects move 20 ns
    into phi1, where the comparators' would be settled in the stage and p2d is low.
    """
    phi1, phi2, vind, vpre, windows = [], [(0.0, 0.0)], [], [], []
    selects = {1: [], 0: [], -1: []}
    start, previous = 0.0, None
    for vin, phase, held, decision in conversions:
        if previous is None:
            vind.append((0.0, vin))
            vpre.append((0.0, held))
            for code, points in selects.items():
                points.append((0.0, float(code == decision)))
        else:
            vind += [(start - 1.5e-9, previous[0]), (start - 0.5e-9, vin)]
            vpre += [(start - 0.8e-9, previous[1]), (start - 0.3e-9, held)]
            for code, points in selects.items():
                points += [(start + 20e-9, float(code == previous[2])),
                           (start + 21e-9, float(code == decision))]
        rise = start + 50e-9
        fall = rise + phase
        phi1 += [(start, 0.0), (start + 1e-9, 1.0), (start + 47e-9, 1.0), (start + 48e-9, 0.0)]
        phi2 += [(rise, 0.0), (rise + 1e-9, 1.0), (fall, 1.0), (fall + 1e-9, 0.0)]
        windows.append((rise + 0.5e-9, fall + 0.5e-9))
        start, previous = fall + 3e-9, (vin, held, decision)
    return phi1, phi2, selects, vind, vpre, windows, start


def pwl(points, supply=False):
    unit = "*vdd" if supply else ""
    return "pwl(" + " ".join(f"{time:.4e} {{{value:.6g}{unit}}}" for time, value in points) + ")"


def pair(vin, phase, decision):
    return [(vin, phase, -PREVIOUS_RESIDUE, decision), (-vin, phase, PREVIOUS_RESIDUE, -decision)]


def warm_up_conversions(count=WARM_UP):
    """Full-scale pairs at the normal phase, count conversions in all."""
    return [one for _ in range(count // 2) for one in pair(STEP_INPUT, PHASE, 1)]


def step_conversions():
    """Warm-up, the grid of long steps, the short pair and the pair at the normal phase, with the
    index of the first conversion of each group."""
    warm_up = warm_up_conversions()
    grid = [one for vin, decision in GRID for one in pair(vin, LONG_PHASE, decision)]
    lag = pair(LAG_INPUT, LAG_PHASE, 1)
    normal = pair(STEP_INPUT, PHASE, 1)
    groups = {"grid": len(warm_up), "lag": len(warm_up) + len(grid), "normal": len(warm_up) + len(grid) + 2}
    return warm_up + grid + lag + normal, groups


def cmfb_start(root):
    """The stage benches' start of the cmfb from its settled charge, for a deck whose mdac is the
    top-level instance xmdac."""
    text = (root / CMFB_START).read_text()
    if f"{STAGE_PATH}xmdac.xamp." not in text:
        raise BenchError(f"{CMFB_START} names no node under {STAGE_PATH}xmdac")
    return text.replace(f"{STAGE_PATH}xmdac.", "xmdac.")


def start_check(what):
    """Control lines that print the cmfb's start and stop the deck where it is off: vctrl - vbp
    against the output common mode in the operating point, and the output common mode there and
    at the end of the first sampling phase."""
    return f"""let start_ctrl = v(xmdac.xamp.vctrl)-v(xmdac.xamp.xopen.vbp)
let start_cm = (v(outp)+v(outn))/2-v(vcm)
meas tran start_ctrl_v find start_ctrl at=0
meas tran start_cm_v find start_cm at=0
meas tran first_cm_v find start_cm at=46e-9
let start_ctrl_mv = start_ctrl_v*1e3
let start_cm_mv = start_cm_v*1e3
let first_cm_mv = first_cm_v*1e3
print start_ctrl_mv start_cm_mv first_cm_mv
let off = (abs(start_ctrl_mv-start_cm_mv) gt 1) + (abs(start_cm_mv) gt 100) + (abs(first_cm_mv) gt 100)
if off gt 0
  echo error: the cmfb does not start from its settled charge, so no {what} is read
  quit 1
end"""


def conversion_deck(root, header, netlist, conversions, measured, title, waveform="steps.txt"):
    """Amplifier, MDAC and clock generator on forced decisions, converting into the next stage's
    sampling network, with the held residue of each measured conversion printed as held_K.

    Returns the deck and the phi2 window of every conversion.
    """
    phi1, phi2, selects, vind, vpre, windows, stop = phase_edges(conversions)
    measures = []
    for index in measured:
        fall = windows[index][1] - 0.5e-9
        measures += [f"meas tran ttop_{index} when v(xload.p1)=$&half fall=1 td={fall:.4e}",
                     f"meas tran tbottom_{index} when v(xload.p1db)=$&half rise=1 td={fall:.4e}",
                     f"let tfreeze_{index} = (ttop_{index}+tbottom_{index})/2",
                     f"print tfreeze_{index}",
                     f"meas tran held_{index} find held at=$&tfreeze_{index}"]
    measures = "\n".join(measures)
    deck = f"""{title}
{deck_head(root, header, netlist)}.options reltol=1e-5 vntol=1e-7
iibias vdd ibias 10u
vphi1 phi1 0 {pwl(phi1, True)}
vphi2 phi2 0 {pwl(phi2, True)}
vselp selp 0 {pwl(selects[1], True)}
vsel0 sel0 0 {pwl(selects[0], True)}
vselm selm 0 {pwl(selects[-1], True)}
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
{cmfb_start(root)}
* next stage with the opposite full-scale residue from its previous cycle
bprep prep 0 v=v(vcm)+v(vpre)/2
bpren pren 0 v=v(vcm)-v(vpre)/2
vvicmnext vicmnext 0 0.3
xload vdd 0 outp outn phi2 phi1 vicmnext prep pren next_stage

.control
set num_threads=1
save v(outp) v(outn) v(xmdac.sump) v(xmdac.sumn) v(vdd) v(xload.p1) v(xload.p1db)
+ v(xload.bp) v(xload.tp) v(xload.bn) v(xload.tn) v(vcm) v(xmdac.xamp.vctrl) v(xmdac.xamp.xopen.vbp)
tran 0.1n {stop:.4e}
{start_check("held residue")}
wrdata {waveform} v(outp)-v(outn) v(xmdac.sump)-v(xmdac.sumn)

* held residue across the next stage's capacitors, halfway between its top-plate and bottom-plate edges
meas tran supply find v(vdd) at=1e-9
let half = 0.5*supply
let held = (v(xload.bp)-v(xload.tp))-(v(xload.bn)-v(xload.tn))
{measures}
rusage time
.endc
.end
"""
    return deck, windows


def step_deck(root, header, netlist):
    conversions, groups = step_conversions()
    held = (groups["lag"], groups["lag"] + 1, groups["normal"], groups["normal"] + 1)
    deck, windows = conversion_deck(root, header, netlist, conversions, held,
                                    "Pulsett model parameters: flip-around steps into the next stage's sampling network")
    return deck, windows, groups


def mismatch_header(header, workdir, copy):
    """The corner's header with the kit's mismatch switched on, at a fixed seed of the copy's own,
    the header's seed times 1000 plus the copy's number."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise BenchError(f"{header} sets no MC_MM_SWITCH=0 line to switch mismatch on")
    seed = re.search(r"\bseed=(\d+)", text)
    if seed is None:
        raise BenchError(f"{header} sets no seed")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = text[:seed.start()] + f"seed={int(seed[1]) * 1000 + copy}" + text[seed.end():]
    path = workdir / f"mismatch_header_{copy}.spice"
    path.write_text(text)
    return path


def servo_steps():
    """Step of the trim after each decision: none after the first, which only warms the copy up."""
    return (0.0,) + SERVO_STEPS


def array_units(netlist):
    """cap_array's MIM units by (Cs or Cf, half), as named in the netlist of the run: extraction
    numbers them in its own order, so each is known by its two plates."""
    plates = {("s", "p"): ("sump", "bsp"), ("f", "p"): ("sump", "bfp"),
              ("s", "n"): ("sumn", "bsn"), ("f", "n"): ("sumn", "bfn")}
    units = {key: [] for key in plates}
    inside = found = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "cap_array"
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1].lower() == "x" and len(words) > 3 \
                and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            for key, nets in plates.items():
                if tuple(words[1:3]) == nets:
                    units[key].append(words[0].lower())
    if not found:
        raise BenchError(f"{netlist} holds no subcircuit cap_array")
    for (kind, side), names in units.items():
        if len(names) != UNITS_PER_CAP:
            raise BenchError(f"cap_array in {netlist} has {len(names)} units of C{kind} on side {side}")
    return units


def offset_deck(root, header, netlist, copies):
    """The sub-ADC front end, one copy for each number given, with the input of each servoed onto
    one comparator's trip point by halving steps.

    Each copy has its own clock generator, sampling network, ladder and both comparators, so every
    comparator sees its own kickback and the input switches' charge as in the stage. Copies with an
    even number servo the high comparator around +vref/4, the others the low one around -vref/4.
    The trim moves 22 ns after each decision, by the step that the comparator's answer signs.
    """
    steps = servo_steps()
    step_points = [(0.0, 0.0)]
    for cycle, step in enumerate(steps):
        step_points += [(cycle * PERIOD + 20e-9, step_points[-1][1]), (cycle * PERIOD + 21e-9, step)]
    stop = len(steps) * PERIOD
    lines = []
    for copy in copies:
        high = copy % 2 == 0
        centre = VREF / 4 if high else -VREF / 4
        decided = f"high{copy}" if high else f"low{copy}"
        lines.append(f"""
* copy {copy}: servo on the {"high" if high else "low"} comparator
bsrcp{copy} srcp{copy} 0 v=v(vcm)+({centre}+v(trim{copy}))/2
bsrcn{copy} srcn{copy} 0 v=v(vcm)-({centre}+v(trim{copy}))/2
rsrcp{copy} srcp{copy} inp{copy} 200
rsrcn{copy} srcn{copy} inn{copy} 200
xclock{copy} vdd 0 phi1 phi2 0 vdd 0 p1_{copy} p1b_{copy} p1d_{copy} p1db_{copy} p2_{copy} p2b_{copy}
+ p2d_{copy} p2db_{copy} cmpclk{copy} refp_{copy} refpb_{copy} ref0_{copy} ref0b_{copy} refm_{copy} refmb_{copy} clock_gen
xnet{copy} vdd 0 vcm vrefp vrefn vicm inp{copy} inn{copy} sump{copy} sumn{copy} outp{copy} outn{copy}
+ p1_{copy} p1b_{copy} p1d_{copy} p1db_{copy} p2_{copy} p2b_{copy} p2d_{copy} p2db_{copy}
+ refp_{copy} refpb_{copy} ref0_{copy} ref0b_{copy} refm_{copy} refmb_{copy} mdac_network
rsump{copy} sump{copy} vicm 1e9
rsumn{copy} sumn{copy} vicm 1e9
routp{copy} outp{copy} vcm 10k
routn{copy} outn{copy} vcm 10k
xladder{copy} vrefp vrefn thp{copy} thn{copy} 0 ladder
xcmphigh{copy} vdd 0 inp{copy} inn{copy} thp{copy} thn{copy} cmpclk{copy} high{copy} highb{copy} comparator
xcmplow{copy} vdd 0 inp{copy} inn{copy} thn{copy} thp{copy} cmpclk{copy} low{copy} lowb{copy} comparator
cwcmpclk{copy} cmpclk{copy} 0 10f
cwhigh{copy} high{copy} 0 5f
cwlow{copy} low{copy} 0 5f
ctrim{copy} trim{copy} 0 1
btrim{copy} 0 trim{copy} i=v(gate)*v(step)/{GATE_AREA}*((v({decided}) > 0.5*v(vdd)) ? -1 : 1)""")
    measures = []
    names = array_units(netlist)
    for copy in copies:
        measures.append(f"meas tran trim_{copy} find v(trim{copy}) at={stop - 5e-9:.4e}")
        for side in ("p", "n"):
            units = [f"@c.xnet{copy}.xcaps.{name}.c1[capacitance]" for kind in ("s", "f")
                     for name in names[(kind, side)]]
            sampling = " + ".join(units[:UNITS_PER_CAP])
            feedback = " + ".join(units[UNITS_PER_CAP:])
            measures += [f"let ratio_{side}_{copy} = ({sampling})/({feedback}) - 1",
                         f"print ratio_{side}_{copy}"]
    lines = "\n".join(lines)
    measures = "\n".join(measures)
    return f"""Pulsett model parameters: comparator trip points under mismatch, in the stage's front end
{deck_head(root, header, netlist)}vvicm vicm 0 {{vdd/4}}
vphi1 phi1 0 pulse(0 {{vdd}} 0 1n 1n 46n {PERIOD:.4e})
vphi2 phi2 0 pulse(0 {{vdd}} 50n 1n 1n 46n {PERIOD:.4e})
vgate gate 0 pulse(0 1 {SERVO_TIME:.4e} 0.1n 0.1n 0.8n {PERIOD:.4e})
vstep step 0 {pwl(step_points)}
{lines}

.ic {" ".join(f"v(trim{copy})=0" for copy in copies)}
.control
set num_threads=1
save v(vdd) {" ".join(f"v(trim{copy})" for copy in copies)}
tran 0.1n {stop:.4e} uic
{measures}
rusage time
.endc
.end
""", stop


def comparator_offsets(workdir, root, header, netlist, copies=None):
    """Trip point of each copy's comparator from its nominal +/-vref/4, by high and low comparator,
    and the Cs/Cf ratio error of each half of each copy's sampling network.

    Each copy runs alone with its own seed: one deck of all the copies took several times as long.
    """
    reach = sum(SERVO_STEPS)
    high, low, ratios = [], [], []
    for copy in range(copies or COMPARATOR_COPIES):
        deck, _ = offset_deck(root, mismatch_header(header, workdir, copy), netlist, [copy])
        path = workdir / f"comparator_offset_{copy}.sp"
        path.write_text(deck)
        run_ngspice(path, workdir / f"comparator_offset_{copy}.log")
        figures = read_figures(workdir / f"comparator_offset_{copy}.log")
        name = f"trim_{copy}"
        if name not in figures or math.isnan(figures[name]):
            raise MeasureError(f"the offset run printed no {name}")
        if abs(figures[name]) > reach - SERVO_STEPS[-1]:
            raise MeasureError(f"copy {copy} ran to the end of the servo's range ({figures[name] * 1e3:.1f} mV)")
        (high if copy % 2 == 0 else low).append(figures[name])
        for side in ("p", "n"):
            name = f"ratio_{side}_{copy}"
            if name not in figures or math.isnan(figures[name]):
                raise MeasureError(f"the offset run printed no {name}")
            ratios.append(figures[name])
    return high, low, ratios


def offset_statistics(high, low):
    """Mean trip-point shift of each comparator and one sigma pooled about the two means."""
    if len(high) < 2 or len(low) < 2:
        raise MeasureError("too few comparator copies for a sigma")
    mean_high = sum(high) / len(high)
    mean_low = sum(low) / len(low)
    squares = sum((value - mean_high) ** 2 for value in high) + sum((value - mean_low) ** 2 for value in low)
    return mean_high, mean_low, math.sqrt(squares / (len(high) + len(low) - 2))


def beta_deck(root, header, netlist):
    """The amplification phase's feedback network at D = 0, as the loops bench closes it, with the
    amplifier's outputs driven: the summing nodes over the outputs at 1 MHz is the feedback factor,
    with the amplifier's own input capacitance and the switches' junctions in it."""
    return f"""Pulsett model parameters: feedback factor of the amplification phase
{deck_head(root, header, netlist)}iibias vdd ibias 10u
vsrc src 0 {{vdd/2}}
vvicmnext vicmnext 0 0.3
vprep prep 0 {{vdd/2}}
vpren pren 0 {{vdd/2}}

xamp vdd 0 ibias vcm sump sumn outp outn vicm 0 vdd vdd 0 amplifier
voutp outp 0 dc {{vdd/2}} ac 0.5
voutn outn 0 dc {{vdd/2}} ac 0.5 180
rsrcp src inp 200
rsrcn src inn 200
xnet vdd 0 vcm vrefp vrefn vicm inp inn sumn sump outp outn 0 vdd 0 vdd vdd 0 vdd 0
+ 0 vdd vdd 0 0 vdd mdac_network
xload vdd 0 outp outn vdd 0 vicmnext prep pren next_stage
rtopp sump vicm 1e9
rtopn sumn vicm 1e9

.control
set num_threads=1
op
let top_mv = 1e3*max(abs(v(sump)-v(vicm)), abs(v(sumn)-v(vicm)))
print v(vicm) top_mv
if top_mv gt 5
  echo error: the summing nodes stand off vicm, so no feedback factor is printed
  quit 1
end
ac lin 1 1meg 1meg
let beta = mag(v(sump)-v(sumn))
print beta
rusage time
.endc
.end
"""


def feedback_factor(workdir, root, header, netlist):
    path = workdir / "beta.sp"
    path.write_text(beta_deck(root, header, netlist))
    run_ngspice(path, workdir / "beta.log")
    figures = read_figures(workdir / "beta.log")
    if "beta" not in figures or not 0.2 < figures["beta"] < 0.5:
        raise MeasureError(f"the feedback factor run gives no plausible beta ({figures.get('beta')})")
    return figures["beta"]


def stage_noise(workdir, root, header, netlist, kit_cells, supply):
    """Input-referred noise of the sampling and of the amplification phases from the noise bench,
    run at this corner and temperature.

    The amplification figure holds the next stage's own sampling noise, so the model's hold noise
    is left at zero.
    """
    path = workdir / "noise.sp"
    path.write_text(stage_deck(root, header, netlist, kit_cells, supply, source=NOISE_DECK))
    run_ngspice(path, workdir / "noise.log")
    figures = read_figures(workdir / "noise.log")
    for name in ("sampled_uv", "amplified_uv", "input_uv"):
        if name not in figures or math.isnan(figures[name]):
            raise MeasureError(f"the noise bench printed no {name}, so its levels were off")
    return figures["sampled_uv"] * 1e-6, figures["amplified_uv"] * 1e-6


def stage_deck(root, header, netlist, kit_cells, supply, source=STAGE_DECK):
    """A stage bench's deck behind the corner's header and netlist, with absolute include paths.

    The deck sets vdd to 1.8 V itself, so the corner's supply is set again after it.
    """
    deck = root / source
    lines = deck.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{source} does not end with .end")
    body = []
    for line in lines[1:-1]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = (deck.parent / match[1].strip("\"'")).resolve()
            if not target.is_file():
                raise BenchError(f"{source} includes {match[1]}, which is missing")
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
            raise BenchError(f"{name} is not set")
        found[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} names no file: {found[name]}")
    for tool in tools:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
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

    # ringing and doublet, from where the error last comes under FIT_START of the step; the
    # switches' spike at phi2's start can cross the band for one point long before that
    outside = numpy.nonzero(error >= FIT_START * abs(final))[0]
    entry = outside[-1] + 1 if len(outside) else 0
    if len(error) - entry < 50:
        raise MeasureError("the step has too few points in its settling window")
    fit = slice(entry, None)
    tau, omega, doublet_tau, (cosine, sine, slow) = fit_tail(t[fit] - t[fit][0], error[fit],
                                                             FIT_FLOOR * abs(final))
    if hold_time > t[-1]:
        raise MeasureError("the fitted step ends before the hold instant")
    return {"final": final, "summing": summing, "slew_rate": slew_rate,
            "held_error": float(numpy.interp(hold_time, t, error)), "fit_start": float(t[fit][0]),
            "tau": tau, "omega": omega, "cosine": cosine, "sine": sine,
            "slow": slow, "doublet_tau": doublet_tau}


def settling_error(size, parameters, time):
    """Error that one fitted step of the given travel leaves after time (counted from its dead time)."""
    slow = parameters["doublet_share"] * size
    fast = size - slow
    linear = parameters["linear_error"]
    slew_time = max(fast - linear, 0.0) / parameters["slew_rate"]
    if time < 0:
        remaining = fast
    elif time < slew_time:
        remaining = fast - parameters["slew_rate"] * time
    else:
        ring = 2 * math.pi * parameters["ring_frequency"] * (time - slew_time)
        remaining = (min(fast, linear) * math.exp(-(time - slew_time) / parameters["tau"])
                     * (math.cos(ring) + parameters["ring_sine"] * math.sin(ring)))
    return remaining + slow * math.exp(-max(time, 0.0) / parameters["doublet_tau"])


def row_error(row, time, rising=None):
    """A settling row's error at time after phi2 rises: the part that turns with the step, and where
    the direction is given, the lag of a rising step over a falling one (subtracted when falling)."""
    error = settling_error(row["travel"], row, time - row["dead_time"])
    if rising is None:
        return error
    lag = row["even_amplitude"] * math.exp(-max(time, 0.0) / row["even_tau"])
    return error + lag if rising else error - lag


def rows_of(table, reference):
    """The settling rows of one reference: 0 where Cs returns to vcm, 1 where it goes to vrefp or vrefn."""
    rows = [row for row in table if row["reference"] == reference]
    if not rows:
        raise MeasureError(f"no settling row for reference {reference}")
    return rows


def table_error(table, slew_rate, travel, time, rising=None):
    """Error of a step of the given travel at time after phi2 rises, between the two settling rows
    whose travels bracket it.

    Each row is slid along by the time that the slew takes over the difference in travel, so both
    stand for this step, and the two are weighted by distance in travel. Below the shortest row the
    response is linear and scales with the travel; above the longest it slews the extra travel first.
    """
    if travel <= table[0]["travel"]:
        return travel / table[0]["travel"] * row_error(table[0], time, rising)
    if travel >= table[-1]["travel"]:
        return row_error(table[-1], time - (travel - table[-1]["travel"]) / slew_rate, rising)
    upper = next(index for index, row in enumerate(table) if row["travel"] >= travel)
    low, high = table[upper - 1], table[upper]
    weight = (travel - low["travel"]) / (high["travel"] - low["travel"])
    return ((1 - weight) * row_error(low, time - (travel - low["travel"]) / slew_rate, rising)
            + weight * row_error(high, time + (high["travel"] - travel) / slew_rate, rising))


def step_parameters(step, slew_rate, travel):
    """Settling row that puts the model's tail on the fitted one for a step of this travel.

    The model counts its time from the dead time and its doublet from there too, so the dead
    time and the doublet share are solved together.
    """
    if step["cosine"] <= 0:
        raise MeasureError(f"the fitted ringing starts on the far side of the final value "
                           f"({step['cosine'] * 1e3:.3f} mV)")
    dead = 0.0
    for _ in range(30):
        share = step["slow"] / travel * math.exp((step["fit_start"] - dead) / step["doublet_tau"])
        dead = max(step["fit_start"] - max(travel * (1 - share) - step["cosine"], 0.0) / slew_rate, 0.0)
    return {
        "travel": travel,
        "tau": step["tau"],
        "ring_frequency": step["omega"] / (2 * math.pi),
        "ring_sine": step["sine"] / step["cosine"],
        "linear_error": step["cosine"],
        "doublet_share": share,
        "doublet_tau": step["doublet_tau"],
        "slew_rate": slew_rate,
        "dead_time": dead,
    }


def kick_level(time, output):
    """Where the output stands when the amplifier takes over from the switches' charge sharing:
    its furthest point from the final value in the first KICK_SPAN of the phase."""
    early = time < KICK_SPAN
    if early.sum() < 5:
        raise MeasureError("too few points at the start of a step")
    direction = math.copysign(1, output[-1])
    index = int(numpy.argmin(output[early] * direction))
    return float(output[early][index]), float(time[early][index])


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


def even_part(time, dout, rise, fall, start):
    """How far a rising step lags a falling one of the same size, from start on: half the sum of the
    two windows against half the sum of their final values, fitted as one decaying exponential.

    Returns the amplitude at the start of the phase and the time constant.
    """
    duration = min(rise[1] - rise[0], fall[1] - fall[0])
    grid = numpy.arange(start, min(start + EVEN_SPAN, duration - 1e-9), SLOPE_GRID)
    final = (settled_value(time, dout, rise[1]) + settled_value(time, dout, fall[1])) / 2
    lag = final - (numpy.interp(rise[0] + grid, time, dout) + numpy.interp(fall[0] + grid, time, dout)) / 2
    best = None
    for tau in numpy.geomspace(0.5e-9, 50e-9, 200):
        shape = numpy.exp(-grid / tau)
        amplitude = float(shape @ lag / (shape @ shape))
        misfit = float(numpy.sum((amplitude * shape - lag) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, amplitude, float(tau))
    return best[1], best[2]


def kick_terms(levels):
    """kick_load and kick_ref from the kicked levels of the grid, each (decision, level in the
    direction of its step), into a next stage that holds the opposite full-scale residue: the mean
    level at D = 0 is the load's kick, and the mean at D = +/-1 less that is the references' own."""
    by_reference = {0: [], 1: []}
    for decision, level in levels:
        if decision not in by_reference:
            raise BenchError(f"a grid step has the decision {decision}")
        by_reference[decision].append(level)
    if not by_reference[0] or not by_reference[1]:
        raise BenchError("the grid needs steps at D = 0 and at D = +/-1")
    kick_load = -sum(by_reference[0]) / len(by_reference[0]) / PREVIOUS_RESIDUE
    kick_ref = (sum(by_reference[1]) / len(by_reference[1]) + kick_load * PREVIOUS_RESIDUE) / VREF
    return kick_load, kick_ref


def modelled_travel(final, decision, kick_load, kick_ref):
    """Travel of a grid step from the start that the model gives it.

    The kicked level rises with the step's final value, by about a tenth of it, and the model's
    start does not. A row counted from its own kick then sits up to 16 mV of travel away from a
    conversion with the same final value, which the table slides by the slew time of that.
    """
    start = -kick_load * PREVIOUS_RESIDUE + kick_ref * decision * VREF
    return abs(final) - start


def check_hold(steps, rows, hold_time):
    """Each fitted row must reproduce its own step where the stage holds it."""
    for step, row in zip(steps, rows):
        modelled = row_error(row, hold_time)
        if not abs(modelled - step["held_error"]) <= HOLD_MISMATCH:
            raise MeasureError(f"the fitted settling does not follow the step of {row['travel']:.3f} V: error at "
                               f"the hold {step['held_error'] * 1e3:.4f} mV, fitted {modelled * 1e3:.4f} mV")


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
    """Amplifier and settling parameters of the model from the step simulation at this corner."""
    for level in LEVELS:
        if not (root / level).is_file():
            raise BenchError(f"{level} is missing, so the amplifier cannot be simulated")
    beta = feedback_factor(workdir, root, header, netlist)
    deck, windows, groups = step_deck(root, header, netlist)
    deck_path = workdir / "model_steps.sp"
    deck_path.write_text(deck)
    run_ngspice(deck_path, workdir / "model_steps.log")
    columns = numpy.array(read_columns(workdir / "steps.txt"))
    time, dout, dsum = columns[:, 0], columns[:, 1], columns[:, 3]
    if time[-1] < windows[-1][1]:
        raise MeasureError("the step simulation ended early")
    lag_pair = [(index, windows[index]) for index in (groups["lag"], groups["lag"] + 1)]
    normal_pair = [(index, windows[index]) for index in (groups["normal"], groups["normal"] + 1)]
    lag_held = read_held(workdir / "model_steps.log", lag_pair)
    held = read_held(workdir / "model_steps.log", normal_pair)
    hold_time = sum(freeze for freeze, _ in held) / len(held)

    # gain from the summing node of the largest step
    largest = groups["grid"] + 2 * (len(GRID) - 1)
    rise, fall = (extract_step(time, dout, dsum, windows[index], hold_time) for index in (largest, largest + 1))
    gain = (rise["final"] - fall["final"]) / abs(rise["summing"] - fall["summing"])
    if not gain > 1:
        raise MeasureError(f"the summing node gives no gain ({gain:.3g})")
    slew_rate = min(rise["slew_rate"], fall["slew_rate"])

    # the part of each pair of the grid that turns with it, and where the next stage's and the
    # references' charge leaves its output
    steps, levels = [], []
    for number, (_, decision) in enumerate(GRID):
        index = groups["grid"] + 2 * number
        grid, output, summing, window = odd_part(time, dout, dsum, windows[index], windows[index + 1])
        start, _ = kick_level(grid, output)
        step = extract_step(grid, output, summing, window, hold_time)
        steps.append(step)
        levels.append((decision, start * math.copysign(1, step["final"])))
    kick_load, kick_ref = kick_terms(levels)

    # one settling row for each step, its travel counted from the model's kicked start
    table = []
    for number, ((_, decision), step) in enumerate(zip(GRID, steps)):
        index = groups["grid"] + 2 * number
        travel = modelled_travel(step["final"], decision, kick_load, kick_ref)
        even_amplitude, even_tau = even_part(time, dout, windows[index], windows[index + 1], step["fit_start"])
        table.append(dict(step_parameters(step, min(step["slew_rate"], slew_rate), travel), reference=decision,
                          even_amplitude=even_amplitude, even_tau=even_tau))
    check_hold(steps, table, hold_time)
    table.sort(key=lambda row: (row["reference"], row["travel"]))

    # the short pair at D = +/-1: the references' kick, and the instant at which the held residue
    # equals the output, which lags the next stage's clock edges while the output moves
    lag_freeze = sum(freeze for freeze, _ in lag_held) / len(lag_held)
    grid, output, _, _ = odd_part(time, dout, dsum, *((start, start + lag_freeze) for _, (start, _) in lag_pair))
    lag_level = (lag_held[0][1] - lag_held[1][1]) / 2
    above = numpy.nonzero((output >= lag_level) & (grid > KICK_SPAN))[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError("the short pair's output never reaches its held residue before the freeze")
    last = above[0] - 1
    instant = grid[last] + (lag_level - output[last]) / (output[last + 1] - output[last]) * (grid[last + 1] - grid[last])
    hold_delay = float(instant) - LAG_PHASE

    parameters = {"dc_gain_db": 20 * math.log10(gain), "beta": beta, "kick_load": kick_load,
                  "kick_ref": kick_ref, "hold_delay": hold_delay, "slew_rate": slew_rate}

    # the capacitor ratio Cs/Cf from the settled outputs of the grid, through the finite gain:
    # each output is ((1 + r) vin - r D vref) / (1 + 1/(A beta))
    loss = 1 + 1 / (gain * beta)
    slopes = [(vin - decision * VREF, step["final"] * loss - vin) for (vin, decision), step in zip(GRID, steps)]
    ratio = sum(x * y for x, y in slopes) / sum(x * x for x, _ in slopes)
    parameters["cap_ratio"] = ratio
    parameters["transfer_misfit"] = max(abs(((1 + ratio) * vin - ratio * decision * VREF) / loss - step["final"])
                                        for (vin, decision), step in zip(GRID, steps))

    # the next stage's charge freeze scales the held residue against the model's output at the
    # normal phase
    ideal = ((1 + ratio) * STEP_INPUT - ratio * VREF) / loss
    largest_target = 2 * GRID[-1][0] - GRID[-1][1] * VREF
    travel = ideal + kick_load * PREVIOUS_RESIDUE - kick_ref * VREF
    output = ideal - table_error(rows_of(table, 1), slew_rate, travel, PHASE + hold_delay)
    parameters["freeze_gain_error"] = (held[0][1] - held[1][1]) / (2 * output) - 1
    parameters["step_gain_error"] = 1 - (rise["final"] - fall["final"]) / (2 * largest_target)
    return parameters, table


def tracking(workdir, root, header, netlist, frequency=CYCLES / SAMPLES / 100e-9):
    """The model's tracking term from the sampling path's delay at the corner."""
    for level in LEVELS:
        if not (root / level).is_file():
            raise BenchError(f"{level} is missing, so the sampling path cannot be simulated")
    parameters, delays = sampling_path.tracking_parameters(workdir, deck_head(root, header, netlist), frequency,
                                                           run_ngspice)
    values = [delay for _, delay in delays]
    print(f"track_delay_mid_ps = {dict(delays)[0.0] * 1e12:.2f}")
    print(f"track_spread_ps = {(max(values) - min(values)) * 1e12:.2f}")
    return parameters


def write_table(path, table):
    """The settling rows, one a line, in the order the model reads them."""
    lines = [" ".join(f"{row[name]:.9g}" for name in TABLE_COLUMNS) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def noise_and_mismatch(workdir, root, found, seed):
    """Noise from the noise bench, comparator offsets and capacitor ratios from the mismatch run,
    all at this corner, and the draws of one seed from them."""
    header = Path(found["SIGNOFF_HEADER"]).resolve()
    netlist = Path(found["SIGNOFF_NETLIST"]).resolve()
    kit_cells = Path(found["PDK_ROOT"]) / KIT_CELLS
    for path in (kit_cells, root / LOGIC):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    sampled, amplified = stage_noise(workdir, root, header, netlist, kit_cells, found["SIGNOFF_VDD"])
    high, low, ratios = comparator_offsets(workdir, root, header, netlist)
    mean_high, mean_low, offset_sigma = offset_statistics(high, low)
    mean_ratio = sum(ratios) / len(ratios)
    cap_sigma = math.sqrt(sum((ratio - mean_ratio) ** 2 for ratio in ratios) / (len(ratios) - 1))
    draw = random.Random(seed)
    return {
        "ktc_noise": sampled,
        "amp_noise": 2 * amplified,
        "hold_noise": 0.0,
        "cap_sigma": cap_sigma,
        "offset_sigma": offset_sigma,
        "offset_mean_high": mean_high,
        "offset_mean_low": mean_low,
        "offset_high": mean_high + draw.gauss(0, offset_sigma),
        "offset_low": mean_low + draw.gauss(0, offset_sigma),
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
    parser.parse_args(argv)
    root = Path.cwd()
    try:
        found = stage_environment(("ngspice", "iverilog", "vvp"))
        workdir = Path(found["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header = Path(found["SIGNOFF_HEADER"]).resolve()
        netlist = Path(found["SIGNOFF_NETLIST"]).resolve()
        parameters, table = extract(workdir, root, header, netlist)
        parameters.update(tracking(workdir, root, header, netlist))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        parameters.update(noise_and_mismatch(workdir, root, found, seed))
        for name, value in parameters.items():
            print(f"{name} = {printable(value)}")
        for number, row in enumerate(table):
            for name in TABLE_COLUMNS:
                print(f"row{number}_{name} = {printable(row[name])}")
        for name in ("step_gain_error", "transfer_misfit", "offset_sigma", "offset_mean_high", "offset_mean_low"):
            parameters.pop(name)
        write_table(workdir / "settling.txt", table)
        tone(workdir, root, dict(parameters, settling="settling.txt"))
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
