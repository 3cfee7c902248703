import numpy as np

from . import MeasureError
from ._checks import series, within


def _edge(freq, density, at_hz):
    upper = int(np.searchsorted(freq, at_hz))
    if freq[upper] == at_hz:
        return density[upper]
    lower = upper - 1
    f0, f1 = freq[lower], freq[upper]
    d0, d1 = density[lower], density[upper]

    # log-log needs both ends above zero, fall back to linear otherwise
    if d0 > 0 and d1 > 0:
        slope = np.log(d1 / d0) / np.log(f1 / f0)
        return d0 * (at_hz / f0) ** slope
    return d0 + (d1 - d0) * (at_hz - f0) / (f1 - f0)


def integrated_rms(freq, density, f_lo, f_hi):
    freq, density = series(freq, density, y_dtype=float)
    if freq[0] <= 0:
        raise MeasureError(f"frequency must be positive, got {freq[0]:g}")
    if np.any(density < 0):
        raise MeasureError("noise density has negative values")
    if not f_lo < f_hi:
        raise MeasureError(f"band edges must satisfy f_lo < f_hi, got {f_lo:g} and {f_hi:g}")
    f_lo = within(f_lo, freq[0], freq[-1], "f_lo")
    f_hi = within(f_hi, freq[0], freq[-1], "f_hi")

    # band with its own edges
    inside = (freq > f_lo) & (freq < f_hi)
    band = np.concatenate(([f_lo], freq[inside], [f_hi]))
    level = np.concatenate(([_edge(freq, density, f_lo)], density[inside],
                            [_edge(freq, density, f_hi)]))

    power = level ** 2
    return float(np.sqrt(np.sum(np.diff(band) * (power[1:] + power[:-1]) / 2.0)))
