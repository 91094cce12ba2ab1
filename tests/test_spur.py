# -----------------------------------------------------------------------------
# test_spur.py : reference spur measurements
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spur  # noqa: E402

F = 125e6


def record(amplitude, freq=F, ramp=0.0, cycles=12, points=400):
    t = np.linspace(0, cycles / F, cycles * points + 1)
    v = 0.85 + ramp * t * F + amplitude * np.sin(2 * math.pi * freq * t + 0.7)
    return t, v


# tone
def test_a_known_sine_gives_its_amplitude():
    t, v = record(1e-3)
    assert spur.tone(t, v, F, 2 / F, 8) == pytest.approx(1e-3, rel=0.01)


def test_twice_the_sine_gives_twice_the_amplitude():
    t, v = record(2e-3)
    assert spur.tone(t, v, F, 2 / F, 8) == pytest.approx(2e-3, rel=0.01)


def test_a_drift_from_net_charge_does_not_count():
    t, v = record(1e-3, ramp=5e-3)
    assert spur.tone(t, v, F, 2 / F, 8) == pytest.approx(1e-3, rel=0.01)


def test_the_second_harmonic_is_not_the_spur():
    t, v = record(1e-3, freq=2 * F)
    assert spur.tone(t, v, F, 2 / F, 8) < 1e-5


@pytest.mark.parametrize("t, v, start, cycles", [
    (np.array([]), np.array([]), 0.0, 1),
    (np.linspace(0, 8e-8, 50), np.full(50, np.nan), 0.0, 2),
    (np.linspace(0, 8e-8, 50), np.zeros(50), 0.0, 20),
    (np.linspace(0, 8e-8, 50), np.zeros(49), 0.0, 2),
    (np.linspace(0, 8e-8, 50), np.zeros(50), 0.0, 0),
])
def test_missing_or_garbled_waves_fail(t, v, start, cycles):
    with pytest.raises(spur.SpurError):
        spur.tone(t, v, F, start, cycles)


# spur
def test_spur_of_a_known_ripple():
    # beta = 300 MHz/V x 1 mV / 125 MHz = 2.4e-3, sideband beta / 2
    assert spur.spur_dbc(300e6, 1e-3) == pytest.approx(20 * math.log10(1.2e-3), abs=0.01)
    assert spur.spur_dbc(300e6, 1e-3) == pytest.approx(-58.42, abs=0.01)


def test_twice_the_ripple_is_six_db_more():
    assert spur.spur_dbc(300e6, 2e-3) - spur.spur_dbc(300e6, 1e-3) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, v1", [(0.0, 1e-3), (300e6, 0.0), (-1.0, 1e-3)])
def test_spur_refuses_non_positive_inputs(kvco, v1):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(kvco, v1)


# C_VTUNE load
def test_mim_side_gives_the_area_of_the_value():
    side = spur.mim_side(2e-12)
    assert side * side * spur.MIM_DENSITY == pytest.approx(2e-12)


def test_mim_side_refuses_no_capacitance():
    with pytest.raises(spur.SpurError):
        spur.mim_side(0.0)


def test_step_charge_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 2e-9, 1e-4, 0.0)
    assert spur.step_charge(t, i, 0.0, 10e-9) == pytest.approx(2e-13, rel=0.01)


def test_step_charge_with_no_samples_fails():
    with pytest.raises(spur.SpurError):
        spur.step_charge(np.linspace(0, 1e-9, 3), np.zeros(3), 2e-9, 3e-9)
