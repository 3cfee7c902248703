import numpy as np

from . import MeasureError


def series(x, y, x_name="frequency", y_dtype=None, strict=True):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y) if y_dtype is None else np.asarray(y, dtype=y_dtype)

    if x.ndim != 1 or y.ndim != 1:
        raise MeasureError(f"{x_name} and values must be one-dimensional")
    if x.size != y.size:
        raise MeasureError(f"{x_name} has {x.size} points but values have {y.size}")
    if x.size < 2:
        raise MeasureError(f"need at least two points, got {x.size}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{x_name} or values contain nan or inf")

    step = np.diff(x)
    if np.any(step <= 0) if strict else np.any(step < 0):
        raise MeasureError(f"{x_name} is not sorted in increasing order")
    return x, y


def within(value, low, high, name):
    # allow rounding in the last digits of the sweep ends that ngspice writes
    slack = 1e-9 * max(abs(low), abs(high))
    if not np.isfinite(value) or value < low - slack or value > high + slack:
        raise MeasureError(f"{name} = {value:g} lies outside the sweep {low:g} to {high:g}")
    return min(max(value, low), high)
