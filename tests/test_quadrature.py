# -----------------------------------------------------------------------------
# test_quadrature.py : LO edge-spacing and settling measurements
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import quadrature  # noqa: E402
import waves  # noqa: E402

FREQ = 4.0e9
PERIOD = 1 / FREQ
VDD = 1.8


def square(time, delay, edge=0.08):
    """0/VDD wave at FREQ with straight edges of edge periods, rising at delay + k PERIOD."""
    phase = ((time - delay) / PERIOD + 0.25) % 1.0 - 0.25
    return VDD * np.clip(0.5 + np.minimum(phase, 0.5 - phase) / edge, 0.0, 1.0)


def outputs(lags_deg, cycles=60, points=400):
    """The four LO outputs with LO_Q, LO_IB, LO_QB delayed by lags_deg behind LO_I."""
    time = np.arange(cycles * points) * (PERIOD / points)
    delays = [0.0] + [lag / 360.0 * PERIOD for lag in lags_deg]
    return time, {name: square(time, 0.1 * PERIOD + delay)
                  for name, delay in zip(quadrature.OUTPUTS, delays)}


def measure(lags_deg):
    time, waves_by_name = outputs(lags_deg)
    edges = quadrature.rising_edges(time, waves_by_name, VDD / 2, 0.0)
    return quadrature.cycle_spacings(edges)


# -----------------------------------------------------------------------------
# spacings
# -----------------------------------------------------------------------------
def test_ideal_quadrature_has_no_error():
    _, spacings = measure([90.0, 180.0, 270.0])
    assert np.allclose(spacings, 90.0, atol=0.05)
    assert quadrature.quadrature_error(spacings)[0] == pytest.approx(0.0, abs=0.05)


def test_known_unequal_spacings():
    # I to Q 93, Q to IB 85, IB to QB 92, QB to I 90
    _, spacings = measure([93.0, 178.0, 270.0])
    assert np.allclose(np.mean(spacings, axis=0), [93.0, 85.0, 92.0, 90.0], atol=0.05)
    error, worst = quadrature.quadrature_error(spacings)
    assert error == pytest.approx(5.0, abs=0.05)
    assert worst == 1


def test_worst_is_found_in_either_order():
    _, first = measure([92.0, 176.0, 270.0])     # 92, 84, 94, 90: worst 6 at Q-IB
    _, second = measure([96.0, 184.0, 270.0])    # 96, 88, 86, 90: worst 6 at I-Q
    assert quadrature.quadrature_error(first) == pytest.approx((6.0, 1), abs=0.05)
    assert quadrature.quadrature_error(second)[0] == pytest.approx(6.0, abs=0.05)
    assert quadrature.quadrature_error(second)[1] == 0
    _, small_then_large = measure([91.0, 175.0, 270.0])   # 91, 84: 6 beats 1
    assert quadrature.quadrature_error(small_then_large)[0] == pytest.approx(6.0, abs=0.05)
    _, large_then_small = measure([84.0, 175.0, 270.0])   # 84, 91: 6 beats 1
    assert quadrature.quadrature_error(large_then_small)[0] == pytest.approx(6.0, abs=0.05)


def test_a_period_error_is_not_mistaken_for_a_factor_of_two():
    _, spacings = measure([45.0, 180.0, 225.0])
    assert np.allclose(np.mean(spacings, axis=0), [45.0, 135.0, 45.0, 135.0], atol=0.05)
    assert quadrature.quadrature_error(spacings)[0] == pytest.approx(45.0, abs=0.05)


def test_q_leading_i_breaks_the_edge_order():
    # Q leads I by 90: after LO_I comes LO_QB, not LO_Q
    time, waves_by_name = outputs([270.0, 180.0, 90.0])
    with pytest.raises(waves.MeasureError):
        quadrature.cycle_spacings(quadrature.rising_edges(time, waves_by_name, VDD / 2, 0.0))


def test_swapped_i_and_q_fail_the_judge():
    time, waves_by_name = outputs([270.0, 180.0, 90.0])
    error, settle, _ = quadrature.judge(time, waves_by_name, VDD, kick_at=0.0, window=5e-9)
    assert error == quadrature.FAILED
    assert settle is None


def test_judge_passes_a_clean_sample():
    time, waves_by_name = outputs([90.5, 180.0, 270.0])
    error, settle, _ = quadrature.judge(time, waves_by_name, VDD, kick_at=0.0, window=5e-9)
    assert error == pytest.approx(0.5, abs=0.05)
    assert settle is not None and settle < 1e-9


