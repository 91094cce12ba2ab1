# -----------------------------------------------------------------------------
# test_loop_model.py : loop gain, bands judged, trim and bench measures
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import bands  # noqa: E402
import block_figures  # noqa: E402
import loop_bench  # noqa: E402
import model_bench  # noqa: E402
import loop  # noqa: E402
import params  # noqa: E402

# R1 alone above a zero far below the crossover
PLAIN = {"r1": 2.4e3, "c1": 1e-6, "c2": 1e-18, "r3": 1e-3, "c3": 1e-18}
BUILT = {"r1": 2.4e3, "c1": 109e-12, "c2": 0.51e-12, "r3": 0.5e3, "c3": 0.51e-12}


# -----------------------------------------------------------------------------
# loop.py
# -----------------------------------------------------------------------------
def test_crossover_and_margin_of_a_plain_resistor_loop():
    icp, kvco = 1e-3, 300e6
    fc, pm = loop.crossover_and_margin(icp, kvco, 1e-18, 0.0, PLAIN)
    expected = icp * PLAIN["r1"] * kvco / (2 * math.pi * loop.N_DIV)   # 3.58 MHz
    assert fc == pytest.approx(expected, rel=0.005)
    # one integrator less the REF sampling delay: 90 - w_c T_ref / 2
    assert pm == pytest.approx(90.0 - math.degrees(math.pi * fc / loop.F_REF), abs=0.2)
    # with no sampling delay the closed loop is first order: -3 dB at f_c
    f3db = loop.closed_loop_bandwidth(icp, kvco, 1e-18, 0.0, PLAIN, f_ref=1e15)
    assert f3db == pytest.approx(expected, rel=0.01)


