# -----------------------------------------------------------------------------
# test_waves.py : edge, duty and pairing measurements
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waves  # noqa: E402


def sine(freq, phase=0.0, points=64, cycles=20):
    t = np.arange(points * cycles) / (points * freq)
    return t, np.sin(2 * math.pi * freq * t + phase)


def test_crossings_give_the_period_of_a_4ghz_sine():
    t, v = sine(4e9)
    rise = waves.crossings(t, v, 0.0)
    assert np.allclose(np.diff(rise), 250e-12, rtol=1e-3)


def test_rising_and_falling_are_not_swapped():
    t, v = sine(1e9)
    rise = waves.crossings(t, v, 0.0, rising=True)
    fall = waves.crossings(t, v, 0.0, rising=False)
    # a sine starting at zero rises first at t = 1 ns, falls at 0.5 ns
    assert rise[0] == pytest.approx(1e-9, rel=1e-3)
    assert fall[0] == pytest.approx(0.5e-9, rel=1e-3)


def test_duty_of_a_30_percent_pulse():
    t = np.linspace(0, 10e-9, 100001)
    v = ((t % 1e-9) < 0.3e-9).astype(float)
    assert waves.duty_cycle(t, v, 0.5, 0.0, 10e-9) == pytest.approx(30.0, abs=0.1)


def test_worst_duty_is_farthest_from_half_in_either_order():
    assert waves.worst_from_half([52.0, 45.0, 49.0]) == 45.0
    assert waves.worst_from_half([45.0, 52.0, 49.0]) == 45.0
    assert waves.worst_from_half([48.0, 53.0]) == 53.0
    assert waves.worst_from_half([53.0, 48.0]) == 53.0


def test_pairing_keeps_the_sign_of_a_late_feedback_edge():
    ref = np.array([8e-9, 16e-9, 24e-9])
    fb = ref + np.array([50e-12, -20e-12, 3e-12])
    r, f = waves.pair_edges(ref, fb, 8e-9)
    assert np.allclose((f - r) * 1e12, [50, -20, 3])


def test_pairing_fails_with_no_edges_nearby():
    with pytest.raises(waves.MeasureError):
        waves.pair_edges(np.array([8e-9]), np.array([12.5e-9]), 8e-9)


def test_cycle_count_over_one_reference_period():
    t, v = sine(4e9, cycles=80)
    rise = waves.crossings(t, v, 0.0)
    assert waves.cycles_between(rise, rise[3], rise[3] + 8e-9 - 1e-12) == 32


def test_garbled_and_missing_wave_files_fail(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(bad), ["a"])
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(tmp_path / "missing.txt"), ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n2e-9 1 2e-9 2\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(short), ["a", "b", "c"])


def test_duty_needs_whole_cycles():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(waves.MeasureError):
        waves.duty_cycle(t, np.zeros_like(t), 0.5, 0.0, 1e-9)


def test_repeated_breakpoint_time_keeps_the_later_sample(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0\n1e-9 1\n1e-9 2\n2e-9 3\n")
    t, v = waves.read_wrdata(str(path), ["a"])
    assert list(t) == [0, 1e-9, 2e-9]
    assert list(v["a"]) == [0, 2, 3]
    path.write_text("0 0\n2e-9 1\n1e-9 2\n3e-9 3\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(str(path), ["a"])


def test_first_rise_known_answer():
    t = np.linspace(0, 10e-9, 10001)
    v = np.clip((t - 2e-9) / 100e-12, 0, 1) + np.clip((t - 6e-9) / 50e-12, 0, 1)
    # ramps of 100 ps and, after 4 ns, 50 ps: 10 to 90 % is 80 and 40 ps
    assert waves.first_rise(t, v, 0.1, 0.9, 0.0) == pytest.approx(80e-12, rel=1e-3)
    assert waves.first_rise(t, v - 1, 0.1, 0.9, 4e-9) == pytest.approx(40e-12, rel=1e-3)


def test_first_rise_refuses_no_edge():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(waves.MeasureError):
        waves.first_rise(t, np.zeros_like(t), 0.1, 0.9, 0.0)
    with pytest.raises(waves.MeasureError):
        waves.first_rise(t, 0.5 * (t > 0.5e-9), 0.1, 0.9, 0.0)
