# -----------------------------------------------------------------------------
# test_tuning_measure.py : tuning bench counts, schedule and band overlap
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tuning  # noqa: E402
import waves  # noqa: E402
from spice import SpiceError  # noqa: E402


def sine(freq, stop=20e-9, points=60, chirp=0.0):
    """A sine sampled `points` a cycle; chirp is its relative frequency change over stop."""
    t = np.arange(int(stop * freq * points)) / (points * freq)
    phase = 2 * math.pi * freq * (t + 0.5 * chirp * t * t / stop)
    return t, 0.5 * np.sin(phase + 0.3)


# frequency
def test_frequency_of_a_4ghz_sine():
    t, v = sine(4.0e9)
    assert tuning.frequency(t, v, 5e-9, 10e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_of_a_2ghz_sine_is_not_doubled():
    t, v = sine(2.0e9)
    assert tuning.frequency(t, v, 2e-9, 20e-9) == pytest.approx(2.0e9, rel=1e-4)
    assert tuning.frequency(t, -v, 2e-9, 20e-9) == pytest.approx(2.0e9, rel=1e-4)


def test_frequency_counts_only_inside_the_window():
    t1, v1 = sine(3.5e9, stop=10e-9)
    t2, v2 = sine(4.2e9, stop=10e-9)
    t, v = np.append(t1, t2 + 10e-9), np.append(v1, v2)
    assert tuning.frequency(t, v, 0.5e-9, 9.5e-9) == pytest.approx(3.5e9, rel=1e-3)
    assert tuning.frequency(t, v, 10.5e-9, 19.5e-9) == pytest.approx(4.2e9, rel=1e-3)


def test_frequency_of_alternating_periods_is_their_mean():
    # cycles of 240 and 260 ps in turn, as a divider's alternate-cycle load gives
    periods = np.tile([240e-12, 260e-12], 20)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    t = np.linspace(0, edges[-1], 40001)
    v = np.sin(2 * math.pi * np.interp(t, edges, np.arange(edges.size)))
    assert tuning.frequency(t, v, 1e-12, edges[17] + 1e-12) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_needs_twelve_cycles_in_the_window():
    t, v = sine(4.0e9)
    assert tuning.frequency(t, v, 10e-9, 13.3e-9) == pytest.approx(4.0e9, rel=1e-4)
    with pytest.raises(waves.MeasureError):
        tuning.frequency(t, v, 10e-9, 12.6e-9)


def test_frequency_of_a_flat_trace_fails():
    t = np.linspace(0, 20e-9, 4000)
    with pytest.raises(waves.MeasureError):
        tuning.frequency(t, np.full_like(t, 0.7), 0.0, 20e-9)


def test_counted_frequency_of_a_steady_sine():
    t, v = sine(3.6e9)
    f, change = tuning.counted_frequency(t, v, 10e-9, 14e-9)
    assert f == pytest.approx(3.6e9, rel=1e-4)
    assert abs(change) < 1e-5


@pytest.mark.parametrize("chirp", [2e-3, -2e-3])
def test_counted_frequency_shows_the_sign_of_a_drift(chirp):
    # 0.2% over 20 ns: 0.04% between the halves of an 8 ns count
    t, v = sine(3.6e9, chirp=chirp)
    _, change = tuning.counted_frequency(t, v, 10e-9, 18e-9)
    assert change == pytest.approx(chirp * 4e-9 / 20e-9, rel=0.2)


def table_of(changes):
    return {(0, code): (4e9, change, 0.0, "i0a") for code, change in enumerate(changes)}


def test_unsettled_counts_are_named_in_either_direction():
    moved = tuning.unsettled(table_of([1e-5, -3e-4, 5e-5, 3e-4]), (0.4, 1.3))
    assert len(moved) == 2
    assert moved[0].startswith("code 1 at 0.40 V") and moved[1].startswith("code 3 at 0.40 V")


def test_a_count_without_a_drift_figure_is_unsettled():
    assert len(tuning.unsettled(table_of([float("nan")]), (0.4, 1.3))) == 1


# overlap and figures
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


def test_figures_take_each_range_from_either_end():
    curves = curves_with_steps()
    falling = {k: f[::-1] for k, f in curves.items()}
    assert tuning.tuning_figures(falling) == pytest.approx(tuning.tuning_figures(curves))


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


# schedule
def test_sweep_counts_every_code_at_every_level_once():
    points = tuning.sweep(range(32), (0.4, 0.85, 1.3))
    assert sorted(points) == [(i, c) for i in range(3) for c in range(32)]


def test_sweep_toggles_one_bit_a_code_and_keeps_the_code_across_a_level():
    points = tuning.sweep(range(32), (0.4, 1.3))
    for (i0, c0), (i1, c1) in zip(points, points[1:]):
        if i0 == i1:
            assert bin(c0 ^ c1).count("1") == 1
        else:
            assert c0 == c1
    toggles = [c0 ^ c1 for (_, c0), (_, c1) in zip(points, points[1:])]
    assert toggles.count(16) == 2 and toggles.count(1) == 32


def test_hold_follows_the_toggled_bit_and_the_level_step():
    assert tuning.hold(None, (0, 5)) == tuning.START
    assert tuning.hold((0, 8), (0, 24)) == tuning.SETTLE_ON[4]
    assert tuning.hold((0, 24), (0, 8)) == tuning.SETTLE_OFF[4]
    assert tuning.hold((0, 2), (0, 3)) == tuning.SETTLE_ON[0]
    assert tuning.hold((0, 7), (0, 5)) == tuning.SETTLE_OFF[1]
    assert tuning.hold((0, 16), (1, 16)) == tuning.RETUNE
    assert tuning.hold((0, 0), (1, 16)) == max(tuning.RETUNE, tuning.SETTLE_ON[4])
    assert tuning.SETTLE_OFF[4] < tuning.SETTLE_ON[4]


def test_timeline_counts_after_each_hold():
    points = [(0, 0), (0, 1), (1, 1)]
    windows, changes, stop = tuning.timeline(points)
    first = tuning.START
    second = first + tuning.COUNT + tuning.SETTLE_ON[0]
    assert windows[0] == pytest.approx((first, first + tuning.COUNT))
    assert windows[1] == pytest.approx((second, second + tuning.COUNT))
    assert changes[2] == pytest.approx(second + tuning.COUNT)
    assert stop == pytest.approx(changes[2] + tuning.RETUNE + tuning.COUNT)


def test_pwl_steps_only_where_the_value_changes():
    text = tuning.pwl([0.0, 10e-9, 20e-9], [0.0, 0.0, 1.8])
    assert text == "0.0000n 0.0000 20.0000n 0.0000 20.1000n 1.8000"


def test_split_keeps_order_and_covers_every_point():
    points = tuning.sweep(range(32), (0.4, 1.3))
    chunks = tuning.split(points, 3)
    assert len(chunks) == 3 and sum(chunks, []) == points
    assert max(map(len, chunks)) - min(map(len, chunks)) <= 1


def test_deck_drives_each_bit_from_the_schedule():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    text, windows = tuning.deck(env, [(0, 8), (0, 24), (1, 24)], (0.4, 1.3),
                                currents={"ivco": 1e-4, "icml": 2e-4})
    b4 = next(line for line in text.splitlines() if line.startswith("Vb4 "))
    b3 = next(line for line in text.splitlines() if line.startswith("Vb3 "))
    vtune = next(line for line in text.splitlines() if line.startswith("Vtune "))
    step = (tuning.START + tuning.COUNT) * 1e9
    assert b4.endswith(f"PWL(0.0000n 0.0000 {step:.4f}n 0.0000 {step + 0.1:.4f}n 1.8000)")
    assert "0.0000n 1.8000" in b3 and b3.count("n ") == 1
    assert "0.4000" in vtune and "1.3000" in vtune
    assert len(windows) == 3


def test_deck_takes_the_bias_block_as_its_currents():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    text, _ = tuning.deck(env, [(0, 8)], (0.4,), currents={"ivco": 1.01e-4, "icml": 2.02e-4})
    lines = text.splitlines()
    assert "Iivco vdd ivco 1.010000e-04" in lines and "Iicml vdd icml 2.020000e-04" in lines
    assert not any(line.startswith("Xbias") for line in lines)
    with pytest.raises(tuning.SpiceError):
        tuning.deck(env, [(0, 8)], (0.4,))


def test_bias_deck_measures_both_outputs_on_the_loaded_qvco():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    text = tuning.bias_deck(env)
    assert "Xbias vdd 0 pdn ivco_b icml_b icp ibuf vcala vcalm vcalb bias" in text
    assert "Vmivco ivco_b ivco 0" in text and "Vmicml icml_b icml 0" in text
    assert all(line in text for line in tuning.LOADED_QVCO)
    assert 'echo "ivco = $&ivco"' in text and 'echo "icml = $&icml"' in text


# waveform file
def test_read_wave_of_a_good_file(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.array([[0.0, 1.0, 2.0], [1e-12, 1.5, 2.5], [1e-12, 1.6, 2.6],
                               [2e-12, 1.7, 2.7]]))
    time, columns = tuning.read_wave(path, ("a", "b"))
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(columns["b"]) == [2.0, 2.6, 2.7]


def test_read_wave_of_a_missing_file_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        tuning.read_wave(tmp_path / "none.txt", ("a",))


def test_read_wave_with_missing_columns_fails(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.ones((10, 2)) * np.arange(10)[:, None])
    with pytest.raises(waves.MeasureError):
        tuning.read_wave(path, ("a", "b"))


def test_read_wave_of_garbled_text_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-12 x\n2e-12 nan\n")
    with pytest.raises(waves.MeasureError):
        tuning.read_wave(path, ("a",))


def test_read_wave_with_non_finite_samples_fails(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.array([[0.0, 1.0], [1e-12, np.nan], [2e-12, 1.0]]))
    with pytest.raises(waves.MeasureError):
        tuning.read_wave(path, ("a",))


# entry points
def test_curves_without_a_header_fails(tmp_path):
    env = {"SIGNOFF_NETLIST": "n.sp", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
           "SIGNOFF_CORNER": "tt"}
    with pytest.raises(SpiceError):
        tuning.curves(env, tmp_path, [0, 1], (0.4, 1.3))


def test_missing_environment_stops_the_bench(monkeypatch, capsys):
    for name in tuning.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert tuning.main() == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
