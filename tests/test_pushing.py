# -----------------------------------------------------------------------------
# test_pushing.py : supply pushing measurements
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pushing  # noqa: E402
import waves  # noqa: E402

VOLTS = (1.75, 1.80, 1.85)


def line(slope, f0=3.958e9, v0=1.80):
    return [f0 + slope * (v - v0) for v in VOLTS]


# supplies
def test_the_supplies_sit_50_mv_either_side():
    assert pushing.supplies(1.71) == pytest.approx((1.66, 1.71, 1.76))


@pytest.mark.parametrize("vdd", [float("nan"), 0.0, -1.8])
def test_a_bad_supply_fails(vdd):
    with pytest.raises(pushing.PushingError):
        pushing.supplies(vdd)


# pushing
def test_a_known_slope_gives_its_pushing():
    whole, low, high = pushing.pushing(VOLTS, line(-190e6))
    assert whole == pytest.approx(-190e6, rel=1e-9)
    assert low == pytest.approx(-190e6, rel=1e-9)
    assert high == pytest.approx(-190e6, rel=1e-9)


def test_a_rising_frequency_gives_a_positive_pushing():
    assert pushing.pushing(VOLTS, line(+95e6))[0] == pytest.approx(95e6, rel=1e-9)


def test_twice_the_slope_gives_twice_the_pushing():
    assert pushing.pushing(VOLTS, line(-380e6))[0] == pytest.approx(-380e6, rel=1e-9)


def test_the_half_secants_are_each_their_own():
    f = [3.97937e9, 3.95791e9, 3.94535e9]
    whole, low, high = pushing.pushing((1.71, 1.80, 1.89), f)
    assert low == pytest.approx((3.95791e9 - 3.97937e9) / 0.09, rel=1e-9)
    assert high == pytest.approx((3.94535e9 - 3.95791e9) / 0.09, rel=1e-9)
    assert whole == pytest.approx((3.94535e9 - 3.97937e9) / 0.18, rel=1e-9)
    assert low < high < 0


@pytest.mark.parametrize("volts, hertz", [
    (VOLTS[:2], line(-190e6)[:2]),                      # a supply missing
    (VOLTS, line(-190e6)[:2]),                          # a frequency missing
    (VOLTS, [3.9e9, float("nan"), 3.8e9]),              # a count that failed
    (VOLTS, [3.9e9, 0.0, 3.8e9]),
    ((1.85, 1.80, 1.75), line(-190e6)),                 # supplies out of order
    ((1.80, 1.80, 1.85), line(-190e6)),
])
def test_missing_or_garbled_input_fails(volts, hertz):
    with pytest.raises(pushing.PushingError):
        pushing.pushing(volts, hertz)


# supply tone that gives the spur limit
def test_the_tone_limit_is_the_fm_sideband():
    # 190 MHz/V, 10 MHz: -42 dBc at 2 * 10 MHz * 10^(-2.1) / 190 MHz/V = 0.836 mV
    assert pushing.tone_limit(-190e6, 10e6, -42.0) == pytest.approx(0.8360e-3, rel=1e-3)
    assert pushing.tone_limit(190e6, 125e6, -42.0) == pytest.approx(10.450e-3, rel=1e-3)


def test_twice_the_pushing_halves_the_tone():
    one = pushing.tone_limit(-190e6, 10e6)
    assert pushing.tone_limit(-380e6, 10e6) == pytest.approx(one / 2, rel=1e-12)


def test_the_tone_gives_back_the_spur():
    a = pushing.tone_limit(-190e6, 10e6, -42.0)
    beta = 190e6 * a / 10e6
    assert 20 * math.log10(beta / 2) == pytest.approx(-42.0, abs=1e-9)


@pytest.mark.parametrize("k, f_m", [(0.0, 10e6), (float("nan"), 10e6), (-190e6, 0.0)])
def test_a_bad_tone_input_fails(k, f_m):
    with pytest.raises(pushing.PushingError):
        pushing.tone_limit(k, f_m)


# white supply noise that gives a jitter share
def test_the_noise_limit_integrates_back_to_the_jitter():
    k, f0, fc, f1, f2 = -190e6, 4e9, 4e6, 10e3, 40e6
    s = pushing.noise_limit(k, f0, 0.5e-12, fc, f1, f2)
    f = np.geomspace(f1, f2, 200001)
    phase = k ** 2 * s ** 2 / f ** 2 * f ** 2 / (f ** 2 + fc ** 2)
    jitter = math.sqrt(np.trapezoid(phase, f)) / (2 * math.pi * f0)
    assert jitter == pytest.approx(0.5e-12, rel=1e-3)
    assert s == pytest.approx(109e-9, rel=0.02)


def test_twice_the_jitter_allows_twice_the_noise():
    one = pushing.noise_limit(-190e6, 4e9, 0.5e-12, 4e6, 10e3, 40e6)
    assert pushing.noise_limit(-190e6, 4e9, 1e-12, 4e6, 10e3, 40e6) == pytest.approx(2 * one)


def test_a_bad_noise_band_fails():
    with pytest.raises(pushing.PushingError):
        pushing.noise_limit(-190e6, 4e9, 0.5e-12, 4e6, 40e6, 10e3)


# counting
def sine(f, start=0.0, stop=70e-9, step=4e-12, chirp=0.0):
    t = np.arange(start, stop, step)
    return t, np.sin(2 * math.pi * (f * t + 0.5 * chirp * t ** 2))


def test_a_known_tone_is_counted():
    t, v = sine(3.958e9, stop=100e-9)
    f, first, second = pushing.counted(t, v)
    assert f == pytest.approx(3.958e9, rel=1e-5)
    assert (second - first) / first == pytest.approx(0.0, abs=1e-5)


def test_a_drifting_tone_shows_its_change():
    t, v = sine(3.958e9, stop=100e-9, chirp=3.958e9 * 1e-3 / 16e-9)   # +0.1% over 16 ns
    f, first, second = pushing.counted(t, v)
    assert (second - first) / first == pytest.approx(5e-4, rel=0.1)


def test_a_record_that_stops_early_fails():
    t, v = sine(3.958e9, stop=85e-9)
    with pytest.raises(waves.MeasureError):
        pushing.counted(t, v)


# settling of the pushing over the halves of the count
def test_equal_halves_are_settled():
    assert pushing.settled(-190e6, -190e6) == 0.0


@pytest.mark.parametrize("first, second", [(-190e6, -200e6), (-200e6, -190e6), (-190e6, 190e6)])
def test_halves_apart_fail_in_either_order(first, second):
    with pytest.raises(pushing.PushingError):
        pushing.settled(first, second)


def test_halves_within_the_limit_pass():
    assert pushing.settled(-190e6, -192e6) == pytest.approx(2e6 / 190e6)


def test_a_missing_half_fails():
    with pytest.raises(pushing.PushingError):
        pushing.settled(float("nan"), -190e6)


def test_the_command_without_environment_fails(monkeypatch, capsys):
    for name in pushing.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert pushing.main([]) == 2
