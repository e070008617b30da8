import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sampling_path  # noqa: E402
import track_harmonics  # noqa: E402

AMPLITUDE = 0.6
FREQUENCY = 4.866e6


def table_of(delay):
    delays = [(level, delay(abs(level))) for level in sampling_path.INPUT_LEVELS]
    return sampling_path.delay_table(delays)


def test_constant_delay_adds_no_harmonic():
    harmonics = track_harmonics.lag_harmonics(table_of(lambda level: 700e-12), AMPLITUDE, FREQUENCY)
    assert harmonics[3] < -200
    assert harmonics[5] < -200


def test_square_law_delay_gives_a_quarter_of_its_fall():
    # a delay that falls by dtau from mid-scale to the peaks puts dtau w / 4 on the third harmonic
    fall = 60e-12
    table = table_of(lambda level: 700e-12 - fall * (level / AMPLITUDE) ** 2)
    harmonics = track_harmonics.lag_harmonics(table, AMPLITUDE, FREQUENCY)
    expected = 20 * math.log10(fall * 2 * math.pi * FREQUENCY / 4)
    assert harmonics[3] == pytest.approx(expected, abs=0.2)
    assert harmonics[5] < harmonics[3] - 30
