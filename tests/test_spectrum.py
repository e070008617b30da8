import math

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
    assert figures["hd3_db"] == pytest.approx(-70, abs=0.5)
    assert figures["spur_bin"] == spectrum.folded(3 * CYCLES, SAMPLES)


@pytest.mark.parametrize("order, hd3", [(3, -66), (2, None)])
def test_third_harmonic_of_a_near_nyquist_tone(order, hd3):
    """31 cycles in 64 samples: the third harmonic folds to bin 29 and the second to bin 2."""
    index = numpy.arange(64)
    value = 0.5 * numpy.sin(2 * math.pi * 31 * index / 64 + 0.3)
    value += 0.5 * 10 ** (-66 / 20) * numpy.sin(2 * math.pi * order * 31 * index / 64 + 1.1)
    codes = numpy.round(value * 2**20).astype(int).tolist()
    figures = spectrum.analyse(codes, 31)
    assert figures["spur_bin"] == (29 if order == 3 else 2)
    if hd3 is None:
        assert figures["hd3_db"] < -100
    else:
        assert figures["hd3_db"] == pytest.approx(hd3, abs=0.1)


def test_stage_codes_join_the_decision_and_the_backend():
    vref = 0.6
    conversions = [(0.0, 0), (0.0, 1), (0.0, -1), (-vref, 0), (vref, 0), (0.3, -1), (-0.7, 1)]
    assert spectrum.stage_codes(conversions, vref, 9) == [512, 768, 256, 256, 767, 384, 512]
    assert spectrum.stage_codes([(0.3, -1)], vref, 16) == [3 * 2**14]


@pytest.mark.parametrize("conversion", [(0.1, 2), (0.1, None), (math.nan, 0)])
def test_stage_codes_refuse_a_bad_conversion(conversion):
    with pytest.raises(MeasureError):
        spectrum.stage_codes([(0.0, 0), conversion], 0.6, 9)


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
