"""Reading ngspice wrdata tables and finding clock edges."""

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with # are comments. Returns a dict of numpy arrays keyed by the requested column names.
    Any line that is not all numbers, a short row, a missing column or a
    non-finite value is an error, never a skipped line.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    names = [name.lower() for name in lines[0]]
    width = len(names)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not finite")
        rows.append(values)
    data = np.array(rows)

    table = {}
    for column in columns:
        key = column.lower()
        if key not in names:
            raise MeasurementError(f"{path}: no column {column}")
        table[column] = data[:, names.index(key)]
    if np.any(np.diff(table[columns[0]]) < 0):
        raise MeasurementError(f"{path}: {columns[0]} is not monotonic")
    return table


def crossings(time, signal, level, rising):
    """Times at which signal crosses level, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"t = {when:.4g} s lies outside the record")
    return float(np.interp(when, time, signal))


HOLD_MARGIN = 0.5e-9


def cycles(time, p1e, p2, after=0.0):
    """Sampling instant, amplify start and hold instant of every whole cycle.

    The sampling instant is p1e falling through half its swing, amplify
    starts when p2 rises through it, and the residue is held 0.5 ns before
    p2 falls through it. Cycles without a following amplify are dropped,
    and so are edges before `after`, where the supply is still ramping and
    the phases are not yet whole.
    """
    half = 0.5 * (np.max(p2) + np.min(p2))
    if np.max(p2) - np.min(p2) < 0.5 or np.max(p1e) - np.min(p1e) < 0.5:
        raise MeasurementError("p1e or p2 does not switch")
    samples = crossings(time, p1e, half, rising=False)
    starts = crossings(time, p2, half, rising=True)
    ends = crossings(time, p2, half, rising=False)
    samples, starts, ends = samples[samples >= after], starts[starts >= after], ends[ends >= after]

    marks = []
    for sample in samples:
        start = starts[starts > sample]
        if start.size == 0:
            break
        end = ends[ends > start[0]]
        if end.size == 0:
            break
        if marks and start[0] <= marks[-1][1]:
            raise MeasurementError(f"two samples before amplify at {sample:.4g} s")
        marks.append((float(sample), float(start[0]), float(end[0]) - HOLD_MARGIN))
    if not marks:
        raise MeasurementError("no whole cycle in the record")
    return marks


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Entry point of a post script: prints figures, or fails with a reason."""
    try:
        figures = measure(run_dir())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures)
