import math

import numpy as np
import pytest

from orrbq_meas import MeasureError, noise


def test_white():
    freq = np.logspace(-1, 3, 81)
    density = np.full(freq.size, 1e-6)
    assert noise.integrated_rms(freq, density, 0.5, 200.0) == pytest.approx(math.sqrt(199.5) * 1e-6, rel=1e-9)


@pytest.mark.parametrize("per_decade", [10, 20])
def test_flicker(per_decade):
    freq = np.logspace(-1, 3, 4 * per_decade + 1)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * math.sqrt(math.log(200.0 / 0.5))
    assert noise.integrated_rms(freq, density, 0.5, 200.0) == pytest.approx(expected, rel=0.01)


def test_edges_on_grid():
    freq = np.array([1.0, 2.0, 4.0])
    density = np.array([1.0, 2.0, 3.0])
    assert noise.integrated_rms(freq, density, 1.0, 4.0) == pytest.approx(math.sqrt(2.5 + 13.0))


@pytest.mark.parametrize("freq, density, band", [
    (np.logspace(-1, 3, 41), np.ones(41), (200.0, 0.5)),
    (np.logspace(-1, 3, 41), np.ones(41), (0.05, 200.0)),
    (np.logspace(-1, 3, 41), np.ones(41), (0.5, 2e3)),
    (np.logspace(-1, 3, 41), -np.ones(41), (0.5, 200.0)),
    (np.logspace(-1, 3, 41), np.full(41, math.nan), (0.5, 200.0)),
    (np.logspace(-1, 3, 41), np.ones(40), (0.5, 200.0)),
])
def test_bad_inputs(freq, density, band):
    with pytest.raises(MeasureError):
        noise.integrated_rms(freq, density, *band)


def test_density_fit_known_levels():
    freq = np.logspace(-1, 3, 81)
    white, flicker = noise.density_fit(freq, np.sqrt(7e-12 + 1e-10 / freq), 0.5, 200.0)
    assert white == pytest.approx(7e-12, rel=1e-6)
    assert flicker == pytest.approx(1e-10, rel=1e-6)


def test_density_fit_white_alone():
    freq = np.logspace(-1, 3, 81)
    white, flicker = noise.density_fit(freq, np.full(freq.size, 2e-6), 0.5, 200.0)
    assert white == pytest.approx(4e-12, rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-18)


def test_density_fit_bad_inputs():
    freq = np.logspace(-1, 3, 81)
    density = np.sqrt(7e-12 + 1e-10 / freq)
    with pytest.raises(MeasureError):
        noise.density_fit(freq, -density, 0.5, 200.0)
    with pytest.raises(MeasureError):
        noise.density_fit(freq, density, 300.0, 301.0)
    garbled = density.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        noise.density_fit(freq, garbled, 0.5, 200.0)
