import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_agreement  # noqa: E402
import model_bench  # noqa: E402
from measure import spectrum  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

SAMPLES = 4096
CYCLES = 1993
SETTLING = {"reference": 0, "travel": 0.6, "tau": 2e-9, "ring_frequency": 20e6, "ring_sine": -0.5, "linear_error": 0.05,
            "doublet_share": 0.01, "doublet_tau": 8e-9, "slew_rate": 100e6, "dead_time": 5e-9,
            "even_amplitude": 2e-3, "even_tau": 5e-9}
FAST = {"reference": 0, "travel": 0.6, "tau": 0.5e-9, "ring_frequency": 0.0, "ring_sine": 0.0, "linear_error": 0.05,
        "doublet_share": 0.0, "doublet_tau": 8e-9, "slew_rate": 1e9, "dead_time": 1e-9,
        "even_amplitude": 0.0, "even_tau": 1e-9}


def test_small_step_settles_with_one_time_constant():
    parameters = dict(SETTLING, ring_frequency=0.0, ring_sine=0.0, doublet_share=0.0)
    assert model_bench.settling_error(0.01, parameters, 4e-9) == pytest.approx(0.01 * math.exp(-2))


def test_large_step_slews_to_the_linear_error():
    parameters = dict(SETTLING, doublet_share=0.0)
    assert model_bench.settling_error(0.55, parameters, 2e-9) == pytest.approx(0.55 - 0.2)
    assert model_bench.settling_error(0.55, parameters, 5e-9) == pytest.approx(0.05)


def tail(time, tau=5e-9, omega=2 * math.pi * 40e6, doublet_tau=15e-9):
    decay = numpy.exp(-time / tau)
    return decay * (0.02 * numpy.cos(omega * time) - 0.01 * numpy.sin(omega * time)) + 0.002 * numpy.exp(-time / doublet_tau)


def test_tail_fit_finds_a_known_tail():
    time = numpy.arange(0, 80e-9, 0.05e-9)
    tau, omega, doublet_tau, amplitudes = model_bench.fit_tail(time, tail(time), 5e-5)
    fitted = model_bench.tail_basis(time, tau, omega, doublet_tau) @ amplitudes
    assert tau == pytest.approx(5e-9, rel=0.05)
    assert omega == pytest.approx(2 * math.pi * 40e6, rel=0.05)
    assert doublet_tau == pytest.approx(15e-9, rel=0.05)
    assert numpy.max(numpy.abs(fitted - tail(time))) < 1e-4
    assert numpy.max(numpy.abs(fitted - tail(time))[time > 20e-9]) < 1e-6