# -----------------------------------------------------------------------------
# settling
# -----------------------------------------------------------------------------
def test_settle_time_is_the_first_cycle_after_the_last_miss():
    starts = np.arange(10) * 1e-9
    spacings = np.full((10, 4), 90.0)
    spacings[:4, 0] = [150.0, 120.0, 95.0, 93.5]
    assert quadrature.settle_time(starts, spacings) == pytest.approx(4e-9)
    spacings[6, 2] = 86.0
    assert quadrature.settle_time(starts, spacings) == pytest.approx(7e-9)


def test_settle_time_is_none_when_the_last_cycle_misses():
    starts = np.arange(5) * 1e-9
    spacings = np.full((5, 4), 90.0)
    spacings[-1, 3] = 94.0
    assert quadrature.settle_time(starts, spacings) is None


def test_a_stopped_oscillator_fails():
    time, waves_by_name = outputs([90.0, 180.0, 270.0])
    quiet = time > time[-1] - 6e-9
    for name in waves_by_name:
        waves_by_name[name] = np.where(quiet, 0.0, waves_by_name[name])
    error, _, note = quadrature.judge(time, waves_by_name, VDD, kick_at=0.0, window=5e-9)
    assert error == quadrature.FAILED
    assert "stopped" in note


# -----------------------------------------------------------------------------
# missing or garbled input
# -----------------------------------------------------------------------------
def test_a_missing_output_fails():
    time, waves_by_name = outputs([90.0, 180.0, 270.0])
    edges = quadrature.rising_edges(time, waves_by_name, VDD / 2, 0.0)
    del edges["lo_qb"]
    with pytest.raises(waves.MeasureError):
        quadrature.cycle_spacings(edges)


def test_an_output_that_never_rises_fails():
    time, waves_by_name = outputs([90.0, 180.0, 270.0])
    edges = quadrature.rising_edges(time, waves_by_name, VDD / 2, 0.0)
    edges["lo_q"] = np.array([])
    with pytest.raises(waves.MeasureError):
        quadrature.cycle_spacings(edges)


def test_empty_spacings_fail():
    with pytest.raises(waves.MeasureError):
        quadrature.quadrature_error(np.zeros((0, 4)))
    with pytest.raises(waves.MeasureError):
        quadrature.quadrature_error(np.full((3, 3), 90.0))


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 nonsense\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path, quadrature.OUTPUTS)
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(tmp_path / "absent.txt", quadrature.OUTPUTS)


def test_the_bench_refuses_to_run_without_its_environment(monkeypatch):
    for name in quadrature.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert quadrature.main() == 2


def test_sine_edges_give_the_expected_spacing():
    # the same measurement on slow sine edges, as a buffer output would not be
    time = np.arange(40 * 256) * (PERIOD / 256)
    sines = {name: VDD / 2 * (1 + np.sin(2 * math.pi * FREQ * time - k * math.pi / 2 - 0.3))
             for k, name in enumerate(quadrature.OUTPUTS)}
    _, spacings = quadrature.cycle_spacings(quadrature.rising_edges(time, sines, VDD / 2, 0.0))
    assert np.allclose(spacings, 90.0, atol=0.05)


# -----------------------------------------------------------------------------
# coupling lag of the modes bench
# -----------------------------------------------------------------------------
def test_coupling_lag_and_gain_of_a_known_sine():
    import qvco_modes
    time = np.arange(60 * 128) * (PERIOD / 128)
    drive = 0.7 + 0.5 * np.sin(2 * math.pi * FREQ * time)
    driven = 1.5 + 0.2 * np.sin(2 * math.pi * FREQ * time - math.radians(35.0))
    lag, gain = qvco_modes.fundamental_lag(time, drive, driven, 2e-9, 14e-9)
    assert lag == pytest.approx(35.0, abs=0.2)
    assert gain == pytest.approx(0.4, rel=1e-2)
    lead, _ = qvco_modes.fundamental_lag(time, driven, drive, 2e-9, 14e-9)
    assert lead == pytest.approx(-35.0, abs=0.2)


def test_coupling_lag_needs_cycles():
    import qvco_modes
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(waves.MeasureError):
        qvco_modes.fundamental_lag(time, np.zeros_like(time), np.zeros_like(time), 0, 10e-9)
