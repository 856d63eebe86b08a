import math
import os


class MeasureError(Exception):
    pass


def text_lines(path, what="file"):
    """The lines of a file that a measurement needs; a missing file is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {what} {path}")
    with open(path) as handle:
        return handle.read().splitlines()


def read_columns(path, columns):
    """Read an ngspice wrdata file; each quantity comes as an (x, y) pair of columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan or inf")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than 3 points")
    return rows


def interpolate(xs, ys, x):
    """Linear interpolation on a monotonic grid xs (rising or falling)."""
    if xs[0] > xs[-1]:
        xs = xs[::-1]
        ys = ys[::-1]
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    span = xs[high] - xs[low]
    if span == 0:
        return ys[low]
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / span
