# -----------------------------------------------------------------------------
# test_pump.py : pump charge, overlap and wake measurements
# -----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump  # noqa: E402

T = 8e-9


def pulses(up_width, dn_width, current=1e-3, cycles=3, points=8000):
    """UP and DN pulses from each cycle's start + 1 ns; OUT current UP minus DN."""
    t = np.linspace(0, cycles * T, cycles * points + 1)
    phase = t % T
    up = (phase >= 1e-9) & (phase < 1e-9 + up_width)
    dn = (phase >= 1e-9) & (phase < 1e-9 + dn_width)
    return t, current * (up.astype(float) - dn.astype(float))


# cycle charge
def test_a_single_pulse_gives_its_charge():
    t, i = pulses(200e-12, 0.0)
    q = pump.cycle_charges(t, i, [0.0, T], T)
    assert np.allclose(q, 200e-15, rtol=0.01)


def test_twice_the_width_gives_twice_the_charge():
    t, i = pulses(400e-12, 0.0)
    q = pump.cycle_charges(t, i, [T], T)
    assert q[0] == pytest.approx(400e-15, rel=0.01)


def test_equal_pulses_cancel():
    t, i = pulses(210e-12, 210e-12)
    assert abs(pump.cycle_charges(t, i, [T], T)[0]) < 1e-17


@pytest.mark.parametrize("up, dn, sign", [(212e-12, 210e-12, 1), (210e-12, 212e-12, -1)])
def test_the_longer_pulse_sets_the_sign(up, dn, sign):
    t, i = pulses(up, dn)
    q = pump.cycle_charges(t, i, [T], T)[0]
    assert np.sign(q) == sign
    assert abs(q) == pytest.approx(2e-15, rel=0.05)


def test_a_cycle_outside_the_record_fails():
    t, i = pulses(200e-12, 0.0, cycles=2)
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(t, i, [1.5 * T], T)


@pytest.mark.parametrize("t, i", [
    (np.array([]), np.array([])),
    (np.linspace(0, T, 5), np.array([0.0, 1.0, np.nan, 0.0, 0.0])),
    (np.array([0.0, 2e-9, 1e-9, 8e-9]), np.zeros(4)),
    (np.linspace(0, T, 5), np.zeros(4)),
])
def test_missing_or_garbled_currents_fail(t, i):
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(t, i, [0.0], T / 2)


# overlap
@pytest.mark.parametrize("up, dn", [((1.0, 1.2), (1.05, 1.21)), ((1.05, 1.21), (1.0, 1.2))])
def test_overlap_is_the_common_time_in_either_order(up, dn):
    assert pump.pulse_overlap(*up, *dn) == pytest.approx(0.15)


def test_a_pulse_that_falls_before_it_rises_fails():
    with pytest.raises(pump.PumpError):
        pump.pulse_overlap(1.2, 1.0, 1.0, 1.2)


# wake
def test_wake_ends_at_the_first_cycle_that_stays_matched():
    starts = [1e-9 + k * T for k in range(6)]
    q = [50e-15, 10e-15, 3e-15, 1e-15, -1e-15, 0.5e-15]
    assert pump.settle_time(q, starts, 0.0) == pytest.approx(starts[3])


def test_wake_is_judged_against_the_settled_offset():
    starts = [k * T for k in range(5)]
    q = [30e-15, 12e-15, 6.5e-15, 5.5e-15, 5.0e-15]
    assert pump.settle_time(q, starts, 0.0, reference=5e-15) == pytest.approx(starts[2])
    assert pump.settle_time(q, starts, 0.0) is None


def test_wake_that_never_settles_gives_none():
    starts = [k * T for k in range(4)]
    assert pump.settle_time([9e-15, 8e-15, 7e-15, 6e-15], starts, 0.0) is None


