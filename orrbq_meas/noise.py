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


def density_fit(freq, density, f_lo, f_hi):
    """White level and flicker level at 1 Hz, both in V^2/Hz, of S = white + flicker / f.

    A least-squares fit over f_lo to f_hi, weighted so that every point
    counts by its relative error.
    """
    freq, density = series(freq, density, y_dtype=float)
    if freq[0] <= 0:
        raise MeasureError(f"frequency must be positive, got {freq[0]:g}")
    if np.any(density < 0):
        raise MeasureError("noise density has negative values")
    inside = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {f_lo:g} and {f_hi:g} Hz")
    f = freq[inside]
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise MeasureError("noise density is zero inside the band")

    basis = np.column_stack((np.ones_like(f), 1.0 / f)) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white < 0 or flicker < 0:
        raise MeasureError(f"the fit gives a negative level (white {white:.3g}, flicker {flicker:.3g})")
    return float(white), float(flicker)
