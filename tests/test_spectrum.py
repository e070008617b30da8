import importlib.util
import math
import subprocess
from pathlib import Path

import numpy
import pytest

from measure import spectrum
from measure.waveform import MeasureError

SAMPLES = 4096
CYCLES = 1993


def tone(bits, level_db=0.0, spurs=(), phase=0.3):
    """Codes of a coherent sine at level_db below full scale, with (bin, dBc) spurs added before quantising."""
    half = 2 ** (bits - 1)
    amplitude = (half - 0.5) * 10 ** (level_db / 20)
    index = numpy.arange(SAMPLES)
    value = amplitude * numpy.sin(2 * math.pi * CYCLES * index / SAMPLES + phase)
    for spur_bin, dbc in spurs:
        value += amplitude * 10 ** (dbc / 20) * numpy.sin(2 * math.pi * spur_bin * index / SAMPLES + 1.1)
    return numpy.clip(numpy.floor(value + half), 0, 2 * half - 1).astype(int).tolist()


def write(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def run(capsys, *argv):
    status = spectrum.main([str(word) for word in argv])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def test_ideal_ten_bit_sndr():
    figures = spectrum.analyse(tone(10), CYCLES, 10)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert figures["enob"] == pytest.approx(10, abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(0, abs=0.05)
    assert figures["signal_bin"] == CYCLES


def test_sndr_follows_the_tone_level():
    figures = spectrum.analyse(tone(10, -6.0), CYCLES, 10)
    assert figures["sndr_db"] == pytest.approx(61.96 - 6.0, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-6.0, abs=0.05)


def test_added_harmonic_sets_sfdr():
    third = (3 * CYCLES) % SAMPLES
    figures = spectrum.analyse(tone(16, -1.0, spurs=[(third, -70)]), CYCLES, 16)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.5)
    assert figures["thd_db"] == pytest.approx(-70, abs=0.5)
    assert figures["spur_bin"] == spectrum.folded(3 * CYCLES, SAMPLES)


def test_harmonic_counts_as_distortion_not_noise():
    second = spectrum.folded(2 * CYCLES, SAMPLES)
    clean = spectrum.analyse(tone(16, -1.0), CYCLES)
    distorted = spectrum.analyse(tone(16, -1.0, spurs=[(second, -60)]), CYCLES)
    assert distorted["snr_db"] == pytest.approx(clean["snr_db"], abs=0.5)
    assert distorted["sndr_db"] == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("spurs", [[(301, -75), (1201, -68)], [(301, -68), (1201, -75)]])
def test_worst_spur_wins_in_either_order(spurs):
    figures = spectrum.analyse(tone(16, -1.0, spurs=spurs), CYCLES, 16)
    worst_bin = max(spurs, key=lambda spur: spur[1])[0]
    assert figures["sfdr_db"] == pytest.approx(68, abs=0.5)
    assert figures["spur_bin"] == worst_bin


def test_tone_bin_is_checked():
    with pytest.raises(MeasureError):
        spectrum.analyse(tone(10), CYCLES + 2)


def test_aliased_cycles_name_the_same_bin():
    figures = spectrum.analyse(tone(10), SAMPLES - CYCLES)
    assert figures["signal_bin"] == CYCLES


def test_command_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "codes.txt", tone(10, -0.5))
    status, figures = run(capsys, path, "--cycles", CYCLES, "--bits", 10)
    assert status == 0
    assert figures["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.05)
    assert "sfdr_db" in figures


@pytest.mark.parametrize(
    "content",
    [None, "", "\n\n", "512\n" * 10, "".join(f"{code}\n" for code in tone(10)[:2000]) + "51x\n", "1.5e2\n" * 100],
    ids=["missing", "empty", "blank", "short", "garbled", "not_integers"],
)
def test_bad_code_file_fails(tmp_path, capsys, content):
    path = tmp_path / "codes.txt"
    if content is not None:
        path.write_text(content)
    status, figures = run(capsys, path, "--cycles", CYCLES)
    assert status != 0
    assert figures == {}


def test_constant_record_fails(tmp_path, capsys):
    path = write(tmp_path / "codes.txt", [512] * SAMPLES)
    status, figures = run(capsys, path)
    assert status != 0
    assert figures == {}


def run_model(tmp_path, *plusargs):
    root = Path(__file__).resolve().parent.parent
    binary = tmp_path / "model_tb.vvp"
    sources = [str(root / "model" / name) for name in ("pulsett_stage.sv", "ideal_backend.sv", "model_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary), *sources], check=True)
    subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=tmp_path, check=True, stdout=subprocess.DEVNULL)


QUIET = ("+ktc_noise=0", "+amp_noise=0", "+hold_noise=0", "+doublet_share=0", "+tau=0.5e-9")


def test_model_with_an_ideal_stage_is_an_ideal_converter(tmp_path):
    run_model(tmp_path, *QUIET, "+dc_gain_db=200", "+offset_high=0.1", "+offset_low=-0.1")
    figures = spectrum.analyse(spectrum.read_codes(tmp_path / "codes.txt"), CYCLES, 10)
    assert figures["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.2)
    histogram = [int(line.split()[1]) for line in (tmp_path / "histogram.txt").read_text().splitlines()]
    assert len(histogram) == 1024 and sum(histogram) == SAMPLES


def test_model_static_error_is_one_over_loop_gain(tmp_path):
    (tmp_path / "inputs.txt").write_text("0.59\n-0.17\n0.1\n")
    run_model(tmp_path, *QUIET, "+dc_gain_db=60", "+beta=0.5", "+inputs=inputs.txt")
    rows = [line.split() for line in (tmp_path / "residues.txt").read_text().splitlines()]
    expected = [(0.58, 1), (0.26, -1), (0.2, 0)]
    for row, (ideal, code) in zip(rows, expected, strict=True):
        assert float(row[2]) == pytest.approx(ideal / (1 + 1 / 500), abs=1e-9)
        assert int(row[3]) == code


def test_two_pole_fit_recovers_known_settling():
    bench = load_bench()
    time = numpy.linspace(0, 240e-9, 4800)
    error = 0.05 * numpy.exp(-time / 2e-9) - 0.002 * numpy.exp(-time / 12e-9)
    fast, tau, slow, doublet = bench.fit_two_poles(time, error, 5e-5)
    assert tau == pytest.approx(2e-9, rel=0.02)
    assert doublet == pytest.approx(12e-9, rel=0.02)
    assert fast == pytest.approx(0.05, rel=0.02)
    assert slow == pytest.approx(-0.002, rel=0.05)


def load_bench():
    path = Path(__file__).resolve().parent.parent / "scripts" / "model_bench.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
