# -----------------------------------------------------------------------------
# test_noise.py : jitter integration, ISF and edge-noise measurement
# -----------------------------------------------------------------------------
import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


budget = load("noise_budget", "model/noise.py")
bench = load("noise_sources", "benches/noise.py")

F = np.logspace(3, 9, 301)


# integration
def test_flat_density_integrates_to_its_band():
    s0 = 1e-36
    expected = math.sqrt(s0 * (40e6 - 10e3))
    assert budget.jitter(F, np.full_like(F, s0)) == pytest.approx(expected, rel=0.01)


def test_inverse_square_density():
    a = 1e-24
    expected = math.sqrt(a * (1 / 10e3 - 1 / 40e6))
    assert budget.jitter(F, a / F ** 2) == pytest.approx(expected, rel=0.01)


def test_twice_the_density_is_root_two_the_jitter():
    s = 1e-30 / F + 1e-36
    assert budget.jitter(F, 2 * s) / budget.jitter(F, s) == pytest.approx(math.sqrt(2), rel=1e-6)


def test_band_not_covered_fails():
    with pytest.raises(budget.BudgetError):
        budget.jitter(np.logspace(5, 9, 50), np.ones(50))
    with pytest.raises(budget.BudgetError):
        budget.jitter(np.logspace(3, 7, 50), np.ones(50))


@pytest.mark.parametrize("garble", ["nan", "negative", "descending", "short"])
def test_garbled_density_fails(garble):
    f, s = F.copy(), np.full_like(F, 1e-36)
    if garble == "nan":
        s[10] = np.nan
    elif garble == "negative":
        s[10] = -1e-36
    elif garble == "descending":
        f = f[::-1]
    else:
        f, s = f[:1], s[:1]
    with pytest.raises(budget.BudgetError):
        budget.jitter(f, s)


def test_phase_noise_of_known_timing_density():
    # 1 fs^2/Hz at 4 GHz: S_phi = (2 pi 4e9)^2 1e-30 = 6.3e-10, L = S_phi / 2
    level = budget.phase_noise_dbc(np.array([1e-30]), 4e9)[0]
    assert level == pytest.approx(10 * math.log10((2 * math.pi * 4e9) ** 2 * 1e-30 / 2), abs=1e-9)


# flicker and white split
def test_flicker_and_white_recovered():
    f = np.logspace(3, 11, 41)
    a, w = budget.flicker_and_white(f, 1e-10 / f + 1e-17)
    assert a == pytest.approx(1e-10, rel=0.01)
    assert w == pytest.approx(1e-17, rel=0.01)


def test_edge_density_of_white_stage():
    f_s = np.logspace(3, 11, 41)
    w, slope, swing, capacitance, rate = 1e-22, 3e10, 1.8, 30e-15, 125e6
    current = capacitance * slope
    stage = {"x": {"slope": slope, "swing": swing, "c_node": capacitance, "i_edge": 0.0,
                   "f": f_s.tolist(), "i2_hz": np.full(41, w).tolist()}}
    psd = budget.edge_psd(stage, F, rate)
    variance = w * (swing / slope) / (2 * current ** 2)
    assert psd[0] == pytest.approx(2 * variance / rate, rel=0.01)
    stronger = {"x": {**stage["x"], "c_node": 2 * capacitance}}
    assert budget.edge_psd(stronger, F, rate)[0] == pytest.approx(psd[0] / 4, rel=1e-6)


def test_edge_density_of_flicker_stage():
    f_s = np.logspace(3, 11, 41)
    a, slope, swing, capacitance = 1e-15, 3e10, 1.8, 30e-15
    current = capacitance * slope
    stage = {"x": {"slope": slope, "swing": swing, "c_node": capacitance, "i_edge": 0.0,
                   "f": f_s.tolist(), "i2_hz": (a / f_s).tolist()}}
    psd = budget.edge_psd(stage, F, 125e6)
    expected = (swing / slope / 2) ** 2 * (a / F[0]) / current ** 2
    assert psd[0] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("factor_ac, factor_dc", [(1.0, 3.0), (3.0, 1.0)])
