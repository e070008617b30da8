import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sampling_path  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TAU = {"track_tau": 750e-12, "track_tau2": -360e-12, "track_tau4": 430e-12, "track_tau6": -120e-12}


def delay(level, tau=TAU):
    square = level * level
    return tau["track_tau"] + square * (tau["track_tau2"] + square * (tau["track_tau4"] + square * tau["track_tau6"]))


def test_fit_recovers_a_known_delay():
    fitted, misfit = sampling_path.fit_delay([(level, delay(level)) for level in sampling_path.INPUT_LEVELS])
    for name, value in TAU.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-18)
    assert misfit < 1e-15


def test_halves_that_differ_fail():
    delays = [(level, delay(level) + (3e-12 if level == 0.4 else 0.0)) for level in sampling_path.INPUT_LEVELS]
    with pytest.raises(MeasureError, match="halves"):
        sampling_path.fit_delay(delays)


def test_a_delay_off_the_polynomial_fails():
    delays = [(level, delay(level) + (10e-12 if abs(level) == 0.3 else 0.0)) for level in sampling_path.INPUT_LEVELS]
    with pytest.raises(MeasureError, match="misfit"):
        sampling_path.fit_delay(delays)


def test_too_few_levels_fail():
    with pytest.raises(MeasureError):
        sampling_path.fit_delay([(level, delay(level)) for level in (-0.2, 0.0, 0.2)])


def log_text(bottom_shift=0.0, top=1e-9, skip=None, garble=None):
    lines = []
    for index, level in enumerate(sampling_path.INPUT_LEVELS):
        values = {"level": f"{level:g}", "bottom": f"{level + bottom_shift:.6g}", "top": f"{top:g}",
                  "delay": f"{delay(level):.6g}"}
        for part, value in values.items():
            name = f"{part}_{index}"
            if name == skip:
                continue
            lines.append(f"{name} = {'x' + value if name == garble else value}")
    return "\n".join(lines) + "\n"


def test_log_is_read_level_by_level(tmp_path):
    path = tmp_path / "model_path.log"
    path.write_text(log_text())
    delays = sampling_path.read_delays(path)
    assert [level for level, _ in delays] == list(sampling_path.INPUT_LEVELS)
    assert delays[6][1] == pytest.approx(750e-12)


@pytest.mark.parametrize("broken", [{"skip": "delay_3"}, {"garble": "delay_5"}, {"bottom_shift": 5e-3},
                                    {"top": 50e-3}], ids=["missing", "garbled", "bottom_off", "top_off"])
def test_a_broken_log_fails(tmp_path, broken):
    path = tmp_path / "model_path.log"
    path.write_text(log_text(**broken))
    with pytest.raises(MeasureError):
        sampling_path.read_delays(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampling_path.read_delays(tmp_path / "none.log")