def test_transimpedance_matches_a_nodal_solution():
    f, cv, r_feed = 4e6, 1.2e-12, 1.1e3
    s = 2j * math.pi * f
    r1, c1, c2, r3, c3 = (BUILT[k] for k in ("r1", "c1", "c2", "r3", "c3"))
    # nodes: CPOUT, C1's top, VTUNE, varactors
    y = np.zeros((4, 4), dtype=complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    branch(0, 1, 1 / r1)
    branch(1, None, s * c1)
    branch(0, None, s * c2)
    branch(0, 2, 1 / r3)
    branch(2, None, s * c3)
    branch(2, 3, 1 / r_feed)
    branch(3, None, s * cv)
    v = np.linalg.solve(y, np.array([1, 0, 0, 0], dtype=complex))
    assert loop.filter_transimpedance(s, BUILT, cv, r_feed) == pytest.approx(v[3], rel=1e-9)


def test_crossover_scales_with_pump_current_and_the_feed_pole_costs_margin():
    fc1, _ = loop.crossover_and_margin(0.5e-3, 300e6, 1e-18, 0.0, PLAIN)
    fc2, _ = loop.crossover_and_margin(1.0e-3, 300e6, 1e-18, 0.0, PLAIN)
    assert fc2 / fc1 == pytest.approx(2.0, rel=0.01)
    fc, pm_bare = loop.crossover_and_margin(1.1e-3, 300e6, 2.5e-12, 0.0, BUILT)
    _, pm_fed = loop.crossover_and_margin(1.1e-3, 300e6, 2.5e-12, 1.1e3, BUILT)
    expected = math.degrees(math.atan(2 * math.pi * fc * 1.1e3 * 2.5e-12))
    assert pm_bare - pm_fed == pytest.approx(expected, rel=0.15)


def test_bad_inputs_fail():
    for args in ((0.0, 300e6, 1e-12, 1e3), (1e-3, -300e6, 1e-12, 1e3),
                 (1e-3, 300e6, 0.0, 1e3), (1e-3, 300e6, 1e-12, -1.0)):
        with pytest.raises(ValueError):
            loop.crossover_and_margin(*args, BUILT)
    with pytest.raises(ValueError):
        loop.crossover_and_margin(1e-3, 300e6, 1e-12, 1e3, {**BUILT, "c1": 0.0})


# -----------------------------------------------------------------------------
# bands.py: a known table
# -----------------------------------------------------------------------------
GRID = [0.40, 0.625, 0.85, 1.075, 1.30]
KVCO = 300e6


def linear_table(offset=3e6, step=25e6):
    """Band b: 3.6 GHz + b x step + offset at 0.85 V, 300 MHz/V."""
    return {b: [3.6e9 + b * step + offset + KVCO * (v - 0.85) for v in GRID] for b in range(32)}


def curves_of(table):
    return {b: bands.Curve(GRID, f, b) for b, f in table.items()}


def test_bands_judged_in_a_known_table():
    rows = bands.judged(curves_of(linear_table()), 0.70, 0.85, 1.00, 125e6, 13700)
    assert len(rows) == 33                       # 200 MHz in quarter bands of 25 MHz
    assert rows[0]["target"] == pytest.approx(3.90e9)
    assert rows[-1]["target"] == pytest.approx(4.10e9)
    assert sorted({r["band"] for r in rows}) == list(range(12, 21))
    first = rows[0]
    assert first["band"] == 12
    assert first["vtune"] == pytest.approx(0.85 - 3e6 / KVCO, abs=1e-6)
    assert first["kvco"] == pytest.approx(KVCO, rel=1e-6)
    assert first["ratio"] == pytest.approx(1.0, rel=1e-6)
    # 90 MHz over the window is 737 or 738 counts; 19 x 737 lies nearest 13700
    assert first["dcount"] in (737, 738)
    assert {r["code"] for r in rows} == {19}


def test_the_nearest_band_on_either_side_is_picked():
    curves = curves_of(linear_table(offset=10e6))    # band 12 at 3.910 GHz at V_CAL_M
    assert bands.pick_band(curves, 0.85, 3.9e9) == 12      # 10 MHz above
    assert bands.pick_band(curves, 0.85, 3.924e9) == 13    # 11 MHz below band 13
    assert bands.pick_band(curves, 0.85, 3.921e9) == 12


def test_kvco_is_the_slope_at_lock_not_the_secant():
    # a band whose slope falls with VTUNE: 400 MHz/V at 0.4 V, 200 MHz/V at 1.3 V
    f = [3.8e9 + 400e6 * (v - 0.4) - 111.1e6 * (v - 0.4) ** 2 for v in GRID]
    curve = bands.Curve(GRID, f, 0)
    v = curve.vtune_at(4.0e9)
    assert curve.frequency(v) == pytest.approx(4.0e9, rel=1e-9)
    assert curve.slope(v) == pytest.approx(400e6 - 2 * 111.1e6 * (v - 0.4), rel=0.02)
    assert curve.slope(0.5) > curve.slope(1.2) * 1.5


def test_a_band_that_cannot_reach_its_target_or_a_falling_curve_fails():
    curve = bands.Curve(GRID, linear_table()[0], 0)
    with pytest.raises(bands.BandError):
        curve.vtune_at(4.0e9)
    with pytest.raises(bands.BandError):
        bands.Curve(GRID, [4.0e9, 4.1e9, 4.05e9, 4.2e9, 4.3e9], 3)
    with pytest.raises(bands.BandError):
        curve.frequency(1.5)


def test_trim_code_rounds_both_ways_and_clamps():
    assert bands.trim_code(1000, 13700) == 14     # 13.7: 14000 is nearer than 13000
    assert bands.trim_code(1100, 13700) == 12     # 12.45: 13200 is nearer than 14300
    assert bands.trim_code(1000, 1500) == 1       # a tie goes to the lower code
    assert bands.trim_code(10, 13700) == 31
    assert bands.trim_code(100000, 13700) == 1
    with pytest.raises(bands.BandError):
        bands.trim_code(0, 13700)
    with pytest.raises(bands.BandError):
        bands.trim_code(-5, 13700)


def test_counts_are_2ghz_cycles_in_2048_ref_cycles():
    assert bands.count(4.0e9, 125e6) == 32768
    assert bands.count(4.0e9 - 1.0, 125e6) == 32767


def test_pump_current_sums_the_bits_of_the_code():
    up = [61e-6, 122e-6, 245e-6, 488e-6, 980e-6]
    dn = [59e-6, 118e-6, 235e-6, 472e-6, 940e-6]
    assert bands.pump_current(5, up, dn) == pytest.approx(0.5 * (61 + 245 + 59 + 235) * 1e-6)
    assert bands.pump_current(20, up, dn) == pytest.approx(0.5 * (245 + 980 + 235 + 940) * 1e-6)
    for code in (0, 32):
        with pytest.raises(bands.BandError):
            bands.pump_current(code, up, dn)


def test_k_target_is_read_from_the_control_logic(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text("module m #(\n  parameter int K_TARGET = 13700,\n  parameter int W = 2\n);\n")
    assert bands.read_k_target(path) == 13700
    path.write_text("module m #(parameter int K_TARGETS = 5);\n")
    with pytest.raises(bands.BandError):
        bands.read_k_target(path)
    path.write_text("parameter int K_TARGET = 1;\nparameter int K_TARGET = 2;\n")
    with pytest.raises(bands.BandError):
        bands.read_k_target(path)
    with pytest.raises(bands.BandError):
        bands.read_k_target(tmp_path / "none.sv")


# -----------------------------------------------------------------------------
# loop.py over a parameter set
# -----------------------------------------------------------------------------
def parameter_set(table, temp=27.0, unit=60e-6):
    values = {"f_ref": 125e6, "n_div": 32, "vdd": 1.8, "temp": temp,
              "vcal_a": 0.70, "vcal_m": 0.85, "vcal_b": 1.00, "r_feed": 1.1e3}
    values.update(BUILT)
    for k in range(5):
        values[f"icp_up_bit{k}"] = unit * 2 ** k
        values[f"icp_dn_bit{k}"] = unit * 2 ** k
    values.update(params.table_values(GRID, table))
    values.update({f"cv_{b}": 1.0e-12 for b in table})
    values["k_pd"] = 1.0
    return values


def test_evaluate_uses_the_trimmed_code_and_the_measured_bits():
    rows = loop.evaluate(parameter_set(linear_table()), 13700)
    assert {r["code"] for r in rows} == {19}
    assert {round(r["icp"] * 1e6, 3) for r in rows} == {1140.0}
    fc = rows[0]["fc"]
    assert 3.0e6 < fc < 5.0e6
    # a DAC whose bit 4 is built at half weight moves the figure
    weak = parameter_set(linear_table())
    weak["icp_up_bit4"] = weak["icp_dn_bit4"] = 480e-6
    assert loop.evaluate(weak, 13700)[0]["fc"] < 0.8 * fc


def test_cross_temperature_keeps_the_band_and_code_of_the_trim():
    cold = parameter_set(linear_table(), temp=-40.0, unit=57e-6)
    # hot: every band 8 MHz lower and 20% steeper
    hot_table = {b: [3.6e9 + b * 25e6 - 5e6 + 1.2 * KVCO * (v - 0.85) for v in GRID]
                 for b in range(32)}
    hot = parameter_set(hot_table, temp=125.0, unit=63e-6)
    rows = loop.cross_temperature(cold, hot, 13700)
    assert rows[0]["band"] == 12 and rows[0]["code"] == 19
    assert rows[0]["kvco"] == pytest.approx(1.2 * KVCO, rel=1e-6)
    assert rows[0]["vtune"] == pytest.approx(0.85 + 5e6 / (1.2 * KVCO), abs=1e-6)
    assert rows[0]["icp"] == pytest.approx(19 * 63e-6)
    back = loop.cross_temperature(hot, cold, 13700)
    assert back[0]["icp"] == pytest.approx(back[0]["code"] * 57e-6)
    assert back[0]["code"] != 19                   # trimmed on the steeper curve


def test_cross_temperature_judges_a_lock_point_past_the_range_at_its_end():
    cold = parameter_set(linear_table(), temp=-40.0, unit=57e-6)
    # hot: every band 200 MHz lower, so the cold band's lock point lies past 1.30 V
    hot = parameter_set(linear_table(offset=3e6 - 200e6), temp=125.0, unit=63e-6)
    rows = loop.cross_temperature(cold, hot, 13700)
    assert not any(r["held"] for r in rows)
    assert {r["vtune"] for r in rows} == {loop.VTUNE_RANGE[1]}
    assert rows[0]["kvco"] == pytest.approx(KVCO, rel=1e-3)
    back = loop.cross_temperature(hot, cold, 13700)
    assert {r["vtune"] for r in back} == {loop.VTUNE_RANGE[0]}
    # within the range the lock point is the band's own
    near = loop.cross_temperature(cold, parameter_set(linear_table(offset=3e6 - 20e6)), 13700)
    assert all(r["held"] for r in near)


# -----------------------------------------------------------------------------
# block_figures.py and loop_bench.py measures
# -----------------------------------------------------------------------------
def test_filter_from_admittances_of_a_known_network():
    values = {"r1": 2.4e3, "c1": 109e-12, "c2": 0.51e-12, "r3": 0.5e3, "c3": 0.51e-12}

    def y_branch(f):
        w = 2 * math.pi * f
        return 1 / (values["r1"] + 1 / (1j * w * values["c1"])) + 1j * w * values["c2"]

    y = {"ylo_r": y_branch(10e3).real, "ylo_i": y_branch(10e3).imag,
         "yhi_r": y_branch(1e9).real, "yhi_i": y_branch(1e9).imag,
         "g3": 1 / values["r3"], "b3": 2 * math.pi * 10e6 * values["c3"]}
    got = block_figures.filter_from_admittances(y)
    for name, value in values.items():
        assert got[name] == pytest.approx(value, rel=1e-3), name
    with pytest.raises(block_figures.BenchError):
        block_figures.filter_from_admittances({**y, "g3": -y["g3"]})


def pin_current(plan, c_vtune, tau, drift=(-3e-6, 40.0)):
    """Pin current of steps of CV_STEP with smooth edges, a drift and 2f ripple."""
    t = np.arange(0.0, plan[-1][3] + block_figures.CV_HOLD, 2e-12)
    v = np.zeros_like(t)
    width = block_figures.CV_RAMP / 4
    for _, _, t_up, t_down in plan:
        v += block_figures.CV_STEP / 2 * (np.tanh((t - t_up - block_figures.CV_RAMP) / width)
                                        - np.tanh((t - t_down - block_figures.CV_RAMP) / width))
    # first-order response of the charge, q' = (C v - q) / tau
    q = np.zeros_like(t)
    for k in range(1, t.size):
        dt = t[k] - t[k - 1]
        q[k] = q[k - 1] + dt * (c_vtune * v[k - 1] - q[k - 1]) / tau
    current = np.gradient(q, t)
    # -3 uA drifting by 40 uA/us, as the tank settles
    current += drift[0] + drift[1] * t + 8e-6 * np.sin(2 * math.pi * 8e9 * t)
    return t, current


def test_cv_figures_recover_capacitance_and_time_constant():
    plan, _ = block_figures.cv_schedule([12, 13])
    t, current = pin_current(plan, 0.7e-12, 0.9e-9)
    result = block_figures.cv_figures(t, current, plan)
    for band in (12, 13):
        c, tau = result[band]
        assert c == pytest.approx(0.7e-12, rel=0.02)
        assert tau == pytest.approx(0.9e-9, rel=0.05)
    t, current = pin_current(plan, 2.0e-12, 0.5e-9)
    c, tau = block_figures.cv_figures(t, current, plan)[13]
    assert c == pytest.approx(2.0e-12, rel=0.02)
    assert tau == pytest.approx(0.5e-9, rel=0.08)
    with pytest.raises(Exception):
        block_figures.cv_figures(t, -current, plan)


def test_start_is_the_first_cycle_at_90_percent():
    t = np.arange(0.0, 30e-9, 2e-12)
    start = 1e-9
    envelope = np.where(t > start, 1.0 - np.exp(-(t - start) / 2e-9), 0.0)
    diff = envelope * np.sin(2 * math.pi * 4e9 * t)
    reached = block_figures.first_cycle_reaching(t, diff, 0.9)
    assert reached - start == pytest.approx(2e-9 * math.log(10), abs=0.3e-9)
    assert block_figures.first_cycle_reaching(t, 0.5 * diff, 0.9) is None


def test_agreement_is_the_largest_difference_over_the_first_error():
    transistor = [50e-12, 30e-12, 10e-12, 0.0]
    model = [50e-12, 36e-12, 8e-12, 1e-12, 5e-12]
    agree, compared = loop_bench.agreement(transistor, model)
    assert compared == 4
    assert agree == pytest.approx(12.0)
    agree_neg, _ = loop_bench.agreement([-50e-12, -30e-12], [-50e-12, -24e-12])
    assert agree_neg == pytest.approx(12.0)
    with pytest.raises(block_figures.BenchError):
        loop_bench.agreement([0.0, 1e-12], [0.0, 1e-12])
    with pytest.raises(block_figures.BenchError):
        loop_bench.agreement([50e-12], [50e-12])


def test_the_rnm_step_file_is_read_strictly(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 5.0e-11\n1 3.1e-11\n2 1.0e-11\n")
    assert loop_bench.read_step(path) == [5.0e-11, 3.1e-11, 1.0e-11]
    for text in ("0 5.0e-11\n2 1.0e-11\n", "0 5.0e-11 x\n", "0 fifty\n", ""):
        path.write_text(text)
        with pytest.raises(block_figures.BenchError):
            loop_bench.read_step(path)


def test_cv_schedule_walks_a_gray_count_and_waits_longer_after_upper_bits():
    order = block_figures.gray_order(range(32))
    assert order[:5] == [0, 1, 3, 2, 6]
    assert sorted(order) == list(range(32))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    plan, _ = block_figures.cv_schedule([7, 15, 13])          # 7 -> 15 toggles bit 3
    settle = [t_up - t_band for _, t_band, t_up, _ in plan]
    assert settle[1] == pytest.approx(block_figures.CV_SETTLE_LONG, abs=5e-12)
    assert settle[2] == pytest.approx(block_figures.CV_SETTLE, abs=5e-12)


# -----------------------------------------------------------------------------
# block_figures.py and model_bench.py: grids, parts, bad values
# -----------------------------------------------------------------------------
def test_band_curves_take_the_finer_grid_where_a_band_has_one():
    values = params.table_values([0.6, 0.8, 1.0], {3: [3.90e9, 4.00e9, 4.10e9],
                                                   4: [3.92e9, 4.02e9, 4.12e9]})
    # band 3 bends: 80 MHz over the first 0.1 V of the finer grid
    values.update(params.table_values([0.6, 0.7, 0.8, 0.9, 1.0],
                                      {3: [3.90e9, 3.98e9, 4.00e9, 4.02e9, 4.10e9]}, fine=True))
    curves = loop.band_curves(values, [3, 4])
    assert list(curves[3].v) == [0.6, 0.7, 0.8, 0.9, 1.0]
    assert list(curves[4].v) == [0.6, 0.8, 1.0]
    assert curves[3].frequency(0.7) == pytest.approx(3.98e9)


def test_grids_are_the_calibration_levels_and_their_midpoints():
    bias = {"vcal_a": 0.68, "vcal_m": 0.83, "vcal_b": 0.98}
    assert block_figures.grid_for(bias) == [0.68, 0.83, 0.98]
    assert block_figures.fine_grid_for(bias) == pytest.approx([0.68, 0.755, 0.83, 0.905, 0.98])
    # the levels themselves, unrounded: the trim reads the curve at them
    assert block_figures.grid_for({**bias, "vcal_a": 0.712364})[0] == 0.712364


def test_merged_puts_both_grids_in_order():
    got = model_bench.merged([0.6, 0.8, 1.0], [1, 3, 5], [0.6, 0.7, 0.8, 0.9, 1.0], [2, 4])
    assert got == [1, 2, 3, 4, 5]
    with pytest.raises(block_figures.BenchError):
        model_bench.merged([0.6, 0.8, 1.0], [1, 3, 5], [0.6, 0.7, 0.8, 0.9, 1.0], [2])


def fake_pump(monkeypatch, wake):
    """A pump module whose wake figure is wake (None: not matched in its window)."""
    import types
    module = types.ModuleType("pump")
    names = ["i_unit", *(f"icp_up_bit{k}" for k in range(5)),
             *(f"icp_dn_bit{k}" for k in range(5)), "q_offset", "t_reset", "t_pfd"]
    locked = {n: 1e-4 * (k + 1) for k, n in enumerate(names)}
    locked.update(q_code=19, k_pd=0.8, ng=2, g_err_0=-2e-11, g_err_1=2e-11,
                  g_q_0=-1.7e-14, g_q_1=1.9e-14)

    def lock_figures(env, folder, v_out, code, fb_rise):
        return {**locked, "q_code": code}

    def pump_figures(env, folder, v_out, code, fb_rise):
        return {**locked, "q_code": code, "i_leak": 1.5e-3, "t_wake": wake}

    module.lock_figures, module.pump_figures = lock_figures, pump_figures
    monkeypatch.setitem(sys.modules, "pump", module)
    return module


def test_an_unmatched_wake_keeps_every_other_pump_figure(monkeypatch):
    fake_pump(monkeypatch, None)
    got = block_figures.pump_values({}, "unused", 0.83, fb_rise=45e-12)
    assert got["t_wake"] is None
    assert got["i_unit"] == pytest.approx(1e-4) and got["i_leak"] == pytest.approx(1.5e-3)


def test_a_matched_wake_is_given(monkeypatch):
    fake_pump(monkeypatch, 0.4e-6)
    assert block_figures.pump_values({}, "unused", 0.83, fb_rise=45e-12)["t_wake"] == pytest.approx(0.4e-6)


def test_the_loop_bench_asks_for_no_standby_figure(monkeypatch):
    fake_pump(monkeypatch, None)
    got = block_figures.pump_values({}, "unused", 0.83, standby=False, fb_rise=45e-12)
    assert "t_wake" not in got and "i_leak" not in got
    assert got["t_pfd"] == pytest.approx(1.4e-3)


def test_a_pump_figure_missing_fails(monkeypatch):
    module = fake_pump(monkeypatch, 0.4e-6)
    module.lock_figures = lambda env, folder, v_out, code, fb_rise: {"i_unit": 1e-4}
    with pytest.raises(block_figures.BenchError):
        block_figures.pump_values({}, "unused", 0.83, standby=False, fb_rise=45e-12)


def test_cpu_ledger_adds_a_part_measured_twice(monkeypatch):
    clock = iter([10.0, 70.0, 100.0, 220.0])
    monkeypatch.setattr(block_figures.CpuLedger, "now", staticmethod(lambda: next(clock)))
    ledger = block_figures.CpuLedger()
    ledger.mark("tuning")
    ledger.mark("pump")
    ledger.mark("tuning")
    assert ledger.minutes == {"tuning": pytest.approx(3.0), "pump": pytest.approx(0.5)}


# -----------------------------------------------------------------------------
# bands counted at V_CAL_M alone
# -----------------------------------------------------------------------------
def test_a_level_is_read_at_v_cal_m_only():
    level = bands.Level(0.85, 3.95e9, 14)
    assert level.frequency(0.85) == 3.95e9
    with pytest.raises(bands.BandError, match="0.8500 V only"):
        level.frequency(0.70)
    for bad in (float("nan"), 0.0, -3.9e9):
        with pytest.raises(bands.BandError):
            bands.Level(0.85, bad, 14)


def test_picks_among_levels_and_curves_agree_with_curves_alone():
    table = linear_table(offset=10e6)
    curves = curves_of(table)
    mixed = {b: (curves[b] if 12 <= b <= 20 else bands.Level(0.85, table[b][2], b))
             for b in table}
    for target in (3.88e9, 3.9e9, 3.921e9, 3.924e9, 4.1e9, 4.2e9):
        assert bands.pick_band(mixed, 0.85, target) == bands.pick_band(curves, 0.85, target)
    assert bands.targets(mixed, 0.85) == bands.targets(curves, 0.85)
    assert bands.judged(mixed, 0.70, 0.85, 1.00, 125e6, 13700) == \
        bands.judged(curves, 0.70, 0.85, 1.00, 125e6, 13700)


def test_a_picked_band_counted_at_v_cal_m_alone_is_refused():
    table = linear_table()
    mixed = {b: (bands.Level(0.85, table[b][2], b) if b == 15 else bands.Curve(GRID, table[b], b))
             for b in table}
    with pytest.raises(bands.BandError, match="band 15"):
        bands.judged(mixed, 0.70, 0.85, 1.00, 125e6, 13700)


def test_evaluate_with_the_other_bands_at_v_cal_m_alone_gives_the_same_rows():
    table = linear_table()
    whole = parameter_set(table)
    part = parameter_set({b: f for b, f in table.items() if 12 <= b <= 20})
    part.update(params.mid_values({b: f[2] for b, f in table.items() if not 12 <= b <= 20}))
    assert loop.evaluate(part, 13700) == loop.evaluate(whole, 13700)
    # a band with part of its curve and no fm_B is refused, never left out
    del part["f_16_0"]
    with pytest.raises(params.ParamsError, match="16"):
        loop.evaluate(part, 13700)


# -----------------------------------------------------------------------------
# the detector's gain in the loop model and the bench
# -----------------------------------------------------------------------------
def test_the_detector_gain_scales_the_pump_current_in_the_loop():
    whole = parameter_set(linear_table())
    share = {**whole, "k_pd": 0.8}
    weak = parameter_set(linear_table(), unit=0.8 * 60e-6)
    rows, rows_weak = loop.evaluate(share, 13700), loop.evaluate(weak, 13700)
    assert [r["fc"] for r in rows] == pytest.approx([r["fc"] for r in rows_weak], rel=1e-9)
    assert [r["pm"] for r in rows] == pytest.approx([r["pm"] for r in rows_weak], rel=1e-9)
    assert rows[0]["fc"] < 0.85 * loop.evaluate(whole, 13700)[0]["fc"]
    assert {r["code"] for r in rows} == {19} and rows[0]["k_pd"] == 0.8


@pytest.mark.parametrize("k_pd", [None, 0.0, -0.8, 2.0])
def test_a_missing_or_impossible_detector_gain_fails(k_pd):
    values = parameter_set(linear_table())
    if k_pd is None:
        del values["k_pd"]
    else:
        values["k_pd"] = k_pd
    with pytest.raises(params.ParamsError):
        loop.evaluate(values, 13700)


@pytest.mark.parametrize("parts, worse", [((8.1, 19.1), 19.1), ((19.1, 8.1), 19.1),
                                          ((12.7, 12.7), 12.7)])
def test_agreement_is_the_worse_of_both_runs_in_either_order(parts, worse):
    assert loop_bench.worse_agreement(*parts) == worse


@pytest.mark.parametrize("parts", [(), (8.1, float("nan")), (float("inf"), 3.0), (-1.0, 3.0)])
def test_agreement_without_both_finite_parts_fails(parts):
    with pytest.raises(block_figures.BenchError):
        loop_bench.worse_agreement(*parts)


def test_lock_point_is_the_curve_at_target_and_the_trimmed_code():
    curve = bands.Curve(GRID, linear_table()[16], 16)
    bias = {"vcal_a": 0.70, "vcal_m": 0.85, "vcal_b": 1.00}
    vtune, code = block_figures.lock_point(curve, bias, 13700, target=4.0e9)
    assert vtune == pytest.approx(0.85 + (4.0e9 - curve.frequency(0.85)) / KVCO, abs=1e-6)
    assert code == bands.trim(curve, 0.70, 1.00, 125e6, 13700)[0]


def test_the_bench_asks_the_pump_at_the_lock_code_and_keeps_its_gain(monkeypatch):
    fake_pump(monkeypatch, 0.4e-6)
    got = block_figures.pump_values({}, "unused", 0.83, code=21, fb_rise=45e-12)
    assert got["q_code"] == 21 and got["ng"] == 2
    assert got["k_pd"] == pytest.approx(0.8) and got["g_q_1"] == pytest.approx(1.9e-14)


def test_a_gain_curve_point_missing_fails(monkeypatch):
    module = fake_pump(monkeypatch, 0.4e-6)
    whole = module.lock_figures
    module.lock_figures = lambda env, folder, v_out, code, fb_rise: {
        n: v for n, v in whole(env, folder, v_out, code, fb_rise).items() if n != "g_q_1"}
    with pytest.raises(block_figures.BenchError, match="g_q_1"):
        block_figures.pump_values({}, "unused", 0.83, standby=False, fb_rise=45e-12)


def test_the_printed_shares_are_the_charge_beyond_the_offset(monkeypatch, capsys):
    fake_pump(monkeypatch, 0.4e-6)
    got = block_figures.pump_values({}, "unused", 0.83, code=3, fb_rise=45e-12)
    block_figures.print_gain(got, 90.0)
    out = capsys.readouterr().out
    icp = 0.5 * sum(got[f"icp_{s}_bit{k}"] for s in ("up", "dn") for k in (0, 1))
    share = (1.9e-14 - got["q_offset"]) / (icp * 2e-11)
    assert f"pump_share_p20ps = {share:.4f}" in out
    assert "cpu_pump_detector_min = 1.50" in out
