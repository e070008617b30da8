"""Tracking delay of the sampling path, from the source to the bottom plates, against the input level."""
import math

import numpy

from measure.waveform import MeasureError, read_figures

SOURCE_RESISTANCE = 200

# differential DC levels of the input, in V; the model interpolates its time constant between them
TRACK_STEP = 0.05
TRACK_POINTS = 13
INPUT_LEVELS = tuple(round(index * TRACK_STEP, 6) for index in range(1 - TRACK_POINTS, TRACK_POINTS))

# the two halves are alike, so the delay is even in the input
SYMMETRY_LIMIT = 2e-12
BOTTOM_LIMIT = 1e-3
TOP_LIMIT = 20e-3


def level_step(index, level, frequency):
    bottom = "(v(xmdac.xnet.bsp)-v(xmdac.xnet.bsn)+v(xmdac.xnet.bfp)-v(xmdac.xnet.bfn))/2"
    return f"""alterparam level = {level:g}
reset
op
let bottom = {bottom}
let top = max(abs(v(xmdac.sump)-v(xmdac.vicm)), abs(v(xmdac.sumn)-v(xmdac.vicm)))
set bottom_{index} = "$&bottom"
set top_{index} = "$&top"
ac lin 1 {frequency:.6e} {frequency:.6e}
let delay = -cph({bottom})/(2*pi*{frequency:.6e})
set delay_{index} = "$&delay"
"""


def level_report(index, level):
    return "\n".join([f'echo "level_{index} = {level:g}"'] +
                      [f'echo "{part}_{index} = ${part}_{index}"' for part in ("bottom", "top", "delay")])


def path_deck(head, frequency):
    """The path deck behind head, the corner's models, cells and levels with the supplies and references."""
    steps = "\n".join(level_step(index, level, frequency) for index, level in enumerate(INPUT_LEVELS))
    report = "\n".join(level_report(index, level) for index, level in enumerate(INPUT_LEVELS))
    return f"""Pulsett sampling path: delay from the source to the bottom plates in phi1
{head}.param level=0
iibias vdd ibias 10u

* phi1 and phi1d held high, the input through the bench's source resistance
vsrcp srcp 0 dc {{vdd/2+level/2}} ac 0.5
vsrcn srcn 0 dc {{vdd/2-level/2}} ac -0.5
rsrcp srcp inp {SOURCE_RESISTANCE}
rsrcn srcn inn {SOURCE_RESISTANCE}
xmdac vdd 0 ibias vcm vrefp vrefn inp inn outp outn vdd 0 vdd 0 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd mdac

* both comparators load the input pins while they reset
xcmphigh vdd 0 inp inn thp thn 0 high highb comparator
xcmplow vdd 0 inp inn thn thp 0 low lowb comparator
xladder vrefp vrefn thp thn 0 ladder

* the switched-capacitor cmfb's control node has no DC path; it is held where the cmfb settles
lctrl xmdac.xamp.vctrl hctrl 1e9
bctrl hctrl 0 v = v(xmdac.xamp.xopen.vbp) + (v(outp)+v(outn))/2 - v(vcm)

.control
set num_threads=1
{steps}
* printed at the end, away from the solver's notes
{report}
.endc
.end
"""


def read_delays(log_path):
    """(level, delay) at each input level of the path deck, with the DC levels checked."""
    figures = read_figures(log_path)
    delays = []
    for index, level in enumerate(INPUT_LEVELS):
        for part in ("level", "bottom", "top", "delay"):
            name = f"{part}_{index}"
            if name not in figures or not math.isfinite(figures[name]):
                raise MeasureError(f"the sampling-path simulation printed no {name}")
        if abs(figures[f"level_{index}"] - level) > 1e-9:
            raise MeasureError(f"level_{index} is {figures[f'level_{index}']:g} V, not {level:g} V")
        if abs(figures[f"bottom_{index}"] - level) > BOTTOM_LIMIT:
            raise MeasureError(f"the bottom plates sit at {figures[f'bottom_{index}']:.4f} V for an input of "
                               f"{level:g} V, so a switch does not conduct")
        if figures[f"top_{index}"] > TOP_LIMIT:
            raise MeasureError(f"a top plate sits {figures[f'top_{index}'] * 1e3:.1f} mV from vicm")
        delays.append((level, figures[f"delay_{index}"]))
    return delays


def delay_table(delays):
    """The model's time constants track_tau_K at |v| = K track_step, each the mean of the delays at +v and -v."""
    by_level = {round(level, 6): delay for level, delay in delays}
    table = {"track_step": TRACK_STEP}
    for index in range(TRACK_POINTS):
        level = round(index * TRACK_STEP, 6)
        if level not in by_level or -level not in by_level:
            raise MeasureError(f"no delay at +/-{level:g} V")
        rising, falling = by_level[level], by_level[-level]
        if not (rising > 0 and falling > 0):
            raise MeasureError(f"the delay at +/-{level:g} V is not positive")
        if abs(rising - falling) > SYMMETRY_LIMIT:
            raise MeasureError(f"the delay at {level:g} V and at {-level:g} V differ by "
                               f"{abs(rising - falling) * 1e12:.2f} ps, so the two halves differ")
        table[f"track_tau_{index}"] = (rising + falling) / 2
    return table


def tracking_parameters(workdir, head, frequency, run_ngspice):
    """The model's tracking term from the path deck at the corner, and the delays it was taken from."""
    deck_path = workdir / "model_path.sp"
    deck_path.write_text(path_deck(head, frequency))
    run_ngspice(deck_path, workdir / "model_path.log")
    delays = read_delays(workdir / "model_path.log")
    return delay_table(delays), delays
