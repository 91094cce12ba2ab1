# -----------------------------------------------------------------------------
# test_cross_temperature.py : the cross-temperature bench's band range
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import block_figures  # noqa: E402
import cross_temperature as xtemp  # noqa: E402


def bank(code, f0=4.6e9, unit=0.025):
    return f0 / np.sqrt(1 + unit * code)


def code_of(f, f0=4.6e9, unit=0.025):
    return ((f0 / f) ** 2 - 1) / unit


def test_predicted_codes_known_answer():
    top, bottom = xtemp.predicted_codes({8: bank(8), 24: bank(24)})
    assert top == pytest.approx(code_of(4.10e9), abs=1e-6)
    assert bottom == pytest.approx(code_of(3.90e9), abs=1e-6)
    assert top < bottom


def test_predicted_codes_either_order():
    probe = {24: bank(24), 8: bank(8)}
    assert xtemp.predicted_codes(probe) == xtemp.predicted_codes(dict(sorted(probe.items())))


def test_predicted_codes_refuses_a_bank_that_does_not_fall():
    with pytest.raises(block_figures.BenchError):
        xtemp.predicted_codes({8: bank(24), 24: bank(8)})


def test_search_range_covers_the_targets_and_one_band_beyond():
    low, high = xtemp.search_range({8: bank(8), 24: bank(24)})
    assert low == int(np.floor(code_of(4.10e9))) - 1
    assert high == int(np.ceil(code_of(3.90e9))) + 1


def test_search_range_stays_in_the_bank():
    low, high = xtemp.search_range({8: bank(8, f0=6e9), 24: bank(24, f0=6e9)})
    assert 0 <= low <= high == 31


def test_grown_widens_only_the_end_a_pick_sits_on():
    assert xtemp.grown(10, 18, [11, 14, 17]) is None
    assert xtemp.grown(10, 18, [10, 14]) == (8, 18)
    assert xtemp.grown(10, 18, [14, 18]) == (10, 20)
    assert xtemp.grown(0, 31, [0, 31]) is None


def test_other_extreme():
    assert xtemp.other_extreme(-40.0) == 125.0
    assert xtemp.other_extreme(125.0) == -40.0
    with pytest.raises(block_figures.BenchError):
        xtemp.other_extreme(27.0)


# --- span from one calibration temperature (XTEMP_FROM, make xtemp-from-27) ---

def test_span_grid_warming_and_cooling():
    assert xtemp.span_grid(27.0, 125.0, 20.0) == [47.0, 67.0, 87.0, 107.0, 125.0]
    assert xtemp.span_grid(27.0, -40.0, 20.0) == [7.0, -13.0, -33.0, -40.0]
    assert xtemp.span_grid(25.0, 125.0, 20.0) == [45.0, 65.0, 85.0, 105.0, 125.0]


def test_span_grid_refuses_a_step_that_does_not_move():
    with pytest.raises(block_figures.BenchError):
        xtemp.span_grid(27.0, 125.0, 0.0)


def lock_table(edge):
    """A loop that holds lock up to `edge` C warming: the known answer."""
    return lambda temp: temp <= edge


def test_locked_span_known_answer_warming():
    good, bad, tried = xtemp.locked_span(27.0, 125.0, 20.0, 3, lock_table(93.3))
    # grid 47, 67, 87 locked, 107 lost; then 97 lost, 92 locked, 94.5 lost
    assert [t for t, _ in tried] == [47.0, 67.0, 87.0, 107.0, 97.0, 92.0, 94.5]
    assert (good, bad) == (92.0, 94.5)
    assert good <= 93.3 < bad and bad - good == pytest.approx(20.0 / 2 ** 3)


def test_locked_span_known_answer_cooling():
    good, bad, _ = xtemp.locked_span(27.0, -40.0, 20.0, 2, lambda t: t >= -20.0)
    # grid 7, -13 locked, -33 lost; then -23 lost, -18 locked
    assert (good, bad) == (-18.0, -23.0)


def test_locked_span_to_the_extreme():
    good, bad, tried = xtemp.locked_span(27.0, 125.0, 20.0, 3, lock_table(200.0))
    assert (good, bad) == (125.0, None)
    assert len(tried) == 5                  # no bisection when lock is never lost


def test_locked_span_lost_at_the_first_step():
    good, bad, tried = xtemp.locked_span(27.0, 125.0, 20.0, 1, lock_table(30.0))
    assert (good, bad) == (27.0, 37.0)
    assert [t for t, _ in tried] == [47.0, 37.0]


def test_locked_span_from_a_table_of_lock_points():
    # band edges over the pump's range drifting -1.2 MHz/K from 27 C; one
    # target sits 80 MHz below its band's top at 27 C, so lock is lost
    # past 27 + 80/1.2 = 93.7 C warming
    rows = [{"target": 4.00e9, "band": 10}, {"target": 3.95e9, "band": 11}]

    def ends_at(temp):
        shift = -1.2e6 * (temp - 27.0)
        return {10: (3.88e9 + shift, 4.08e9 + shift), 11: (3.84e9 + shift, 4.04e9 + shift)}

    def locked(temp):
        below, above = xtemp.outside_range(rows, ends_at(temp))
        return below == 0 and above == 0

    good, bad, _ = xtemp.locked_span(27.0, 125.0, 20.0, 4, locked)
    assert good < 27.0 + 80 / 1.2 < bad
    assert bad - good == pytest.approx(20.0 / 2 ** 4)
    assert xtemp.outside_range(rows, ends_at(125.0)) == (0, 2)
    assert xtemp.outside_range(rows, ends_at(-40.0)) == (0, 0)


def test_a_failed_simulation_fails_the_span():
    def broken(temp):
        if temp > 60:
            raise block_figures.BenchError("tuning curves missing codes [7]")
        return True

    with pytest.raises(block_figures.BenchError):
        xtemp.locked_span(27.0, 125.0, 20.0, 3, broken)


def test_the_span_runs_only_toward_an_extreme(tmp_path, monkeypatch):
    monkeypatch.setenv("XTEMP_FROM", "27")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "85", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(block_figures.BenchError):
        xtemp.span_bench(env, 27.0)


def levels(a, m, b):
    return {"vcal_a": a, "vcal_m": m, "vcal_b": b}


def test_wide_grid_without_slope_keeps_the_midpoints_to_the_ends():
    grid = xtemp.wide_grid_for(levels(0.71, 0.86, 1.01))
    assert grid == pytest.approx([0.40, 0.555, 0.71, 0.86, 1.01, 1.155, 1.30])


def test_wide_grid_leaves_out_a_level_near_a_range_end():
    # cold with the slope: vcal_a 0.455 V, 55 mV above the range's low end
    grid = xtemp.wide_grid_for(levels(0.455, 0.603, 0.767))
    assert len(grid) == 7 and grid[0] == 0.40 and grid[-1] == 1.30
    assert 0.455 not in grid and 0.603 in grid and 0.767 in grid
    assert min(b - a for a, b in zip(grid, grid[1:])) > 0.09