def test_edge_current_is_the_larger_figure(factor_ac, factor_dc):
    f_s = np.logspace(3, 11, 41)
    slope, capacitance = 3e10, 10e-15
    stage = {"slope": slope, "swing": 1.8, "c_node": factor_ac * capacitance,
             "i_edge": factor_dc * capacitance * slope,
             "f": f_s.tolist(), "i2_hz": np.full(41, 1e-22).tolist()}
    reference = {**stage, "c_node": 3 * capacitance, "i_edge": 0.0}
    assert budget.edge_psd({"x": stage}, F, 125e6)[0] == pytest.approx(
        budget.edge_psd({"x": reference}, F, 125e6)[0], rel=1e-9)


def test_edge_chain_without_switching_stage_fails():
    with pytest.raises(budget.BudgetError):
        budget.edge_psd({"x": {"slope": 0.0, "swing": 1.0, "c_node": 1e-14, "i_edge": 0.0}}, F, 125e6)
    with pytest.raises(budget.BudgetError):
        budget.edge_psd({"x": {"slope": 1e10, "swing": 1.0}}, F, 125e6)
    with pytest.raises(budget.BudgetError):
        budget.edge_psd({"x": {"slope": 1e10, "swing": 1.0, "c_node": 1e-14, "i_edge": 0.0,
                               "f": [1, 2], "i2_hz": [1]}}, F, 125e6)


def test_budget_without_a_source_fails():
    loop = {"icp": 1e-3, "kvco": 3e8, "c_vtune": 1.5e-12, "r_feed": 1.1e3, "n_div": 32,
            "f_ref": 125e6, "t_reset": 200e-12,
            "filter": {"r1": 2.4e3, "c1": 109e-12, "c2": 0.49e-12, "r3": 500, "c3": 0.49e-12}}
    with pytest.raises(budget.BudgetError):
        budget.budget({"qvco": {}}, loop)
    with pytest.raises(budget.BudgetError):
        budget.budget({}, {k: v for k, v in loop.items() if k != "icp"})


# impulse sensitivity from kicks
def synthetic_kicks(h_true, period=250e-12, charge=10e-15, spacing=10):
    edges = np.arange(400) * period
    kicks, delay = [], np.zeros_like(edges)
    for k, h in enumerate(h_true):
        t = edges[6 + k * spacing] + (k + 0.5) / len(h_true) * period
        kicks.append(t)
        # a phase advance of h q moves later edges earlier
        delay[edges > t] -= h * charge * period / (2 * math.pi)
    return edges, edges + delay, kicks, charge


def test_isf_recovers_values_and_sign():
    h_true = [3e12 * math.sin(2 * math.pi * (k + 0.5) / 24) for k in range(24)]
    edges, kicked, kicks, charge = synthetic_kicks(h_true)
    phases, h, period = bench.isf_from_kicks(edges, kicked, kicks, charge)
    assert period == pytest.approx(250e-12)
    assert np.allclose(h, h_true, rtol=1e-6, atol=1e6)
    assert phases[0] == pytest.approx(2 * math.pi * 0.5 / 24, rel=1e-6)
    # the same delays read with the runs swapped give the opposite sign
    _, swapped, _ = bench.isf_from_kicks(kicked, edges, kicks, charge)
    assert np.allclose(swapped, -np.array(h_true), rtol=1e-3, atol=1e9)


def test_isf_with_slipped_cycle_fails():
    edges, kicked, kicks, charge = synthetic_kicks([1e12] * 24)
    with pytest.raises(bench.NoiseError):
        bench.isf_from_kicks(edges, kicked[1:], kicks, charge)


def test_fourier_fit_of_known_isf():
    x = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    y = 0.2 + np.sin(x) - 0.3 * np.cos(2 * x)
    c = bench.fourier_fit(x, y)
    assert bench.fourier_eval(c, np.array([0.7]))[0] == pytest.approx(
        0.2 + math.sin(0.7) - 0.3 * math.cos(1.4), rel=1e-9)


