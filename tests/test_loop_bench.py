# -----------------------------------------------------------------------------
# test_loop_bench.py : the loop bench's band prediction
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import block_figures  # noqa: E402
import loop_bench  # noqa: E402
import model_bench  # noqa: E402


def bank(code, f0=4.5e9, unit=0.04, bend=0.0002):
    return f0 / np.sqrt(1 + unit * code + bend * code * code)


def test_predicted_band_known_answer():
    freqs = {c: bank(c) for c in (0, 16, 31)}
    # band 6 is 4.029 GHz and band 7 3.962 GHz
    assert loop_bench.predicted_band(freqs) == 6


def test_predicted_band_follows_target():
    freqs = {c: bank(c) for c in (0, 16, 31)}
    assert loop_bench.predicted_band(freqs, target=bank(20)) == 20
    assert loop_bench.predicted_band(freqs, target=bank(3)) == 3


def test_predicted_band_order_of_codes_does_not_matter():
    freqs = {31: bank(31), 0: bank(0), 16: bank(16)}
    assert loop_bench.predicted_band(freqs) == 6


@pytest.mark.parametrize("freqs", [{0: 4.5e9, 31: 3.6e9},
                                   {0: 4.5e9, 16: float("nan"), 31: 3.6e9},
                                   {0: 4.5e9, 16: -1.0, 31: 3.6e9}])
def test_predicted_band_refuses_bad_input(freqs):
    with pytest.raises(block_figures.BenchError):
        loop_bench.predicted_band(freqs)


# the two-run form's judgement of the transistor run
def test_correction_right_when_ref_leads_and_vtune_rises():
    assert loop_bench.correction_right([50e-12, 30e-12, 10e-12], 0.004, 288e6) == 1


def test_correction_wrong_sign_of_vtune_move():
    assert loop_bench.correction_right([50e-12, 30e-12, 10e-12], -0.004, 288e6) == 0


def test_correction_follows_sign_of_kvco_and_error():
    assert loop_bench.correction_right([-50e-12, -20e-12], -0.004, 288e6) == 1
    assert loop_bench.correction_right([50e-12, 20e-12], -0.004, -288e6) == 1


def test_correction_must_close_the_error():
    assert loop_bench.correction_right([50e-12, 60e-12], 0.004, 288e6) == 0


@pytest.mark.parametrize("error,move,kvco", [([50e-12], 0.004, 288e6),
                                             ([0.0, 1e-12], 0.004, 288e6),
                                             ([50e-12, float("nan")], 0.004, 288e6),
                                             ([50e-12, 1e-12], 0.004, 0.0)])
def test_correction_refuses_bad_input(error, move, kvco):
    with pytest.raises(block_figures.BenchError):
        loop_bench.correction_right(error, move, kvco)


def test_curve_table_is_fb_frequency_less_ref():
    import bands
    curve = bands.Curve([0.5, 0.9, 1.3], [3.8e9, 4.0e9, 4.2e9], 12)
    pairs = loop_bench.curve_table(curve, points=5)
    assert pairs[0] == pytest.approx((0.5, 3.8e9 / 32 - 125e6))
    assert pairs[2][1] == pytest.approx(0.0, abs=1.0)
    assert pairs[-1] == pytest.approx((1.3, 4.2e9 / 32 - 125e6))


ENV = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_CORNER": "tt",
       "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


def test_open_deck_steps_the_top_level_at_4ps_from_the_preset():
    text = loop_bench.deck(ENV, band=8, pump=25, vtune=0.8683, mode="open", t_stop=112e-9,
                           t_rstb=100e-9)
    assert "tran 1p 1.120000e-07 0 4.000e-12" in text
    assert ".ic v(vtune)=0.86830" in text
    # band 8 = 01000 and code 25 = 11001 through 1k to their rails
    assert "Rb3 b3 vdd 1k" in text and "Rb4 b4 vss 1k" in text
    assert "Rc4 c4 vdd 1k" in text and "Rc1 c1 vss 1k" in text
    assert "Ven  en_s 0 0" in text and "PULSE(0 1.8 1.000000e-07" in text


def test_aligned_deck_leads_fb_by_50ps_and_refuses_an_unknown_mode():
    text = loop_bench.deck(ENV, band=8, pump=25, vtune=0.9, mode="aligned", t_stop=220e-9,
                           t_rstb=100e-9, align={"hold": 112e-9, "cycles": 3, "ref_path": 5e-12})
    assert "stop when time > 1.120000e-07" in text
    assert "let first_fb = fb_release + 3 * 8.000000e-09" in text
    # REF's edge leads by 50 ps, its path delay and half its own edge
    assert "let ref_delay = first_fb - 8.000000e-11 - 8.000000e-09" in text
    with pytest.raises(loop_bench.BenchError):
        loop_bench.deck(ENV, band=8, pump=25, vtune=0.9, mode="closed", t_stop=1e-9)


def test_settling_deck_wires_the_measured_values():
    import bands
    curve = bands.Curve([0.5, 0.9, 1.3], [3.8e9, 4.0e9, 4.2e9], 12)
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    text = loop_bench.settling_deck(env, curve=curve, pump=19, vtune=0.9, cv=1.7e-12,
                                     r_feed=380.0, cycles=75, fb_rise=65e-12,
                                     point={"i_icp": 6e-5, "vcala": 0.71, "vcalm": 0.86,
                                            "vcalb": 1.01})
    assert "Rfeed vtune vvar 380" in text
    assert "Iicp  vdd icp 6.000000e-05" in text and "Vvcal_m vcal_m vss 0.860000" in text
    assert "Xbias" not in text
    # FB's edge from the gain that gives 65 ps from 10 to 90 %
    assert "tanh(43.0399 " in text and "Cvar  vvar vss 1.7e-12" in text
    # code 19 = 10011: c4, c1 and c0 high
    assert "Rc4 c4 vdd" in text and "Rc3 c3 vss" in text and "Rc0 c0 vdd" in text
    assert ".ic v(vtune)=0.90000" in text
    t_stop = float(text.split("tran 1p ")[1].split()[0])
    assert t_stop == pytest.approx(24e-9 + 75.5 * 8e-9)


def test_largest_magnitude_keeps_the_sign_in_both_orders():
    assert model_bench.largest_magnitude([12.5, -310.0, 40.0]) == -310.0
    assert model_bench.largest_magnitude([40.0, -310.0, 12.5]) == -310.0
    assert model_bench.largest_magnitude([-2.0, 300.0]) == 300.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_largest_magnitude_refuses_bad_input(values):
    with pytest.raises(block_figures.BenchError):
        model_bench.largest_magnitude(values)
