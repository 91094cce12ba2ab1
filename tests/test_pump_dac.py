# -----------------------------------------------------------------------------
# test_pump_dac.py : the pump DAC's bit weights
# -----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump  # noqa: E402
import pump_dac  # noqa: E402


def currents(unit=75e-6, scale=None):
    """Bit currents of a binary DAC, bit k scaled by scale[k] where given."""
    scale = scale or {}
    return {f"icp_{side}_bit{k}": unit * 2 ** k * scale.get(k, 1.0)
            for side in ("up", "dn") for k in range(5)}


def test_binary_dac_weighs_two_to_the_bit():
    table = pump_dac.weights(currents())
    assert table["up", 4] == pytest.approx(16.0) and table["dn", 0] == pytest.approx(1.0)
    assert pump_dac.misweighted(table) == []
    assert pump_dac.weight_error(table) == pytest.approx(0.0, abs=1e-12)


def test_small_errors_still_round_to_the_weight():
    table = pump_dac.weights(currents(scale={4: 1.02, 3: 0.95}))
    assert pump_dac.misweighted(table) == []
    assert pump_dac.weight_error(table) == pytest.approx(0.4)


def test_swapped_bits_are_found_on_both_sides():
    table = pump_dac.weights(currents(scale={3: 2.0, 4: 0.5}))
    assert pump_dac.misweighted(table) == [("dn", 3), ("dn", 4), ("up", 3), ("up", 4)]
    assert pump_dac.weight_error(table) == pytest.approx(8.0)


def test_half_a_unit_off_bit_four_is_misweighted():
    table = pump_dac.weights(currents(scale={4: 1.0 + 0.6 / 16}))
    assert pump_dac.misweighted(table) == [("dn", 4), ("up", 4)]


def test_a_dead_unit_bit_fails():
    bad = currents()
    bad["icp_dn_bit0"] = 0.0
    with pytest.raises(pump.PumpError):
        pump_dac.weights(bad)


def test_command_without_its_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "pump_dac.py")
    proc = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert proc.returncode == 2 and "SIGNOFF_HEADER" in proc.stderr