def synthetic_step(sign, size=0.58, slew=100e6, dead=5e-9, start=10e-9):
    """A step that stands still for dead, slews, then follows tail() from its end."""
    time = numpy.arange(0, 160e-9, 0.05e-9)
    linear = float(tail(numpy.array([0.0]))[0])
    slew_end = dead + (size - linear) / slew
    error = numpy.where(time < dead, size, size - slew * (time - dead))
    after = time >= slew_end
    error[after] = tail(time[after] - slew_end)
    output = sign * (size - error)
    return time + start, output, numpy.zeros_like(time), (start, start + 150e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_extracted_settling_reproduces_the_step(sign):
    time, output, summing, window = synthetic_step(sign)
    step = model_bench.extract_step(time, output, summing, window, 40e-9)
    parameters = model_bench.step_parameters(step, step["slew_rate"], abs(step["final"]))
    assert parameters["slew_rate"] == pytest.approx(100e6, rel=0.02)
    assert parameters["dead_time"] == pytest.approx(5e-9, abs=0.3e-9)
    model_bench.check_hold([step], [parameters], 40e-9)


def test_a_step_off_the_fitted_form_fails_the_hold_check():
    time, output, summing, window = synthetic_step(1)
    step = model_bench.extract_step(time, output, summing, window, 40e-9)
    parameters = model_bench.step_parameters(step, step["slew_rate"], abs(step["final"]))
    step["held_error"] += 3 * model_bench.HOLD_MISMATCH
    with pytest.raises(MeasureError):
        model_bench.check_hold([step], [parameters], 40e-9)


def test_table_rows_stand_for_their_own_travel():
    low = dict(SETTLING, travel=0.3, dead_time=6e-9)
    high = dict(SETTLING, travel=0.6)
    table = [low, high]
    for row in table:
        assert model_bench.table_error(table, 100e6, row["travel"], 20e-9) == pytest.approx(
            model_bench.row_error(row, 20e-9))
    between = model_bench.table_error(table, 100e6, 0.45, 20e-9)
    expected = 0.5 * model_bench.row_error(low, 20e-9 - 1.5e-9) + 0.5 * model_bench.row_error(high, 20e-9 + 1.5e-9)
    assert between == pytest.approx(expected)
    assert model_bench.table_error(table, 100e6, 0.15, 20e-9) == pytest.approx(0.5 * model_bench.row_error(low, 20e-9))


def test_kick_level_is_the_early_turning_point():
    time = numpy.arange(0, 10e-9, 0.01e-9)
    output = numpy.where(time < 1e-9, -0.15 * time / 1e-9, -0.15 + 0.1e9 * (time - 1e-9))
    level, instant = model_bench.kick_level(time, output)
    assert level == pytest.approx(-0.15, abs=1e-3)
    assert instant == pytest.approx(1e-9, abs=0.02e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_kick_terms_known_answer_in_either_order(order):
    levels = [(0, -0.15), (0, -0.17), (1, -0.07), (1, -0.05)][::order]
    kick_load, kick_ref = model_bench.kick_terms(levels)
    assert kick_load == pytest.approx(0.16 / model_bench.PREVIOUS_RESIDUE)
    assert kick_ref == pytest.approx(0.1 / model_bench.VREF)


@pytest.mark.parametrize("levels", [[(0, -0.15)], [(1, -0.06)], [(0, -0.15), (1, -0.06), (2, -0.01)]])
def test_kick_terms_need_both_references_and_no_other(levels):
    with pytest.raises(model_bench.BenchError):
        model_bench.kick_terms(levels)


@pytest.mark.parametrize("sign", [1, -1])
def test_row_travel_is_the_model_travel_at_the_row_final(sign):
    kick_load, kick_ref = 0.25, 0.1
    travel = model_bench.modelled_travel(sign * 0.6, 1, kick_load, kick_ref)
    start = kick_load * -model_bench.PREVIOUS_RESIDUE + kick_ref * model_bench.VREF
    assert travel == pytest.approx(0.6 - start)
    assert travel == pytest.approx(0.69)


def test_odd_part_keeps_the_step_and_drops_a_common_drift():
    time, rise_output, summing, rise = synthetic_step(1)
    _, fall_output, _, _ = synthetic_step(-1)
    shift = 200e-9
    time_both = numpy.concatenate([time, time + shift])
    drift = 2e-4
    output = numpy.concatenate([rise_output + drift, fall_output + drift])
    grid, odd, _, window = model_bench.odd_part(time_both, output, numpy.zeros_like(output), rise,
                                                (rise[0] + shift, rise[1] + shift))
    assert window[0] == 0.0 and window[1] == pytest.approx(150e-9, abs=0.02e-9)
    assert numpy.interp(100e-9, grid, odd) == pytest.approx(numpy.interp(rise[0] + 100e-9, time, rise_output),
                                                           abs=1e-9)


def test_odd_part_of_empty_windows_fails():
    with pytest.raises(MeasureError):
        model_bench.odd_part(numpy.arange(3.0), numpy.zeros(3), numpy.zeros(3), (1.0, 1.0), (2.0, 2.0))


def test_held_residues_need_their_measures(tmp_path):
    log = tmp_path / "model_steps.log"
    window = (100e-9, 147e-9)
    log.write_text("ttop_8 = 1.476e-07\ntbottom_8 = 1.48e-07\ntfreeze_8 = 1.478e-07\nheld_8 = 5.807e-01\n")
    assert model_bench.read_held(log, [(8, window)]) == [(pytest.approx(47.8e-9), 0.5807)]
    log.write_text("ttop_8 = 1.476e-07\ntbottom_8 = 1.48e-07\ntfreeze_8 = 1.478e-07\nheld_8 = failed\n")
    with pytest.raises(MeasureError):
        model_bench.read_held(log, [(8, window)])
    log.write_text("held_8 = 5.807e-01\n")
    with pytest.raises(MeasureError):
        model_bench.read_held(log, [(8, window)])


def run_model(tmp_path, parameters, inputs, decisions=None, rows=(SETTLING, dict(SETTLING, reference=1)), levels=None):
    (tmp_path / "inputs.txt").write_text("".join(f"{vin}\n" for vin in inputs))
    model_bench.write_table(tmp_path / "settling.txt", rows)
    settings = dict(parameters, ktc_noise=0, amp_noise=0, hold_noise=0, cap_sigma=0, offset_high=0, offset_low=0,
                    dc_gain_db=200, inputs="inputs.txt", residues="residues.txt", settling="settling.txt")
    if decisions is not None:
        (tmp_path / "decisions.txt").write_text("".join(f"{code}\n" for code in decisions))
        settings["decisions"] = "decisions.txt"
    if levels is not None:
        (tmp_path / "levels.txt").write_text("".join(f"{level}\n" for level in levels))
        settings["levels"] = "levels.txt"
    model_bench.run_model(tmp_path, ROOT, settings)
    return [(row[2], int(row[3])) for row in model_bench.read_columns(tmp_path / "residues.txt")]


def test_model_follows_its_own_equations(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for the model"
    parameters = {"slew_rate": 100e6, "hold_delay": 0.8e-9, "freeze_gain_error": 2e-3}
    held = run_model(tmp_path, parameters, [0.59, 0.1, -0.4])
    for (residue, code), vin in zip(held, [0.59, 0.1, -0.4]):
        ideal = 2 * vin - code * 0.6
        error = model_bench.table_error([SETTLING], 100e6, abs(ideal), 47e-9 + 0.8e-9, ideal > 0)
        assert residue == pytest.approx(1.002 * math.copysign(abs(ideal) - error, ideal), abs=1e-9)
    assert [code for _, code in held] == [1, 0, -1]


def test_model_starts_from_the_kick(tmp_path):
    parameters = {"slew_rate": 100e6, "hold_delay": 0.0, "kick_load": 0.25, "kick_ref": 0.1}
    held = run_model(tmp_path, parameters, [0.59, 0.14], levels=[-0.6, 0.6])
    for (residue, code), vin, level in zip(held, [0.59, 0.14], [-0.6, 0.6]):
        ideal = 2 * vin - code * 0.6
        travel = ideal - (0.25 * level + 0.1 * code * 0.6)
        error = model_bench.table_error([SETTLING], 100e6, abs(travel), 47e-9, travel > 0)
        assert residue == pytest.approx(ideal - math.copysign(error, travel), abs=1e-9)


def test_model_takes_given_decisions(tmp_path):
    parameters = {"slew_rate": 100e6, "hold_delay": 0.8e-9}
    held = run_model(tmp_path, parameters, [0.17, -0.17], decisions=[0, 0])
    assert [code for _, code in held] == [0, 0]
    assert held[0][0] == pytest.approx(0.34, abs=1e-4)


def test_model_fails_without_a_decision(tmp_path):
    with pytest.raises(model_bench.BenchError):
        run_model(tmp_path, {}, [0.17, -0.17], decisions=[0])


@pytest.mark.parametrize("order", [(0.1e-3, 0.4e-3), (0.4e-3, 0.1e-3)])
def test_largest_difference_in_either_order(order):
    transistor = {"7": 0.5e-3, "8": -0.5e-3}
    model = {"7": 0.5e-3 - order[0], "8": -0.5e-3 + order[1]}
    assert model_agreement.largest_difference(transistor, model) == pytest.approx(0.4e-3)


def test_largest_difference_needs_the_same_conversions():
    with pytest.raises(MeasureError):
        model_agreement.largest_difference({"7": 0.0}, {"8": 0.0})
    with pytest.raises(MeasureError):
        model_agreement.largest_difference({}, {})


def test_stage_deck_resolves_its_includes(tmp_path):
    text = model_bench.stage_deck(ROOT, Path("/h.spice"), Path("/n.spice"), Path("/k.spice"), 1.62)
    lines = text.splitlines()
    assert lines[1:4] == [".include /h.spice", ".include /k.spice", ".include /n.spice"]
    assert f".include {ROOT / 'spice' / 'pulsett.spice'}" in lines
    assert lines[-2:] == [".param vdd=1.62", ".end"]


def test_stage_deck_with_a_missing_include_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "stage.sp").write_text("title\n.include ../spice/none.spice\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.stage_deck(tmp_path, Path("/h"), Path("/n"), Path("/k"), 1.8)


def run_plusargs(tmp_path, *plusargs):
    root = ROOT
    binary = tmp_path / "model_tb.vvp"
    sources = [str(root / "model" / name) for name in ("pulsett_stage.sv", "ideal_backend.sv", "model_tb.sv")]
    model_bench.write_table(tmp_path / "settling.txt", [FAST, dict(FAST, reference=1)])
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary), *sources], check=True)
    subprocess.run(["vvp", "-n", str(binary), "+settling=settling.txt", *plusargs], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL)


