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