# waveform helpers
def test_last_crossing_takes_the_later_edge():
    t = np.linspace(0, 4, 401)
    v = np.where((t > 1) & (t < 3), 1.0, 0.0) + 0.0 * t
    when, slope = bench.last_crossing(t, v, 0.5, 3.5, 3.0)
    assert when == pytest.approx(3.0, abs=0.011)
    when, _ = bench.last_crossing(t, v, 0.5, 2.5, 3.0)
    assert when == pytest.approx(1.0, abs=0.011)
    assert bench.last_crossing(t, v, 0.5, 0.9, 0.5) is None


def test_raw_file_read_and_garbled(tmp_path):
    data = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5]])
    header = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
              "\t1\tv(ip)\tvoltage\n\t2\tvdd#branch\tcurrent\nBinary:\n")
    good = tmp_path / "good.raw"
    good.write_bytes(header.encode() + data.astype("<f8").tobytes())
    names, read = bench.read_raw(str(good))
    assert names == ["time", "v(ip)", "vdd#branch"]
    assert np.array_equal(read, data)
    assert bench.node_name("v(ip)") == "ip" and bench.node_name("vdd#branch") is None
    short = tmp_path / "short.raw"
    short.write_bytes(header.encode() + data.astype("<f8").tobytes()[:-8])
    with pytest.raises(bench.NoiseError):
        bench.read_raw(str(short))
    text = tmp_path / "text.raw"
    text.write_text("Title: t\nValues:\n")
    with pytest.raises(bench.NoiseError):
        bench.read_raw(str(text))


def test_coil_noise_from_its_values():
    coil = bench.coil_noise(4e9, 27.0)
    kt4 = 4 * bench.BOLTZMANN * 300.15
    w = 2 * math.pi * 4e9
    assert coil["series_a2_hz"] == pytest.approx(
        kt4 * coil["R1"] / (coil["R1"] ** 2 + (w * coil["L1"]) ** 2), rel=1e-9)
    assert 0 < coil["substrate_a2_hz"] < kt4 / coil["Rsub_a"]


def test_reference_jitter_rises_by_root_ten_for_ten_db():
    loop = {"icp": 1.14e-3, "kvco": 2.9e8, "c_vtune": 0.7e-12, "r_feed": 1.1e3, "n_div": 32,
            "f_ref": 125e6, "t_reset": 210e-12,
            "filter": {"r1": 2.4e3, "c1": 109e-12, "c2": 0.49e-12, "r3": 500, "c3": 0.49e-12}}
    low = budget.reference_jitter(loop, -150.0)
    assert budget.reference_jitter(loop, -140.0) / low == pytest.approx(math.sqrt(10), rel=1e-6)
    # in band the output follows the reference in time: 40 MHz of a flat
    # density is an upper bound, the loop's 4 MHz bandwidth a lower one
    s_x = 2 * 1e-15 / (2 * math.pi * 125e6) ** 2
    assert math.sqrt(s_x * 4e6) * 1e12 < low < math.sqrt(s_x * 40e6) * 1e12


# lock point from a parameter set
def parameter_set():
    values = {"f_ref": 125e6, "n_div": 32, "vcal_a": 0.7, "vcal_m": 0.85, "vcal_b": 1.0,
              "r_feed": 1.1e3, "t_reset": 210e-12, "temp": 27.0,
              "r1": 2.4e3, "c1": 109e-12, "c2": 0.49e-12, "r3": 500.0, "c3": 0.49e-12,
              "nv": 5}
    for k, v in enumerate((0.4, 0.625, 0.85, 1.075, 1.3)):
        values[f"v_{k}"] = v
        for band, f_mid in ((0, 4.10e9), (1, 4.02e9), (2, 3.94e9)):
            values[f"f_{band}_{k}"] = f_mid + 250e6 * (v - 0.85)
    for band in range(3):
        values[f"cv_{band}"] = (1.0 + band) * 1e-12
    for k in range(5):
        values[f"icp_up_bit{k}"] = 60e-6 * 2 ** k
        values[f"icp_dn_bit{k}"] = 62e-6 * 2 ** k
    return values