PLUSARGS_QUIET = ("+ktc_noise=0", "+amp_noise=0", "+hold_noise=0")


def test_model_with_an_ideal_stage_is_an_ideal_converter(tmp_path):
    run_plusargs(tmp_path, *PLUSARGS_QUIET, "+dc_gain_db=200", "+offset_high=0.1", "+offset_low=-0.1")
    figures = spectrum.analyse(spectrum.read_codes(tmp_path / "codes.txt"), CYCLES, 10)
    assert figures["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.2)
    histogram = [int(line.split()[1]) for line in (tmp_path / "histogram.txt").read_text().splitlines()]
    assert len(histogram) == 1024 and sum(histogram) == SAMPLES


def test_model_static_error_is_one_over_loop_gain(tmp_path):
    (tmp_path / "inputs.txt").write_text("0.59\n-0.17\n0.1\n")
    run_plusargs(tmp_path, *PLUSARGS_QUIET, "+dc_gain_db=60", "+beta=0.5", "+inputs=inputs.txt")
    rows = [line.split() for line in (tmp_path / "residues.txt").read_text().splitlines()]
    expected = [(0.58, 1), (0.26, -1), (0.2, 0)]
    for row, (ideal, code) in zip(rows, expected, strict=True):
        assert float(row[2]) == pytest.approx(ideal / (1 + 1 / 500), abs=1e-9)
        assert int(row[3]) == code


TONE_SAMPLES = 256
TONE_CYCLES = 125
TONE_AMPLITUDE = 0.566
TONE_FREQUENCY = TONE_CYCLES / TONE_SAMPLES / 100e-9
TONE_STEP = 0.1e-9


def tone_samples(tmp_path, *plusargs):
    """The input that the model sampled at each conversion of a continuous tone, from its residues."""
    run_plusargs(tmp_path, *PLUSARGS_QUIET, "+dc_gain_db=200", f"+samples={TONE_SAMPLES}",
                 f"+cycles={TONE_CYCLES}", f"+amplitude={TONE_AMPLITUDE}", "+phase=0.3", *plusargs)
    rows = model_bench.read_columns(tmp_path / "residues.txt")
    assert len(rows) == TONE_SAMPLES
    return numpy.array([(row[2] + row[3] * 0.6) / 2 for row in rows])


def harmonic(sampled, order):
    """Amplitude and phase of a harmonic of the tone in the sampled record."""
    spectrum_bins = numpy.fft.fft(sampled) / len(sampled) * 2
    index = (order * TONE_CYCLES) % TONE_SAMPLES
    value = spectrum_bins[index] if index <= TONE_SAMPLES // 2 else numpy.conj(spectrum_bins[TONE_SAMPLES - index])
    return abs(value), numpy.angle(value)


def track_table(tau0, tau2=0.0, points=13, step=0.05):
    """Plusargs of the model's tracking table for tau0 + tau2 v^2."""
    return [f"+track_step={step}"] + [f"+track_tau_{index}={tau0 + tau2 * (index * step) ** 2}"
                                      for index in range(points)]


def test_constant_tracking_delay_is_a_delay(tmp_path):
    """A level-independent time constant only delays the tone, by itself and half an input step."""
    plain = tone_samples(tmp_path)
    delayed = tone_samples(tmp_path, *track_table(1e-9, points=1))
    omega = 2 * math.pi * TONE_FREQUENCY
    (level, phase), (delayed_level, delayed_phase) = harmonic(plain, 1), harmonic(delayed, 1)
    assert (phase - delayed_phase) / omega == pytest.approx(1e-9, abs=5e-12)
    assert delayed_level == pytest.approx(level / math.sqrt(1 + (omega * 1e-9) ** 2), rel=1e-4)
    assert harmonic(delayed, 3)[0] / delayed_level < 1e-5


@pytest.mark.parametrize("tau2", [-200e-12, 200e-12])
def test_level_dependent_delay_sets_the_third_harmonic(tmp_path, tau2):
    """A delay tau0 + tau2 v^2 lags the tone by tau2 v^2 dv/dt, whose third harmonic is tau2 A^2 w / 4."""
    sampled = tone_samples(tmp_path, *track_table(0.7e-9, tau2))
    omega = 2 * math.pi * TONE_FREQUENCY
    fundamental, fundamental_phase = harmonic(sampled, 1)
    third, third_phase = harmonic(sampled, 3)
    assert third / fundamental == pytest.approx(abs(tau2) * TONE_AMPLITUDE**2 * omega / 4, rel=0.03)

    # the lag -tau2 v^2 dv/dt puts +tau2 A^3 w / 4 on cos 3wt, against a fundamental on sin wt
    turn = math.remainder(third_phase - 3 * fundamental_phase, 2 * math.pi)
    assert turn == pytest.approx(-math.copysign(math.pi / 2, tau2), abs=0.1)


def test_tracking_table_is_read_up_to_its_first_gap(tmp_path):
    """A table entry after a missing one is not read, so the table cannot take a stray point."""
    whole = tone_samples(tmp_path, *track_table(0.7e-9, -200e-12, points=2))
    gapped = tone_samples(tmp_path, *track_table(0.7e-9, -200e-12, points=2), "+track_tau_3=5e-9")
    assert numpy.array_equal(whole, gapped)


def test_held_input_is_sampled_whole_whatever_the_tracking(tmp_path):
    (tmp_path / "inputs.txt").write_text("0.59\n-0.4\n0.1\n")
    run_plusargs(tmp_path, *PLUSARGS_QUIET, "+dc_gain_db=200", "+inputs=inputs.txt",
                 *track_table(1e-9, -300e-12))
    rows = [line.split() for line in (tmp_path / "residues.txt").read_text().splitlines()]
    for row, (ideal, code) in zip(rows, [(0.58, 1), (-0.2, -1), (0.2, 0)], strict=True):
        assert float(row[2]) == pytest.approx(ideal, abs=1e-9)
        assert int(row[3]) == code


ARRAY = """.subckt cap_array sump sumn bsp bfp bsn bfn vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
{units}
Cw0 bsp sump 1.9e-14
.ends cap_array
"""


def array_netlist(tmp_path, units):
    lines = [f"X{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9"
             for index, (top, bottom) in enumerate(units, start=1)]
    path = tmp_path / "cells.spice"
    path.write_text(ARRAY.format(units="\n".join(lines)))
    return path


def test_array_units_are_known_by_their_plates(tmp_path):
    plates = [("sump", "bsp"), ("sump", "bfp"), ("sumn", "bsn"), ("sumn", "bfn")] * 4
    units = model_bench.array_units(array_netlist(tmp_path, plates))
    assert units[("s", "p")] == ["x1", "x5", "x9", "x13"]
    assert units[("f", "n")] == ["x4", "x8", "x12", "x16"]


def test_an_array_short_of_a_unit_fails(tmp_path):
    plates = [("sump", "bsp"), ("sump", "bfp"), ("sumn", "bsn"), ("sumn", "bfn")] * 4
    with pytest.raises(model_bench.BenchError):
        model_bench.array_units(array_netlist(tmp_path, plates[:-1]))
