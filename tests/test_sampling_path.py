import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sampling_path  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

def delay(level):
    return 750e-12 - 360e-12 * level**2 + 430e-12 * level**4 - 120e-12 * level**6


def test_table_holds_the_delay_at_each_step():
    table = sampling_path.delay_table([(level, delay(level)) for level in sampling_path.INPUT_LEVELS])
    assert table["track_step"] == sampling_path.TRACK_STEP
    assert len(table) == sampling_path.TRACK_POINTS + 1
    for index in range(sampling_path.TRACK_POINTS):
        assert table[f"track_tau_{index}"] == pytest.approx(delay(index * sampling_path.TRACK_STEP), rel=1e-12)


def test_table_takes_the_mean_of_both_signs():
    delays = [(level, delay(level) + (1e-12 if level > 0 else 0.0)) for level in sampling_path.INPUT_LEVELS]
    table = sampling_path.delay_table(delays)
    assert table["track_tau_4"] == pytest.approx(delay(0.2) + 0.5e-12, rel=1e-12)
    assert table["track_tau_0"] == pytest.approx(delay(0.0), rel=1e-12)


def test_halves_that_differ_fail():
    delays = [(level, delay(level) + (3e-12 if level == 0.4 else 0.0)) for level in sampling_path.INPUT_LEVELS]
    with pytest.raises(MeasureError, match="halves"):
        sampling_path.delay_table(delays)


@pytest.mark.parametrize("drop", [0.0, 0.35, -0.6])
def test_a_missing_level_fails(drop):
    delays = [(level, delay(level)) for level in sampling_path.INPUT_LEVELS if level != drop]
    with pytest.raises(MeasureError):
        sampling_path.delay_table(delays)


def test_a_negative_delay_fails():
    delays = [(level, -delay(level) if abs(level) == 0.5 else delay(level)) for level in sampling_path.INPUT_LEVELS]
    with pytest.raises(MeasureError):
        sampling_path.delay_table(delays)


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
    assert dict(delays)[0.0] == pytest.approx(750e-12)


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
