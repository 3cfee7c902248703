import numpy as np

from . import MeasureError
from ._checks import series

MIN_POINTS_PER_PERIOD = 64
MIN_RESAMPLED = 4096
MIN_FUNDAMENTAL_V = 1e-6


def harmonics(t, v, f0, periods=8, count=10):
    return _amplitudes(t, v, f0, periods, count)


def _amplitudes(t, v, f0, periods, count):
    t, v = series(t, v, x_name="time", y_dtype=float, strict=False)
    if not np.isfinite(f0) or f0 <= 0:
        raise MeasureError(f"f0 must be positive, got {f0}")
    if int(periods) != periods or periods < 1 or int(count) != count or count < 1:
        raise MeasureError(f"periods and count must be positive integers, got {periods}, {count}")
    periods, count = int(periods), int(count)

    # last whole periods
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise MeasureError(f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods "
                           f"of {f0:g} Hz ({span:g} s)")
    inside = int(np.count_nonzero(t >= start))
    if inside < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(f"only {inside / periods:.1f} points per period in the last {periods} "
                           f"periods, need {MIN_POINTS_PER_PERIOD}")

    # uniform resample
    size = max(MIN_RESAMPLED, 1 << int(np.ceil(np.log2(inside))))
    bins = periods * np.arange(1, count + 1)
    if bins[-1] >= size // 2:
        raise MeasureError(f"harmonic {count} lies above the resampled Nyquist frequency")
    grid = start + span * np.arange(size) / size
    samples = np.interp(grid, t, v)
    samples -= samples.mean()

    # the window holds whole periods, so harmonic k falls exactly on bin k * periods
    spectrum = np.fft.rfft(samples) * 2.0 / size
    return np.abs(spectrum[bins])


def _relative(t, v, f0, periods, count):
    amplitudes = _amplitudes(t, v, f0, periods, count)
    fundamental = amplitudes[0]
    if fundamental < MIN_FUNDAMENTAL_V:
        raise MeasureError(f"fundamental of {fundamental:.3g} V at {f0:g} Hz is below "
                           f"{MIN_FUNDAMENTAL_V:g} V")
    return amplitudes[1:] / fundamental


def _db(ratio):
    # floor at -300 dB so an ideal tone still returns a finite number
    return float(20.0 * np.log10(max(ratio, 1e-15)))


def thd_db(t, v, f0, periods=8, harmonics=9):
    return _db(np.sqrt(np.sum(_relative(t, v, f0, periods, harmonics + 1) ** 2)))


def harmonic_db(t, v, f0, order, periods=8):
    """Level of harmonic `order` (2 for HD2) against the fundamental."""
    if int(order) != order or order < 2:
        raise MeasureError(f"harmonic order must be an integer of at least 2, got {order}")
    return _db(_relative(t, v, f0, periods, int(order))[-1])
