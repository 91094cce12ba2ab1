# -----------------------------------------------------------------------------
# test_loop_model.py : loop gain, margin and step model
# -----------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop  # noqa: E402
import step  # noqa: E402

# a filter that is R1 alone above a zero far below the crossover
PLAIN = {"r1": 2.4e3, "c1": 1e-6, "c2": 1e-18, "r3": 1e-3, "c3": 1e-18}


def test_crossover_of_a_plain_resistor_loop():
    icp, kvco = 1e-3, 300e6
    fc, pm = loop.crossover_and_margin(icp, kvco, 0.0, PLAIN)
    expected = icp * PLAIN["r1"] * kvco / (2 * math.pi * loop.N_DIV)
    assert fc == pytest.approx(expected, rel=0.01)
    # one integrator, less the REF sampling delay: 90 - w_c T_ref / 2
    assert pm == pytest.approx(90.0 - math.degrees(math.pi * fc * loop.T_REF), abs=0.5)


def test_crossover_scales_with_pump_current():
    fc1, _ = loop.crossover_and_margin(0.5e-3, 300e6, 0.0, PLAIN)
    fc2, _ = loop.crossover_and_margin(1.0e-3, 300e6, 0.0, PLAIN)
    assert fc2 / fc1 == pytest.approx(2.0, rel=0.01)


def test_varactor_load_costs_margin():
    _, pm_light = loop.crossover_and_margin(1e-3, 300e6, 0.4e-12)
    _, pm_heavy = loop.crossover_and_margin(1e-3, 300e6, 2.5e-12)
    assert pm_heavy < pm_light - 3


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        loop.crossover_and_margin(0.0, 300e6, 1e-12)
    with pytest.raises(ValueError):
        loop.crossover_and_margin(1e-3, -300e6, 1e-12)


def test_pump_code_is_clamped_and_rounded():
    k = loop.k_target_for()
    assert loop.pump_code(300e6, k) == round(k / (300e6 * loop.I_UNIT))
    assert loop.pump_code(1e6, k) == loop.CODE_MAX
    assert loop.pump_code(1e12, k) == loop.CODE_MIN


def test_bands_file_must_be_complete(tmp_path):
    path = tmp_path / "bands.csv"
    path.write_text("code,kvco_mhz_per_v\n3,250\n")
    with pytest.raises(ValueError):
        loop.read_bands(str(path))


def test_step_starts_with_the_lead_and_settles_toward_zero():
    errors = step.simulate(1.02e-3, 300e6, 1.5e-12, 50e-12, 60, dt=2e-12)
    assert errors[0] == pytest.approx(50e-12, abs=2e-12)
    assert abs(errors[-1]) < 3e-12
    lagging = step.simulate(1.02e-3, 300e6, 1.5e-12, -50e-12, 10, dt=2e-12)
    assert lagging[0] == pytest.approx(-50e-12, abs=2e-12)


def test_settle_time_needs_a_held_window():
    errors = [50e-12, 20e-12, 4e-12] + [1e-12] * 10
    assert step.settle_time(errors, 5e-12, 10, 8e-9) == pytest.approx(16e-9)
    assert step.settle_time([50e-12] * 20, 5e-12, 10, 8e-9) is None
