# -----------------------------------------------------------------------------
# test_ckd_mismatch.py : phases of ckd and the taps under mismatch
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ckd_mismatch  # noqa: E402

T = 500e-12


def test_unwrap_known_answer():
    # ckd 520 ps after CLK's falling edge reads 20 ps after the next one
    got = ckd_mismatch.unwrap([20e-12, 30e-12, 490e-12])
    assert got == pytest.approx([520e-12, 530e-12, 490e-12])
    # taps from 397 to 503 ps straddle a cycle: 3 ps comes back as 503
    got = ckd_mismatch.unwrap([397e-12, 450e-12, 3e-12])
    assert got == pytest.approx([397e-12, 450e-12, 503e-12])


def test_unwrap_either_order():
    a = ckd_mismatch.unwrap([397e-12, 3e-12, 450e-12])
    b = ckd_mismatch.unwrap([450e-12, 3e-12, 397e-12])
    assert min(a) == pytest.approx(min(b)) == pytest.approx(397e-12)
    assert max(a) == pytest.approx(max(b)) == pytest.approx(503e-12)


def waves_for(ckd_delay=520e-12, taps=(397e-12, 503e-12), vdd=1.8):
    t = np.arange(0, 24e-9, 1e-12)
    clk = np.where((t % T) < T / 2, vdd, 0.0)           # rises at 0, falls at T/2
    ckd = np.where(((t - ckd_delay) % T) < T / 2, vdd, 0.0)
    v = {"clk": clk, "xcap.ckd": ckd}
    for k, bit in enumerate(("s0", "s1", "s2", "s3")):
        delay = taps[0] + k * (taps[1] - taps[0]) / 3
        v[bit] = np.where(((t - delay) // (T * 2 ** k)) % 2 == 1, vdd, 0.0)
    return t, v


def test_figures_known_answer():
    ckd, first, settled = ckd_mismatch.figures(*waves_for(), 1.8)
    assert ckd == pytest.approx(520e-12, abs=2e-12)
    assert first == pytest.approx(397e-12, abs=2e-12)
    assert settled == pytest.approx(503e-12, abs=2e-12)


def test_figures_refuse_a_dead_clock_or_state():
    t, v = waves_for()
    still = dict(v, **{"xcap.ckd": np.zeros_like(t)})
    with pytest.raises(ckd_mismatch.MismatchError):
        ckd_mismatch.figures(t, still, 1.8)
    frozen = dict(v, **{bit: np.zeros_like(t) for bit in ("s0", "s1", "s2", "s3")})
    with pytest.raises(ckd_mismatch.MismatchError):
        ckd_mismatch.figures(t, frozen, 1.8)