@pytest.mark.parametrize("q", [[], [np.nan, 0.0]])
def test_wake_with_no_or_garbled_cycles_fails(q):
    with pytest.raises(pump.PumpError):
        pump.settle_time(q, [k * T for k in range(len(q))], 0.0)


# standby state
RAW = """Title: test
Plotname: Transient Analysis
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\tv(xcp.vbp)\tvoltage
\t3\ti(vhold)\tcurrent
Values:
 0\t0.0
\t0.9
\t0.7
\t1e-9
 1\t1e-4
\t0.91
\t0.65
\t2e-9
"""


def test_the_last_point_of_a_raw_file_gives_every_node(tmp_path):
    path = tmp_path / "standby.raw"
    path.write_text(RAW)
    assert pump.final_state(path) == {"out": 0.91, "xcp.vbp": 0.65}


def test_a_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "standby.raw"
    path.write_text(RAW[:-10])
    with pytest.raises(pump.PumpError):
        pump.final_state(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.final_state(tmp_path / "none.raw")


# entry point
def test_pump_figures_refuses_a_missing_environment(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.pump_figures({"SIGNOFF_VDD": "1.8"}, tmp_path, 0.9, fb_rise=45e-12)


def test_pump_figures_refuses_an_out_voltage_off_range(tmp_path):
    env = {k: "x" for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    env.update(SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    with pytest.raises(pump.PumpError):
        pump.pump_figures(env, tmp_path, 1.75, fb_rise=45e-12)


# detector gain
ICP = 1.2e-3
Q0 = 4.0e-15


def gain_charges(schedule, share_up=0.8, share_dn=0.9, q0=Q0, icp=ICP):
    """Cycle charges of a detector whose gain is share_up for FB late, share_dn early."""
    return [q0 + icp * e * (share_up if e > 0 else share_dn) for e in schedule]


def test_the_schedule_settles_then_holds_each_error():
    schedule = pump.gain_schedule((10e-12, -10e-12), settle=3, dwell=2)
    assert schedule == [0.0, 0.0, 0.0, 10e-12, 10e-12, -10e-12, -10e-12]


@pytest.mark.parametrize("errors", [(), (10e-12, 0.0), (float("nan"),)])
def test_a_schedule_without_errors_or_with_a_zero_fails(errors):
    with pytest.raises(pump.PumpError):
        pump.gain_schedule(errors)


def test_gain_of_a_known_detector():
    schedule = pump.gain_schedule()
    got = pump.gain_from_charges(gain_charges(schedule), schedule, ICP)
    assert got["q_offset"] == pytest.approx(Q0)
    # central difference over +-10 ps: (0.8 * 10 + 0.9 * 10) / 20
    assert got["k_pd"] == pytest.approx(0.85, rel=1e-9)
    assert got["ng"] == 8
    assert [got[f"g_err_{k}"] for k in range(8)] == sorted(pump.GAIN_ERRORS)
    shares = pump.shares(got, ICP)
    assert shares[100e-12] == pytest.approx(0.8) and shares[-100e-12] == pytest.approx(0.9)


def test_a_gain_of_half_is_not_taken_for_one():
    schedule = pump.gain_schedule()
    got = pump.gain_from_charges(gain_charges(schedule, 0.5, 0.5), schedule, ICP)
    assert got["k_pd"] == pytest.approx(0.5)


def test_the_order_of_the_errors_does_not_matter():
    one = pump.gain_schedule((10e-12, -10e-12, 50e-12, -50e-12))
    other = pump.gain_schedule((-50e-12, 50e-12, -10e-12, 10e-12))
    a = pump.gain_from_charges(gain_charges(one, 0.7, 0.9), one, ICP)
    b = pump.gain_from_charges(gain_charges(other, 0.7, 0.9), other, ICP)
    assert a == pytest.approx(b)
    assert a["k_pd"] == pytest.approx(0.8)


def test_each_error_takes_its_last_cycle():
    schedule = pump.gain_schedule((20e-12, -20e-12), settle=2, dwell=2)
    charges = gain_charges(schedule, 1.0, 1.0)
    charges[2] += 5e-15                   # the first cycle at +20 ps, still recovering
    got = pump.gain_from_charges(charges, schedule, ICP)
    assert got["g_q_1"] == pytest.approx(Q0 + ICP * 20e-12)


def test_a_swapped_sign_fails():
    schedule = pump.gain_schedule()
    with pytest.raises(pump.PumpError):
        pump.gain_from_charges(gain_charges(schedule, -0.8, -0.9), schedule, ICP)


def test_an_unsettled_offset_fails():
    schedule = pump.gain_schedule()
    charges = gain_charges(schedule)
    charges[pump.GAIN_SETTLE - 1] += 3e-15
    with pytest.raises(pump.PumpError, match="still moving"):
        pump.gain_from_charges(charges, schedule, ICP)


@pytest.mark.parametrize("change", ["short", "nan", "one sign", "no current"])
def test_missing_or_garbled_gain_input_fails(change):
    schedule = pump.gain_schedule()
    charges = gain_charges(schedule)
    icp = ICP
    if change == "short":
        charges = charges[:-1]
    elif change == "nan":
        charges[-1] = float("nan")
    elif change == "one sign":
        schedule = pump.gain_schedule((10e-12, 20e-12))
        charges = gain_charges(schedule)
    else:
        icp = 0.0
    with pytest.raises(pump.PumpError):
        pump.gain_from_charges(charges, schedule, icp)


def test_fb_delay_steps_while_fb_is_low():
    lines = pump.delay_source(2e-9, [0.0, 0.0, 20e-12])
    text = " ".join(line.lstrip("+") for line in lines)
    numbers = [float(x) for x in text.replace("Vdly dly 0 PWL(", "").rstrip(")").split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    # the third cycle's delay, in REF cycles, from a quarter cycle before its edge
    assert points[-1] == pytest.approx((2e-9 + 2 * T - T / 4 + 100e-12, 20e-12 / T))
    assert points[-2] == pytest.approx((2e-9 + 2 * T - T / 4, 0.0))


def test_code_current_sums_the_bits():
    bits = {f"icp_{s}_bit{k}": 60e-6 * 2 ** k * (1.01 if s == "up" else 0.99)
            for s in ("up", "dn") for k in range(5)}
    assert pump.code_current(bits, 19) == pytest.approx(19 * 60e-6)
    with pytest.raises(pump.PumpError):
        pump.code_current(bits, 0)


def test_edge_gain_gives_the_rise_asked_for():
    import math
    for rise in (33e-12, 45e-12, 65e-12):
        gain = pump.edge_gain(rise)
        t = np.linspace(-200e-12, 200e-12, 400001)
        v = 0.5 * (1 + np.tanh(gain * np.sin(2 * math.pi * pump.F_REF * t)))
        t10, t90 = t[np.argmax(v >= 0.1)], t[np.argmax(v >= 0.9)]
        assert t90 - t10 == pytest.approx(rise, rel=1e-3)
    assert pump.edge_gain(45e-12) == pytest.approx(2 * pump.edge_gain(90e-12))


@pytest.mark.parametrize("rise", [0.0, -10e-12, 1e-9])
def test_edge_gain_refuses_no_edge(rise):
    with pytest.raises(pump.PumpError):
        pump.edge_gain(rise)


def test_decks_take_the_bias_point_as_ideal_sources():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    point = {"i_icp": 6e-5, "i_ivco": 1e-4, "vcala": 0.71, "vcalm": 0.86, "vcalb": 1.01}
    text, _ = pump.detector_deck(env, 0.85, fb_rise=40e-12, point=point)
    lines = text.splitlines()
    assert "Iicp  vdd icp 6.000000e-05" in lines and "Vvcalm vcalm 0 0.860000" in lines
    # no qvco in the detector deck: an ivco source there would float
    assert not any(line.startswith(("Xbias", "Iivco")) for line in lines)
    leak = pump.leak_deck(env, 0.85, point).splitlines()
    assert "Iivco vdd ivco 1.000000e-04" in leak
    assert any(line.startswith("Xbias") for line in pump.currents_deck(env, 0.85).splitlines())


# g_pd at the bands judged
def plane(code, level):
    """A gain that falls with the code and rises with the lock voltage, exactly bilinear."""
    return 1.0 - 0.01 * (code - 9) + 0.1 * (level - 0.5) + 0.002 * (code - 9) * (level - 0.5)


def test_the_grid_spans_the_points_in_either_order():
    points = [(21, 0.86), (9, 1.2), (25, 0.52), (17, 0.91)]
    assert pump.gain_grid(points) == ([9, 25], [0.52, 1.2])
    assert pump.gain_grid(points[::-1]) == ([9, 25], [0.52, 1.2])


def test_the_middle_code_alone_in_either_order():
    points = [(21, 0.86), (18, 1.2), (25, 0.52)]
    assert pump.gain_grid(points, middle_code=True) == ([22], [0.52, 1.2])
    assert pump.gain_grid(points[::-1], middle_code=True) == ([22], [0.52, 1.2])


def test_a_grid_of_one_code_serves_every_code_along_the_level():
    grid = {(22, 0.6): 0.9, (22, 1.2): 1.2}
    assert pump.blend(grid, 18, 0.8) == pytest.approx(1.0)
    assert pump.blend(grid, 25, 1.2) == pytest.approx(1.2)
    with pytest.raises(pump.PumpError, match="outside"):
        pump.blend(grid, 22, 1.25)


def test_one_code_or_one_level_gives_a_smaller_grid():
    assert pump.gain_grid([(19, 0.8), (19, 1.1)]) == ([19], [0.8, 1.1])
    assert pump.gain_grid([(19, 0.8)]) == ([19], [0.8])


def test_the_blend_is_exact_on_a_bilinear_gain():
    grid = {(c, v): plane(c, v) for c in (9, 25) for v in (0.5, 1.3)}
    for code, level in ((9, 0.5), (25, 1.3), (17, 0.9), (12, 1.25), (24, 0.55)):
        assert pump.blend(grid, code, level) == pytest.approx(plane(code, level), abs=1e-12)


def test_the_blend_does_not_swap_code_and_level():
    grid = {(9, 0.5): 1.0, (25, 0.5): 0.5, (9, 1.3): 1.0, (25, 1.3): 0.5}
    assert pump.blend(grid, 25, 0.5) == pytest.approx(0.5)
    assert pump.blend(grid, 9, 1.3) == pytest.approx(1.0)
    assert pump.blend(grid, 17, 0.9) == pytest.approx(0.75)


def test_a_grid_of_one_code_blends_along_the_level():
    grid = {(19, 0.6): 0.9, (19, 1.2): 1.2}
    assert pump.blend(grid, 19, 0.8) == pytest.approx(1.0)


@pytest.mark.parametrize("points", [[], [(0, 0.8)], [(32, 0.8)], [(19, float("nan"))]])
def test_no_or_garbled_points_fail(points):
    with pytest.raises(pump.PumpError):
        pump.gain_grid(points)


def test_a_point_outside_or_an_incomplete_grid_fails():
    grid = {(c, v): plane(c, v) for c in (9, 25) for v in (0.5, 1.3)}
    with pytest.raises(pump.PumpError, match="outside"):
        pump.blend(grid, 26, 0.9)
    with pytest.raises(pump.PumpError, match="outside"):
        pump.blend(grid, 17, 1.31)
    del grid[25, 1.3]
    with pytest.raises(pump.PumpError, match="incomplete"):
        pump.blend(grid, 17, 0.9)


def test_gain_at_points_refuses_a_missing_environment(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.gain_at_points({}, tmp_path, [(19, 0.85)], fb_rise=40e-12)
