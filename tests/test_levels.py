import math

import pytest

from measure import levels
from measure.waveform import MeasureError

SUPPLY = 1.8
PERIOD = 100e-9
TAU = 2e-9
STEP = 0.5


def clocked_run(periods=3, slew_cm=0.0, settled_cm=0.0, sampling_cm=0.0, dt=50e-12, step=STEP, reset_cm=0.0):
    """Phases as the stage bench drives them; the residue settles exponentially in each phi2, and
    the common mode holds slew_cm until the residue is within 1%, then settled_cm, and
    sampling_cm in phi1."""
    settle_at = TAU * math.log(100)
    rows = []
    for index in range(int(periods * PERIOD / dt) + 1):
        t = index * dt
        into = t % PERIOD
        phi1 = SUPPLY if 1e-9 <= into < 47e-9 else 0.0
        phi2 = SUPPLY if 51e-9 <= into < 97e-9 else 0.0
        if into < 50.5e-9:
            # the output short collapses the last residue over the first nanoseconds of phi1
            last = step if t >= PERIOD else 0.0
            dout = last * math.exp(-into / TAU) if last else 0.0
            shorted = abs(dout) > 1.5e-3
            cm = reset_cm if phi1 and shorted else sampling_cm if phi1 else 0.0
        else:
            since = into - 50.5e-9
            dout = step * (1 - math.exp(-since / TAU))
            cm = slew_cm if since < settle_at - 0.2e-9 else settled_cm if phi2 else 0.0
        rows.append((t, dout, 0.9 + cm, 0.9, phi1, phi2, SUPPLY))
    return rows


def write_levels(path, rows):
    path.write_text("".join(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n" for row in rows))


def vectors(rows):
    time = [row[0] for row in rows]
    return time, [row[1] for row in rows], [row[4] for row in rows], [row[5] for row in rows]


def test_high_spans_find_each_whole_phase():
    time, _, phi1, phi2 = vectors(clocked_run())
    spans = levels.high_spans(time, phi2, SUPPLY / 2)
    assert len(spans) == 3
    assert spans[0][0] == pytest.approx(51e-9, abs=0.1e-9)
    assert spans[0][1] == pytest.approx(97e-9, abs=0.1e-9)


def test_settled_instant_known_answer():
    time, dout, phi1, phi2 = vectors(clocked_run())
    settled = levels.settled_from(time, dout, 51e-9, 97e-9)
    assert settled == pytest.approx(50.5e-9 + TAU * math.log(100), abs=0.05e-9)


@pytest.mark.parametrize("step", [STEP, -STEP])
def test_falling_residue_gives_the_same_instant(step):
    rows = clocked_run(step=step)
    time, dout, _, _ = vectors(rows)
    assert levels.settled_from(time, dout, 51e-9, 97e-9) == pytest.approx(50.5e-9 + TAU * math.log(100), abs=0.05e-9)


def test_residue_within_band_throughout_is_settled_from_the_rise():
    rows = clocked_run(step=0.5e-3)
    time, dout, _, _ = vectors(rows)
    assert levels.settled_from(time, dout, 51e-9, 97e-9) == 51e-9


def test_unsettled_residue_fails():
    time = [index * 1e-9 for index in range(101)]
    ringing = [0.5 + 0.1 * (-1) ** index for index in range(101)]
    with pytest.raises(MeasureError):
        levels.settled_from(time, ringing, 0.0, 99.5e-9)


@pytest.mark.parametrize("order", [(0.03, -0.05), (-0.05, 0.03)])
def test_worst_takes_the_larger_magnitude_in_either_order(order):
    rows = clocked_run(settled_cm=order[0], sampling_cm=order[1])
    time, dout, phi1, phi2 = vectors(rows)
    phases = levels.Phases(time, dout, phi1, phi2, SUPPLY)
    error = [row[2] - row[3] for row in rows]
    assert phases.worst(time, error, phases.settled) == pytest.approx(abs(order[0]), abs=1e-9)
    assert phases.worst(time, error, phases.sampling) == pytest.approx(abs(order[1]), abs=1e-9)


def test_slewing_excursion_stays_out_of_the_settled_window():
    rows = clocked_run(slew_cm=0.2, settled_cm=0.01)
    time, dout, phi1, phi2 = vectors(rows)
    phases = levels.Phases(time, dout, phi1, phi2, SUPPLY)
    error = [row[2] - row[3] for row in rows]
    assert phases.worst(time, error, phases.settled) == pytest.approx(0.01, abs=1e-9)
    assert phases.worst(time, error, phases.slewing) == pytest.approx(0.2, abs=1e-9)


def test_begin_leaves_earlier_phases_out():
    rows = clocked_run()
    time, dout, phi1, phi2 = vectors(rows)
    phases = levels.Phases(time, dout, phi1, phi2, SUPPLY, begin=150e-9)
    assert len(phases.amplification) == 2
    assert phases.amplification[0][0] == pytest.approx(151e-9, abs=0.1e-9)
    with pytest.raises(MeasureError):
        levels.Phases(time, dout, phi1, phi2, SUPPLY, begin=260e-9)


def test_lowest_over_windows():
    time = [index * 1e-9 for index in range(11)]
    value = [0.3, 0.2, 0.25, 0.1, 0.3, 0.3, 0.05, 0.3, 0.3, 0.3, 0.3]
    phases = object.__new__(levels.Phases)
    assert levels.Phases.lowest(phases, time, value, [(0.0, 4e-9)]) == pytest.approx(0.1)
    assert levels.Phases.lowest(phases, time, value, [(4e-9, 5e-9), (0.0, 2e-9)]) == pytest.approx(0.2)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasureError):
        levels.read_levels(path, ("a", "b", "c"))


def test_output_short_transient_is_read_as_reset():
    rows = clocked_run(reset_cm=0.3, sampling_cm=0.02)
    time, dout, phi1, phi2 = vectors(rows)
    phases = levels.Phases(time, dout, phi1, phi2, SUPPLY)
    error = [row[2] - row[3] for row in rows]
    assert phases.worst(time, error, phases.settled_sampling) == pytest.approx(0.02, abs=1e-9)
    assert phases.worst(time, error, phases.reset) == pytest.approx(0.3, abs=1e-9)
    assert phases.settled_sampling[1][0] == pytest.approx(100e-9 + TAU * math.log(STEP / 1e-3), abs=0.1e-9)
