import numpy as np
import pytest

from benches import cal, common, settle, track


def square(frequency, stop, points_per_period=64, vdd=1.8):
    time = np.linspace(0, stop, int(stop * frequency * points_per_period) + 1)
    return time, np.where(np.sin(2 * np.pi * frequency * time) > 0, vdd, 0.0)


def test_rising_interpolates_the_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert cal.rising(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)
    assert cal.rising(time, np.array([0.0, 0.0, 0.6, 1.8]), 0.9) == pytest.approx(2.25)
    assert cal.rising(time, np.zeros(4), 0.9) is None


def test_frequency_of_a_square_wave():
    time, wave = square(64e3, 2e-3)
    assert track.frequency(time, wave, 0.9, 0.5e-3) == pytest.approx(64e3, rel=2e-3)
    time, wave = square(32e3, 2e-3)
    assert track.frequency(time, wave, 0.9, 0.5e-3) == pytest.approx(32e3, rel=2e-3)


def test_edges_are_the_interpolated_rising_crossings():
    time = np.arange(5.0)
    wave = np.array([0.0, 1.8, 0.0, 0.0, 1.8])
    assert track.edges(time, wave, 0.9) == pytest.approx([0.5, 3.5])
    assert track.edges(time, np.zeros(5), 0.9).size == 0


def test_a_stalled_oscillator_is_an_error():
    time = np.linspace(0, 2e-3, 1000)
    with pytest.raises(common.BenchError, match="only 0 oscillator edges"):
        track.frequency(time, np.zeros_like(time), 0.9, 0.5e-3)


def test_settling_is_the_last_excursion_after_the_start():
    time = np.linspace(0, 20e-3, 2001)
    waves = {name: np.where(time < 3e-3, 0.5, 0.3) for name in ("vin", "vm", "o_s", "vout")}
    assert settle.settled_after(time, start=1e-3, temp=27.0, **waves) * 1e3 == pytest.approx(2.0, abs=0.02)
    waves["vm"] = np.where(time < 8e-3, 0.5, 0.3)
    assert settle.settled_after(time, start=1e-3, temp=27.0, **waves) * 1e3 == pytest.approx(7.0, abs=0.02)


def test_a_follower_settles_within_ut_ln_1p05_of_its_source():
    time = np.linspace(0, 20e-3, 2001)
    waves = {name: np.full_like(time, 0.5) for name in ("vin", "vm", "o_s", "vout")}
    # 5 mV on VIN is within the 10 mV node band but moves M1's current by about 20 %
    waves["vin"] = np.where(time < 6e-3, 0.505, 0.5)
    assert settle.settled_after(time, start=1e-3, temp=27.0, **waves) * 1e3 == pytest.approx(5.0, abs=0.02)
    # 1 mV is inside UT ln 1.05 (1.26 mV at 27 C), and inside the 10 mV band on VOUT
    waves["vin"] = np.full_like(time, 0.5)
    waves["vout"] = np.where(time < 9e-3, 0.501, 0.5)
    assert settle.settled_after(time, start=1e-3, temp=27.0, **waves) == pytest.approx(0.0)
    waves["vout"] = np.where(time < 9e-3, 0.502, 0.5)
    assert settle.settled_after(time, start=1e-3, temp=27.0, **waves) * 1e3 == pytest.approx(8.0, abs=0.02)


def test_code_sources_follow_the_bits():
    assert common.code_sources(13).split("\n") == ["vc0 code0 0 {1*vdd}", "vc1 code1 0 {0*vdd}", "vc2 code2 0 {1*vdd}",
                                                   "vc3 code3 0 {1*vdd}", "vc4 code4 0 {0*vdd}"]
    with pytest.raises(common.BenchError):
        common.code_bits(32)
