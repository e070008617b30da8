import math

import pytest

from measure import settle
from measure.waveform import MeasureError

TAU = 2e-9
STEP = 0.58
BAND = 0.6e-3


def exponential(start, stop, step, tau, begin, base=0.0, dt=10e-12):
    time, value = [], []
    count = int(round((stop - start) / dt))
    for index in range(count + 1):
        t = start + index * dt
        level = base if t < begin else base + step * (1 - math.exp(-(t - begin) / tau))
        time.append(t)
        value.append(level)
    return time, value


def write(path, time, value):
    path.write_text("".join(f" {t:.12e}  {v:.12e}\n" for t, v in zip(time, value)))


def test_exponential_known_answer():
    time, value = exponential(0, 100e-9, STEP, TAU, 0)
    measured = settle.settling_time(time, value, 0, 100e-9, BAND)
    assert measured == pytest.approx(TAU * math.log(STEP / BAND), abs=0.02e-9)


def test_falling_step_gives_the_same_time():
    time, value = exponential(0, 100e-9, -STEP, TAU, 0)
    measured = settle.settling_time(time, value, 0, 100e-9, BAND)
    assert measured == pytest.approx(TAU * math.log(STEP / BAND), abs=0.02e-9)


def test_time_counts_from_the_window_start():
    time, value = exponential(0, 200e-9, STEP, TAU, 50e-9)
    measured = settle.settling_time(time, value, 50e-9, 190e-9, BAND)
    assert measured == pytest.approx(TAU * math.log(STEP / BAND), abs=0.02e-9)


def test_ringing_step_matches_a_dense_evaluation():
    tau, omega = 3e-9, 2 * math.pi * 500e6

    def level(t):
        return STEP * (1 - math.exp(-t / tau) * math.cos(omega * t))

    dense = [index * 1e-12 for index in range(80001)]
    expected = max(t for t in dense if abs(level(t) - STEP) > BAND)
    time = [index * 20e-12 for index in range(4001)]
    measured = settle.settling_time(time, [level(t) for t in time], 0, 80e-9, BAND)
    assert measured == pytest.approx(expected, abs=0.03e-9)
    assert measured > tau * math.log(STEP / BAND) * 0.9


def test_flat_waveform_is_no_step():
    time = [index * 1e-9 for index in range(100)]
    with pytest.raises(MeasureError):
        settle.settling_time(time, [0.3] * 100, 0, 90e-9, BAND)


def test_unsettled_waveform_fails():
    time, value = exponential(0, 20e-9, STEP, 10e-9, 0)
    with pytest.raises(MeasureError):
        settle.settling_time(time, value, 0, 20e-9, BAND)


def two_step_files(tmp_path, order):
    first, second = exponential(0, 300e-9, STEP, TAU, 50e-9)
    _, slow = exponential(0, 300e-9, -2 * STEP, 2 * TAU, 150e-9)
    value = [a + b for a, b in zip(second, slow)]
    write(tmp_path / "wave.txt", first, value)
    windows = {"fast": (50e-9, 140e-9), "slow": (150e-9, 290e-9)}
    lines = []
    for number, name in enumerate(order, 1):
        lines += [f"step{number}_start = {windows[name][0]:.6e}", f"step{number}_end = {windows[name][1]:.6e}"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return [str(tmp_path / "wave.txt"), str(tmp_path / "run.log"), "--tolerance", str(BAND), "--steps", "2"]


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_step_in_either_order(tmp_path, capsys, order):
    assert settle.main(two_step_files(tmp_path, order)) == 0
    printed = capsys.readouterr().out
    worst = float(next(line for line in printed.splitlines() if line.startswith("settle_ns = ")).split()[2])
    assert worst == pytest.approx(2 * TAU * math.log(2 * STEP / BAND) * 1e9, abs=0.05)


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("step1_start = 0\nstep1_end = 1e-8\n")
    assert settle.main([str(tmp_path / "none.txt"), str(tmp_path / "run.log"), "--tolerance", "1e-3", "--steps", "1"]) == 1


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text(" 0 0\n 1e-9 0.1\n 2e-9 zz\n")
    (tmp_path / "run.log").write_text("step1_start = 0\nstep1_end = 2e-9\n")
    assert settle.main([str(tmp_path / "wave.txt"), str(tmp_path / "run.log"), "--tolerance", "1e-3", "--steps", "1"]) == 1


def test_missing_step_figure_fails(tmp_path):
    time, value = exponential(0, 100e-9, STEP, TAU, 0)
    write(tmp_path / "wave.txt", time, value)
    (tmp_path / "run.log").write_text("step1_start = 0\n")
    assert settle.main([str(tmp_path / "wave.txt"), str(tmp_path / "run.log"), "--tolerance", str(BAND), "--steps", "1"]) == 1