def test_lock_point_picks_band_and_slope():
    point = budget.loop_point({**parameter_set(), "k_pd": 0.8}, code=5)
    assert point["band"] == 1
    assert point["vtune"] == pytest.approx(0.85 - 0.02e9 / 250e6, rel=1e-6)
    assert point["kvco"] == pytest.approx(250e6, rel=1e-6)
    # the detector's share of the code's current
    assert point["icp"] == pytest.approx(0.8 * 0.5 * (60e-6 + 62e-6) * 5, rel=1e-9)
    assert point["c_vtune"] == pytest.approx(2e-12)


def test_lock_point_without_the_detector_gain_fails():
    with pytest.raises(ValueError):
        budget.loop_point(parameter_set(), code=5)


def test_lock_point_without_its_capacitance_fails():
    values = {**parameter_set(), "k_pd": 0.8}
    del values["cv_1"]
    with pytest.raises(ValueError):
        budget.loop_point(values, code=5)


def test_qvco_density_follows_its_sources():
    qvco = {"white_rad2_s2_hz": 100.0, "coil_rad2_s2_hz": 20.0,
            "flicker": {"k_hz_per_v": {"nmos": 0.0, "pmos": 0.0, "tail": 0.0, "tails": 0.0},
                        "gate": {name: {"f": F.tolist(), "v2_hz": np.full_like(F, 1e-16).tolist()}
                                 for name in ("nmos", "pmos", "tail", "pbias")}}}
    f = np.array([1e6])
    phase = budget.qvco_phase(qvco, f)
    assert phase["thermal"][0] == pytest.approx(100.0 / (2 * math.pi * 1e6) ** 2)
    qvco["flicker"]["k_hz_per_v"]["tails"] = 1e9
    # K^2 S_v / f^2: 1e18 * 1e-16 / 1e12
    assert budget.qvco_phase(qvco, f)["flicker"][0] == pytest.approx(1e-10, rel=1e-6)


def test_all_zero_spectrum_fails():
    # ngspice writes zeros for the noise of a node that does not exist
    table = np.column_stack([F[:20], np.zeros(20)])
    assert not bench.usable(table)
    assert bench.usable(np.column_stack([F[:20], np.full(20, 1e-9)]))
    with pytest.raises(budget.BudgetError):
        budget.spectrum({"f": F.tolist(), "v2_hz": np.zeros_like(F).tolist()}, "v2_hz")


def test_plateau_signs_cancel_a_linear_drift():
    # f = f0 + K v + drift t over four plateaus
    k_true, drift = 2e8, 1e6
    freqs = [4e9 + k_true * sign * bench.OFFSET + drift * n for n, sign in enumerate(bench.SIGNS)]
    assert bench.plateau_sensitivity(freqs) == pytest.approx(k_true, rel=1e-9)
    assert bench.plateau_sensitivity(freqs[::-1]) == pytest.approx(k_true, rel=1e-9)
    with pytest.raises(bench.NoiseError):
        bench.plateau_sensitivity(freqs[:2])


def test_instance_follows_the_port_order():
    text = ".subckt cell A b C\n+ d\nR1 A b 1\n.ends\n"
    assert bench.ports(text, "cell") == ["A", "b", "C", "d"]
    line = bench.instance(text, "cell", "X1", {"a": "n1", "B": "n2", "c": "n3", "D": "n4"})
    assert line == "X1 n1 n2 n3 n4 cell"
    with pytest.raises(bench.NoiseError):
        bench.instance(text, "cell", "X1", {"a": "n1", "B": "n2", "c": "n3"})
    with pytest.raises(bench.NoiseError):
        bench.ports(text, "other")
