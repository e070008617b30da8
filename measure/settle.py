import argparse
import bisect
import sys

from .waveform import MeasureError, read_figures, trace

SETTLED_SHARE = 0.8


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    index = bisect.bisect_left(time, at)
    if time[index] == at or index == 0:
        return value[index]
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def settling_time(time, value, start, end, tolerance):
    """Time from start after which value stays within tolerance of its value at end.

    The final value is the one at end, so the step must settle within the first 80% of the
    window. A waveform that never leaves the band is no step, and raises.
    """
    if not end > start:
        raise MeasureError("the window ends before it starts")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    final = value_at(time, value, end)
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    points = [(start, value_at(time, value, start))] + list(zip(time[first:last], value[first:last]))
    outside = [index for index, (_, level) in enumerate(points) if abs(level - final) > tolerance]
    if not outside:
        raise MeasureError("the waveform never leaves the tolerance band, so it holds no step")
    index = outside[-1]
    if index == len(points) - 1:
        raise MeasureError("the waveform has not settled by the end of the window")

    # crossing of the band edge between the last sample outside and the next
    (t0, v0), (t1, v1) = points[index], points[index + 1]
    edge = final + tolerance if v0 > final else final - tolerance
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1

    # a final value read just after the crossing is no final value
    if crossing - start > SETTLED_SHARE * (end - start):
        raise MeasureError("the waveform has not settled within the first part of the window")
    return crossing - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling time of the steps in a waveform")
    parser.add_argument("waveform", help="wrdata file: time and the differential output")
    parser.add_argument("log", help="ngspice log with step<N>_start and step<N>_end")
    parser.add_argument("--tolerance", type=float, required=True, help="band in volts")
    parser.add_argument("--steps", type=int, required=True, help="how many steps the log names")
    arguments = parser.parse_args(argv)
    try:
        time, value = trace(arguments.waveform)
        figures = read_figures(arguments.log)
        times = []
        for step in range(1, arguments.steps + 1):
            try:
                start, end = figures[f"step{step}_start"], figures[f"step{step}_end"]
            except KeyError as missing:
                raise MeasureError(f"{arguments.log}: no {missing.args[0]}") from None
            settle = settling_time(time, value, start, end, arguments.tolerance)
            final = value_at(time, value, end)
            print(f"step{step}_settle_ns = {settle * 1e9:.4f}")
            print(f"step{step}_final_v = {final:.6f}")
            times.append(settle)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {max(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
