# -----------------------------------------------------------------------------
# test_tuning_measure.py : tuning bench frequency and band overlap
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tuning  # noqa: E402
import waves  # noqa: E402


def sine(freq, stop=20e-9, points=60):
    t = np.arange(int(stop * freq * points)) / (points * freq)
    return t, 0.5 * np.sin(2 * math.pi * freq * t + 0.3)


def test_frequency_of_a_4ghz_sine():
    t, v = sine(4.0e9)
    f = tuning.frequency(t, v, 5e-9, 20e-9)
    assert f == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_is_not_doubled_by_falling_crossings():
    t, v = sine(3.6e9)
    assert tuning.frequency(t, v, 2e-9, 20e-9) == pytest.approx(3.6e9, rel=1e-4)
    assert tuning.frequency(t, -v, 2e-9, 20e-9) == pytest.approx(3.6e9, rel=1e-4)


def test_frequency_needs_forty_cycles_in_the_window():
    t, v = sine(4.0e9)
    with pytest.raises(waves.MeasureError):
        tuning.frequency(t, v, 10e-9, 15e-9)


def test_frequency_of_a_flat_trace_fails():
    t = np.linspace(0, 20e-9, 4000)
    with pytest.raises(waves.MeasureError):
        tuning.frequency(t, np.full_like(t, 0.7), 0.0, 20e-9)


def test_overlap_of_half_shifted_bands():
    assert tuning.band_overlap((3.9e9, 4.1e9), (4.0e9, 4.2e9)) == pytest.approx(0.5)


def test_overlap_is_negative_across_a_gap():
    # 50 MHz gap against a 100 MHz narrower band
    assert tuning.band_overlap((4.15e9, 4.35e9), (4.0e9, 4.1e9)) == pytest.approx(-0.5)


def test_overlap_uses_the_narrower_band_in_either_order():
    wide, narrow = (3.8e9, 4.2e9), (4.1e9, 4.3e9)
    assert tuning.band_overlap(wide, narrow) == pytest.approx(0.5)
    assert tuning.band_overlap(narrow, wide) == pytest.approx(0.5)


def test_overlap_of_a_band_without_width_fails():
    with pytest.raises(waves.MeasureError):
        tuning.band_overlap((4.0e9, 4.0e9), (3.9e9, 4.1e9))


def curves_with_steps(step=20e6, width=150e6, bands=32):
    """Code k spans f0 - k*step to that plus width, falling with the code."""
    return {k: [4.4e9 - k * step, 4.4e9 - k * step + width] for k in range(bands)}


def test_figures_of_evenly_stepped_bands():
    f_low, f_high, overlap = tuning.tuning_figures(curves_with_steps())
    assert f_low == pytest.approx(4.4e9 - 31 * 20e6)
    assert f_high == pytest.approx(4.55e9)
    assert overlap == pytest.approx((150e6 - 20e6) / 150e6)


@pytest.mark.parametrize("where", [3, 27])
def test_figures_pick_the_worst_pair_wherever_it_is(where):
    curves = curves_with_steps()
    # a gap of 10 MHz after code `where`: every later band moves down
    for k in range(where + 1, 32):
        curves[k] = [f - 150e6 for f in curves[k]]
    _, _, overlap = tuning.tuning_figures(curves)
    assert overlap == pytest.approx((150e6 - 170e6) / 150e6)


def test_figures_fail_with_a_missing_band():
    curves = curves_with_steps()
    del curves[17]
    with pytest.raises(waves.MeasureError):
        tuning.tuning_figures(curves)


def test_figures_fail_with_a_garbled_curve():
    curves = curves_with_steps()
    curves[5] = [float("nan"), 4.2e9]
    with pytest.raises(waves.MeasureError):
        tuning.tuning_figures(curves)


def test_missing_environment_stops_the_bench(monkeypatch, capsys):
    for name in tuning.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert tuning.main() == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
