import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_columns(path):
    """Rows of floats from an ngspice wrdata file (x y pairs per vector)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns where the file has {len(rows[0])}")
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return rows


def trace(path, column=1):
    """Time and one value column; time must rise."""
    rows = read_columns(path)
    if column >= len(rows[0]):
        raise MeasureError(f"{path}: no column {column}")
    time = [row[0] for row in rows]
    value = [row[column] for row in rows]
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise MeasureError(f"{path}: time falls at sample {index}")
    return time, value


def read_figures(path):
    """The 'name = number' lines of an ngspice log, the last value of each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        name = parts[0].strip().lower()
        words = parts[1].split()
        if not name.replace("_", "").isalnum() or not words:
            continue
        try:
            figures[name] = float(words[0])
        except ValueError:
            if words[0].lower() == "failed":
                figures[name] = math.nan
    return figures
