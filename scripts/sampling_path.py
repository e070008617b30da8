"""Tracking delay of the sampling path, from the source to the bottom plates, against the input level."""
import math

import numpy

from measure.waveform import MeasureError, read_figures

LEVELS = ("spice/amplifier.spice", "spice/mdac.spice")
SOURCE_RESISTANCE = 200

# differential DC levels of the input, in V
INPUT_LEVELS = (-0.6, -0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)

# the two halves are alike, so the delay is even in the input
SYMMETRY_LIMIT = 2e-12
POWERS = (0, 2, 4, 6)
FIT_LIMIT = 2e-12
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


def path_deck(root, header, netlist, frequency):
    includes = "\n".join(f".include {root / level}" for level in LEVELS)
    steps = "\n".join(level_step(index, level, frequency) for index, level in enumerate(INPUT_LEVELS))
    report = "\n".join(level_report(index, level) for index, level in enumerate(INPUT_LEVELS))
    return f"""Pulsett sampling path: delay from the source to the bottom plates in phi1
.include {header}
.include {netlist}
{includes}
.param vref=0.6
.param level=0

vvdd vdd 0 {{vdd}}
vvcm vcm 0 {{vdd/2}}
vvrefp vrefp 0 {{vdd/2+vref/2}}
vvrefn vrefn 0 {{vdd/2-vref/2}}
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


def fit_delay(delays):
    """tau(v) = tau0 + tau2 v^2 + tau4 v^4 + tau6 v^6 over the differential input v, by least squares."""
    levels = numpy.array([level for level, _ in delays])
    values = numpy.array([delay for _, delay in delays])
    if len(set(numpy.abs(levels))) < 5 or not numpy.all(values > 0):
        raise MeasureError("the sampling path needs positive delays at five or more input levels")
    by_level = dict(delays)
    for level, delay in delays:
        mirror = by_level.get(-level)
        if mirror is None:
            raise MeasureError(f"no delay at {-level:g} V to match {level:g} V")
        if abs(delay - mirror) > SYMMETRY_LIMIT:
            raise MeasureError(f"the delay at {level:g} V and at {-level:g} V differ by "
                               f"{abs(delay - mirror) * 1e12:.2f} ps, so the two halves differ")
    basis = numpy.stack([levels**power for power in POWERS], axis=1)
    coefficients, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    misfit = float(numpy.max(numpy.abs(basis @ coefficients - values)))
    if misfit > FIT_LIMIT:
        raise MeasureError(f"the delay is not even and smooth in the input: misfit {misfit * 1e12:.2f} ps")
    names = ["track_tau"] + [f"track_tau{power}" for power in POWERS[1:]]
    return dict(zip(names, map(float, coefficients))), misfit


def tracking_parameters(workdir, root, header, netlist, frequency, run_ngspice):
    """The model's tracking term from the path deck at the corner, and the delays it was fitted on."""
    for level in LEVELS:
        if not (root / level).is_file():
            raise MeasureError(f"{level} is missing, so the sampling path cannot be simulated")
    deck_path = workdir / "model_path.sp"
    deck_path.write_text(path_deck(root, header, netlist, frequency))
    run_ngspice(deck_path, workdir / "model_path.log")
    delays = read_delays(workdir / "model_path.log")
    parameters, misfit = fit_delay(delays)
    return parameters, delays, misfit
