# -----------------------------------------------------------------------------
# test_pump_crossings.py : the crossings the pump's settled phase error is taken at
# -----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump_crossings  # noqa: E402
from spice import SpiceError  # noqa: E402


def test_every_crossing_of_supply_temperature_and_process_once():
    found = [(p, v, t) for _, p, v, t in pump_crossings.crossings()]
    assert len(found) == len(set(found)) == 13
    assert ("tt", 1.8, 27) in found
    for process in ("tt", "ss", "ff"):
        for vdd in (1.71, 1.89):
            for temp in (-40, 125):
                assert (process, vdd, temp) in found


def test_the_points_lie_about_the_lock_points_and_codes():
    levels = [v for v, _ in pump_crossings.POINTS]
    codes = [c for _, c in pump_crossings.POINTS]
    assert min(levels) < 0.826 and max(levels) > 0.94
    assert len(set(codes)) == 2
    assert min(codes) <= 19 and max(codes) >= 24


def test_the_header_takes_the_crossings_supply_and_temperature(monkeypatch):
    text = "* ss_hot\n.include a\n.temp 125\n.param vdd=1.71\n"
    monkeypatch.setattr(pump_crossings, "kit_header", lambda corner: text)
    out = pump_crossings.header("ss", 1.89, -40)
    assert ".temp -40\n" in out and ".param vdd=1.89\n" in out
    assert ".temp 125" not in out and "vdd=1.71" not in out


def test_a_header_without_its_temperature_line_is_refused(monkeypatch):
    monkeypatch.setattr(pump_crossings, "kit_header", lambda corner: ".param vdd=1.8\n")
    with pytest.raises(SpiceError):
        pump_crossings.header("tt", 1.71, 125)
