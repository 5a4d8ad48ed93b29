# Waveform records and window math

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Record(dict):
    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path


def read_wrdata(path, axis="time"):
    # AC records from wrdata start with frequency instead of time
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [(number, line) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # parse header
    names = [name.lower() for name in lines[0][1].split()]
    if names[0] != axis:
        raise MeasureError(f"{path}: header must start with '{axis}', found '{names[0]}'")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: repeated column names {', '.join(duplicates)}")
    numbers = [number for number, _ in lines[1:]]
    rows = [line for _, line in lines[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path}: needs at least 2 data rows, found {len(rows)}")

    # parse rows
    try:
        table = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError:
        table = None
    if table is None or table.ndim != 2 or table.shape[1] != len(names):
        locate_bad_row(path, numbers, rows, len(names))
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: line {numbers[row]} holds a non-finite value in '{names[column]}'")

    # check the axis
    time = table[:, 0]
    steps = np.diff(time)
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}: {axis} runs backwards at line {numbers[row]}")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: record spans no {axis}")

    return Record(path, {name: table[:, index].copy() for index, name in enumerate(names)})


def locate_bad_row(path, numbers, rows, width):
    for number, row in zip(numbers, rows):
        fields = row.split()
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} of {width} fields")
        try:
            list(map(float, fields))
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {row.strip()[:80]}") from None
    raise MeasureError(f"{path}: rows cannot be read as a table")


def bare(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def trace(record, name):
    for candidate in (name.lower(), bare(name), f"v({bare(name)})"):
        if candidate in record:
            return record[candidate]
    raise MeasureError(f"{getattr(record, 'path', 'record')}: no column '{name}' (has: {listing(record)})")


def has_trace(record, name):
    return any(candidate in record for candidate in (name.lower(), bare(name), f"v({bare(name)})"))


def listing(record):
    return " ".join(name for name in record if name != "time")


def combined_names(plus, minus):
    return f"v({bare(plus)})-v({bare(minus)})", f"{bare(plus)}-{bare(minus)}"


def has_differential(record, plus, minus):
    if has_trace(record, plus) and has_trace(record, minus):
        return True
    return any(name in record for name in combined_names(plus, minus))


def differential(record, plus, minus):
    if has_trace(record, plus) and has_trace(record, minus):
        return trace(record, plus) - trace(record, minus)

    # A bench can also write the difference as one expression column.
    combined = combined_names(plus, minus)
    for name in combined:
        if name in record:
            return record[name]
    missing = minus if has_trace(record, plus) else plus
    raise MeasureError(f"{getattr(record, 'path', 'record')}: no column '{missing}' "
                       f"nor '{combined[0]}' (has: {listing(record)})")


def common_mode(record, plus, minus):
    return (trace(record, plus) + trace(record, minus)) / 2


def check_window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window from {start:.6g} s to {stop:.6g} s")

    # Allow a rounding slack on the ends because wrdata prints time with a finite number of digits.
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"record from {time[0]:.6g} s to {time[-1]:.6g} s does not cover "
            f"the window {start:.6g} s to {stop:.6g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 3:
        raise MeasureError(f"only {inside} samples inside the window {start:.6g} s to {stop:.6g} s")


def clip(time, values, start, stop):
    check_window(time, start, stop)
    inner = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inner], [stop]))
    window_values = np.concatenate(([edges[0]], values[inner], [edges[1]]))
    return window_time, window_values


def mean(time, values, start, stop):
    window_time, window_values = clip(time, values, start, stop)
    return float(np.trapezoid(window_values, window_time) / (stop - start))


def resample(time, values, start, stop, count):
    check_window(time, start, stop)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def fit_sine(time, values, start, stop, frequency):
    window_time, window_values = clip(time, values, start, stop)

    # weight samples by trapezoid rule
    steps = np.diff(window_time)
    weights = np.zeros_like(window_time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2

    # fit offset, cosine and sine
    angle = 2 * math.pi * frequency * (window_time - start)
    basis = np.column_stack((np.ones_like(angle), np.cos(angle), np.sin(angle)))
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], window_values * root, rcond=None)
    offset, cosine, sine = solution
    return float(math.hypot(cosine, sine)), float(math.atan2(-sine, cosine)), float(offset)


def largest_step(time, start, stop):
    return float(np.max(np.diff(time[(time >= start) & (time <= stop)])))


def progress(text):
    print(text, flush=True)


def run_script(main, argv=None):
    try:
        figures = main(argv)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out non-finite ({value})")
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}", flush=True)
    return 0
