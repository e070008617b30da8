import bisect

from .settle import value_at
from .waveform import MeasureError, read_columns

# the amplification phase counts as settled once the residue is within 1% of its final value,
# or within 1 mV where 1% of a small residue would leave no settled part at all
SETTLED_SHARE = 0.01
SETTLED_FLOOR = 1e-3


def high_spans(time, clock, level):
    """(rise, fall) of every whole interval in which clock lies above level."""
    spans, rise = [], None
    for index in range(1, len(time)):
        before, after = clock[index - 1] - level, clock[index] - level
        if before <= 0 < after or before > 0 >= after:
            t0, t1 = time[index - 1], time[index]
            crossing = t0 + (t1 - t0) * before / (before - after)
            if after > 0:
                rise = crossing
            elif rise is not None:
                spans.append((rise, crossing))
                rise = None
    return spans


def settled_from(time, residue, rise, fall):
    """First instant of the phase after which the residue stays within the settled band of its
    value at the phase's end; the rise itself where the residue never leaves the band."""
    if not fall > rise:
        raise MeasureError("the phase ends before it starts")
    final = value_at(time, residue, fall)
    band = max(SETTLED_SHARE * abs(final), SETTLED_FLOOR)
    first = bisect.bisect_right(time, rise)
    last = bisect.bisect_left(time, fall)
    points = [(rise, value_at(time, residue, rise))] + list(zip(time[first:last], residue[first:last]))
    outside = [index for index, (_, level) in enumerate(points) if abs(level - final) > band]
    if not outside:
        return rise
    index = outside[-1]
    if index == len(points) - 1:
        raise MeasureError(f"the residue has not settled by the end of the phase at {fall:.4g} s")
    (t0, v0), (t1, v1) = points[index], points[index + 1]
    edge = final + band if v0 > final else final - band
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1


def extreme(time, value, start, end):
    """Largest and smallest value over [start, end], the ends interpolated."""
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    inside = [value_at(time, value, start), value_at(time, value, end)] + list(value[first:last])
    return max(inside), min(inside)


class Phases:
    """The windows of a clocked run, from the first phase that starts at or after begin: the
    settled and slewing parts of each amplification phase, and of each sampling phase the part
    after the output short has collapsed the last residue (settled_sampling) and the part before
    it (reset)."""

    def __init__(self, time, residue, phi1, phi2, supply, begin=0.0):
        half = supply / 2
        self.amplification = [span for span in high_spans(time, phi2, half) if span[0] >= begin]
        self.sampling = [span for span in high_spans(time, phi1, half) if span[0] >= begin]
        if not self.amplification or not self.sampling:
            raise MeasureError("the run holds no whole amplification and sampling phase after its start")
        self.settled = []
        self.slewing = []
        for rise, fall in self.amplification:
            settled = settled_from(time, residue, rise, fall)
            self.settled.append((settled, fall))
            self.slewing.append((rise, settled))
        self.settled_sampling = []
        self.reset = []
        for rise, fall in self.sampling:
            settled = settled_from(time, residue, rise, fall)
            self.settled_sampling.append((settled, fall))
            self.reset.append((rise, settled))

    def worst(self, time, value, windows):
        """Largest |value| over the windows."""
        found = 0.0
        for start, end in windows:
            if end <= start:
                continue
            high, low = extreme(time, value, start, end)
            found = max(found, abs(high), abs(low))
        return found

    def lowest(self, time, value, windows):
        """Smallest value over the windows."""
        found = None
        for start, end in windows:
            if end <= start:
                continue
            low = extreme(time, value, start, end)[1]
            found = low if found is None else min(found, low)
        if found is None:
            raise MeasureError("no window to read")
        return found


def read_levels(path, names):
    """Columns of a wrdata file whose vectors are named in order, as {name: values} and the time."""
    rows = read_columns(path)
    if len(rows[0]) != 2 * len(names):
        raise MeasureError(f"{path}: {len(rows[0])} columns where {len(names)} vectors need {2 * len(names)}")
    time = [row[0] for row in rows]
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise MeasureError(f"{path}: time falls at sample {index}")
    return time, {name: [row[2 * column + 1] for row in rows] for column, name in enumerate(names)}
