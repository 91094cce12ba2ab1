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


def test_aligned_deck_holds_the_preset_counts_and_leads_fb_by_50ps():
    table = [(-1e6, 0.8968), (0.0, 0.9), (1e6, 0.9031)]
    text = loop_bench.deck(ENV, band=8, pump=25, vtune=0.9, mode="aligned", t_stop=220e-9,
                           t_rstb=100e-9, align={"hold": 116e-9, "place": 132e-9, "cycles": 2,
                                                 "preset": table})
    assert "stop when time > 1.160000e-07" in text
    # the pre-run inside the run: VTUNE and C1's node held on the curve's table ...
    assert "Bpre  vpre 0 V = pwl(v(xosc), -1.0000,0.8968000, 0.0000,0.9000000, 1.0000,0.9031000)" in text
    assert ".ic v(vtune)" not in text
    assert "Bhold_c1 xtop.xlpf.n1 0 I = v(ghold) * (v(xtop.xlpf.n1) - v(vpre))" in text
    # ... the tank counted over 20 periods from 6 ns before the hold, the preset moved
    assert "rise=21 from=1.100000e-07" in text
    assert "alter vxosc dc = $&x_osc_mhz" in text
    # and the hold let go 1 ns before EN rises
    assert "let hold_off = en_delay - 1.000000e-09" in text
    assert "alter @vghold[pulse] = [ 1 0 $&hold_off 100p 100p 1 2 ]" in text
    # REF placed at the second stop, on FB's last edge, two FB edges ahead
    assert "stop when time > 1.320000e-07" in text
    assert "meas tran fb_last when v(fb)=0.9000 rise=1 from=1.240000e-07" in text
    assert "let first_fb = fb_last + 2 * 8.000000e-09" in text
    assert text.index("alter vxosc") < text.index("stop when time > 1.32") < text.index("alter @vref")
    # REF's edge leads by 50 ps, half its own edge and its path delay
    assert "let ref_delay = first_fb - 7.500000e-11 - ref_path - 8.000000e-09" in text
    with pytest.raises(loop_bench.BenchError):
        loop_bench.deck(ENV, band=8, pump=25, vtune=0.9, mode="closed", t_stop=1e-9)


def test_preset_table_is_the_curve_by_the_top_levels_offset():
    import bands
    curve = bands.Curve([0.5, 0.7, 0.9, 1.1, 1.3], [3.80e9, 3.92e9, 4.00e9, 4.06e9, 4.10e9], 12)
    table = loop_bench.preset_table(curve)
    x = np.array([p[0] for p in table])
    v = np.array([p[1] for p in table])
    assert dict(table)[0.0] == pytest.approx(curve.vtune_at(4.0e9), abs=1e-9)
    for offset in (-13.1e6, -0.2e6, 0.55e6, 11.9e6):
        # the top level counts offset above the curve: its lock voltage is lower
        assert np.interp(-offset, x, v) == pytest.approx(curve.vtune_at(4.0e9 - offset), abs=2e-6)


def test_start_of_run_refuses_a_preset_off_the_curve():
    import bands
    curve = bands.Curve([0.5, 0.9, 1.3], [3.8e9, 4.0e9, 4.2e9], 12)
    table = loop_bench.preset_table(curve)
    v_lock = curve.vtune_at(4.0e9)
    t = np.linspace(100e-9, 140e-9, 4001)
    fb = np.where((t > 112e-9) & (t < 116e-9), 1.8, 0.0)
    good = curve.vtune_at(4.0e9 - 1e6)
    figures = {"x_osc_mhz": -1.0, "ref_path": 5e-12, "hold_off": 130e-9}
    pre = loop_bench.start_of_run(figures, curve, v_lock, t, {"fb": fb, "vtune": np.full_like(t, good)},
                                  1.8, 102e-9, table)
    assert pre["offset_hz"] == pytest.approx(1e6, abs=1.0)
    assert pre["v_top"] == pytest.approx(good)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.start_of_run(figures, curve, v_lock, t, {"fb": fb, "vtune": np.full_like(t, good + 1e-4)},
                                1.8, 102e-9, table)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.start_of_run({**figures, "x_osc_mhz": 90.0}, curve, v_lock, t,
                                {"fb": fb, "vtune": np.full_like(t, good)}, 1.8, 102e-9, table)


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
