import math

import numpy as np
import pytest
from scipy import signal

from orrbq_meas import MeasureError, response


def butterworth(corner_hz, highpass=False):
    b, a = signal.butter(4, 2 * math.pi * corner_hz, btype="highpass" if highpass else "lowpass",
                         analog=True)
    freq = np.logspace(0, 4, 401)
    return freq, signal.freqs(b, a, worN=2 * math.pi * freq)[1]


def test_butterworth_250():
    freq, h = butterworth(250.0)
    assert response.cutoff_hz(freq, h) == pytest.approx(250.0, rel=2e-3)
    assert response.attenuation_db(freq, h) == pytest.approx(10 * math.log10(1 + 4.0 ** 8), abs=0.05)
    assert response.attenuation_db(freq, h) == pytest.approx(48.2, abs=0.1)
    assert response.gain_db(freq, np.abs(h), 1000.0) == pytest.approx(response.gain_db(freq, h, 1000.0))


def test_butterworth_500():
    freq, h = butterworth(500.0)
    assert response.cutoff_hz(freq, h) == pytest.approx(500.0, rel=2e-3)
    assert response.attenuation_db(freq, h) == pytest.approx(10 * math.log10(1 + 2.0 ** 8), abs=0.05)


def test_interpolation_in_log_frequency():
    freq = [10.0, 100.0, 1000.0]
    h = 10 ** (np.array([0.0, -1.0, -11.0]) / 20)
    expected = 10 ** (2 + (10 * math.log10(2) - 1) / 10)
    assert response.cutoff_hz(freq, h) == pytest.approx(expected, rel=1e-9)
    assert response.gain_db(freq, h, 10 ** 2.5) == pytest.approx(-6.0)
    assert response.attenuation_db(freq, h, at_hz=1000.0, ref_hz=100.0) == pytest.approx(10.0)


def test_highpass_never_falls():
    freq, h = butterworth(250.0, highpass=True)
    with pytest.raises(MeasureError, match="never falls"):
        response.cutoff_hz(freq, h)


@pytest.mark.parametrize("freq, h, keywords", [
    (np.logspace(0, 4, 5), np.ones(5), {"ref_hz": 0.5}),
    (np.logspace(0, 4, 5), np.ones(5), {"ref_hz": 2e4}),
    (np.logspace(0, 4, 5), np.ones(4), {}),
    ([], [], {}),
    ([1.0, 100.0, 10.0, 1e3], np.ones(4), {}),
    ([1.0, 10.0, 100.0], [1.0, math.nan, 0.1], {}),
])
def test_bad_inputs(freq, h, keywords):
    with pytest.raises(MeasureError):
        response.cutoff_hz(freq, h, **keywords)


def test_at_outside_sweep():
    freq, h = butterworth(250.0)
    with pytest.raises(MeasureError, match="at_hz"):
        response.attenuation_db(freq, h, at_hz=2e4)


def biquad(freq, f0, q, gain):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


@pytest.mark.parametrize("f0, q", [(150.0, 0.78), (340.0, 1.0)])
def test_section_known_biquad(f0, q):
    freq = np.logspace(0, 4, 801)
    found_f0, found_q, gain = response.section(freq, biquad(freq, f0, q, 0.8))
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q, rel=2e-3)
    assert gain == pytest.approx(0.8, rel=1e-4)


def test_section_sees_doubled_frequency():
    freq = np.logspace(0, 4, 801)
    low = response.section(freq, biquad(freq, 150.0, 0.9, 1.0))[0]
    high = response.section(freq, biquad(freq, 300.0, 0.9, 1.0))[0]
    assert high / low == pytest.approx(2.0, rel=3e-3)


def test_section_inverted_sign_keeps_f0():
    freq = np.logspace(0, 4, 801)
    assert response.section(freq, -biquad(freq, 250.0, 0.8, 1.0))[0] == pytest.approx(250.0, rel=2e-3)


def test_section_first_order_never_reaches_90_degrees():
    freq = np.logspace(0, 4, 401)
    with pytest.raises(MeasureError):
        response.section(freq, 1 / (1 + 1j * freq / 250.0))


def test_section_garbled():
    freq = np.logspace(0, 4, 401)
    h = biquad(freq, 250.0, 0.8, 1.0)
    h[10] = np.nan
    with pytest.raises(MeasureError):
        response.section(freq, h)
    with pytest.raises(MeasureError):
        response.section(freq[:-1], biquad(freq, 250.0, 0.8, 1.0))
