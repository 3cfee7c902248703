import math

import numpy as np
import pytest

from orrbq_meas import MeasureError, thd

F0 = 50.0
AMPLITUDE = 0.0875


def tone(second, third, periods=12, points_per_period=256, amplitude=AMPLITUDE, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, periods * points_per_period) / (F0 * points_per_period)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * math.pi * F0 * t
    v = amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.1))

    # start-up offset that must fall outside the analysed periods
    return t, v + 0.9 + 0.5 * np.exp(-t / 2e-3)


def test_two_harmonics():
    t, v = tone(0.005, 0.003)
    expected = 20 * math.log10(math.hypot(0.005, 0.003))
    assert thd.thd_db(t, v, F0) == pytest.approx(expected, abs=0.2)

    amplitudes = thd.harmonics(t, v, F0, count=4)
    assert amplitudes[:3] == pytest.approx(AMPLITUDE * np.array([1.0, 0.005, 0.003]), rel=0.02)
    assert amplitudes[3] < 1e-3 * AMPLITUDE


def test_pure_tone():
    t, v = tone(0.0, 0.0)
    assert thd.thd_db(t, v, F0) < -80.0


def test_short_record():
    t, v = tone(0.005, 0.003, periods=8)
    keep = t <= 7 / F0
    t, v = t[keep], v[keep]
    with pytest.raises(MeasureError, match="shorter than 8 periods"):
        thd.thd_db(t, v, F0)
    assert thd.thd_db(t, v, F0, periods=6) == pytest.approx(-44.7, abs=0.2)


def test_sparse_record():
    t, v = tone(0.005, 0.003, points_per_period=40)
    with pytest.raises(MeasureError, match="points per period"):
        thd.thd_db(t, v, F0)


def test_no_fundamental():
    t, v = tone(0.005, 0.003, amplitude=5e-7)
    with pytest.raises(MeasureError, match="fundamental"):
        thd.thd_db(t, v, F0)


def test_harmonics_apart():
    # unequal harmonics in both orders, so a swapped index or a factor of 2 shows
    t, v = tone(0.004, 0.0125)
    assert thd.harmonic_db(t, v, F0, 2) == pytest.approx(20 * math.log10(0.004), abs=0.2)
    assert thd.harmonic_db(t, v, F0, 3) == pytest.approx(20 * math.log10(0.0125), abs=0.2)

    t, v = tone(0.0125, 0.004)
    assert thd.harmonic_db(t, v, F0, 2) == pytest.approx(-38.06, abs=0.2)
    assert thd.harmonic_db(t, v, F0, 3) == pytest.approx(-47.96, abs=0.2)


def test_harmonic_order():
    t, v = tone(0.005, 0.003)
    with pytest.raises(MeasureError, match="order"):
        thd.harmonic_db(t, v, F0, 1)


def test_garbled_record():
    t, v = tone(0.005, 0.003)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        thd.harmonic_db(t, v, F0, 2)

    t, v = tone(0.005, 0.003)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasureError, match="sorted"):
        thd.harmonic_db(t, v, F0, 3)

    with pytest.raises(MeasureError, match="points"):
        thd.harmonic_db(t, v[:-5], F0, 2)
