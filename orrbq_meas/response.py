import numpy as np

from . import MeasureError
from ._checks import series, within

HALF_POWER_DB = 10.0 * np.log10(2.0)


def _sweep(freq, h):
    freq, h = series(freq, h)
    if freq[0] <= 0:
        raise MeasureError(f"frequency must be positive for a log sweep, got {freq[0]:g}")

    # a null would give -inf dB, which breaks the interpolation
    magnitude = np.maximum(np.abs(h), 1e-300)
    return np.log10(freq), 20.0 * np.log10(magnitude), freq


def _gain(log_freq, db, freq, at_hz, name):
    at_hz = within(at_hz, freq[0], freq[-1], name)
    return float(np.interp(np.log10(at_hz), log_freq, db)), at_hz


def gain_db(freq, h, at_hz):
    log_freq, db, freq = _sweep(freq, h)
    return _gain(log_freq, db, freq, at_hz, "at_hz")[0]


def attenuation_db(freq, h, at_hz=1000.0, ref_hz=10.0):
    log_freq, db, freq = _sweep(freq, h)
    ref_db = _gain(log_freq, db, freq, ref_hz, "ref_hz")[0]
    return ref_db - _gain(log_freq, db, freq, at_hz, "at_hz")[0]


def cutoff_hz(freq, h, ref_hz=10.0):
    log_freq, db, freq = _sweep(freq, h)
    ref_db, ref_hz = _gain(log_freq, db, freq, ref_hz, "ref_hz")
    target = ref_db - HALF_POWER_DB

    # search upward from the reference itself
    first = np.searchsorted(freq, ref_hz, side="right")
    xs = np.concatenate(([np.log10(ref_hz)], log_freq[first:]))
    ys = np.concatenate(([ref_db], db[first:]))
    below = np.flatnonzero(ys <= target)
    if below.size == 0:
        raise MeasureError(f"response never falls {HALF_POWER_DB:.4f} dB below its "
                           f"{ref_hz:g} Hz level of {ref_db:.2f} dB up to {freq[-1]:g} Hz")

    upper = below[0]
    x0, x1 = xs[upper - 1], xs[upper]
    y0, y1 = ys[upper - 1], ys[upper]
    return float(10.0 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def section(freq, h, ref_hz=1.0):
    """Natural frequency, Q and passband gain of a second-order low-pass section.

    The natural frequency is where the phase has fallen 90 degrees below its
    DC value (0 or 180 degrees, whichever is nearer the phase at ref_hz), and
    Q is the gain there over the gain at ref_hz.
    """
    freq, h = series(freq, h)
    ref_hz = within(ref_hz, freq[0], freq[-1], "ref_hz")
    if freq[0] <= 0:
        raise MeasureError(f"frequency must be positive for a log sweep, got {freq[0]:g}")
    log_freq = np.log10(freq)
    phase = np.unwrap(np.angle(h))
    ref_phase = np.pi * round(float(np.interp(np.log10(ref_hz), log_freq, phase)) / np.pi)
    gain = float(np.interp(np.log10(ref_hz), log_freq, np.abs(h)))
    if gain <= 0:
        raise MeasureError(f"section has no gain at {ref_hz:g} Hz")

    lag = ref_phase - phase
    first = np.searchsorted(freq, ref_hz, side="right")
    past = np.flatnonzero(lag[first:] >= np.pi / 2)
    if past.size == 0:
        raise MeasureError(f"phase never falls 90 degrees below its {ref_hz:g} Hz value "
                           f"up to {freq[-1]:g} Hz")
    upper = first + past[0]
    lower = max(upper - 1, 0)
    x0, x1 = log_freq[lower], log_freq[upper]
    y0, y1 = lag[lower], lag[upper]
    at = x0 if y1 == y0 else x0 + (np.pi / 2 - y0) * (x1 - x0) / (y1 - y0)
    peak = float(np.interp(at, log_freq, np.abs(h)))
    return float(10.0 ** at), peak / gain, gain
