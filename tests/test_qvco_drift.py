# -----------------------------------------------------------------------------
# test_qvco_drift.py : tank admittance split by element
# -----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import qvco_drift  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F = 3.958e9


def tank(c_f=300e-15, g_s=-2e-3, start=50e-9, stop=72e-9, step=2e-12, amp=0.5):
    """A differential tank record: v_d, and one element's i_P, i_N."""
    t = np.arange(start, stop, step)
    w = 2 * math.pi * F
    vd = amp * np.sin(w * t)
    dvd = amp * w * np.cos(w * t)
    i_d = c_f * dvd + g_s * vd                       # i_d = (i_P - i_N) / 2 = Y v_d
    return t, vd / 2, -vd / 2, i_d, -i_d


def test_a_capacitor_gives_its_capacitance_and_a_conductance_its_own():
    t, vp, vn, ip, in_ = tank()
    f, amp, y = qvco_drift.admittances(t, vp, vn, {"c": (ip, in_)}, 55e-9, 69e-9)
    assert f == pytest.approx(F, rel=1e-5)
    assert amp == pytest.approx(0.25, rel=1e-3)
    assert y["c"].imag / (2 * math.pi * f) == pytest.approx(300e-15, rel=1e-3)
    assert y["c"].real == pytest.approx(-2e-3, rel=1e-3)


def test_twice_the_capacitance_reads_twice():
    t, vp, vn, ip, in_ = tank(c_f=600e-15)
    _, _, y = qvco_drift.admittances(t, vp, vn, {"c": (ip, in_)}, 55e-9, 69e-9)
    assert y["c"].imag / (2 * math.pi * F) == pytest.approx(600e-15, rel=1e-3)


def test_a_short_record_fails():
    t, vp, vn, ip, in_ = tank(stop=56e-9)
    with pytest.raises(qvco_drift.DriftError):
        qvco_drift.admittances(t, vp, vn, {"c": (ip, in_)}, 55e-9, 69e-9)


def points(c_var_hot):
    """Two temperatures of a tank of 2.5 nH and two capacitors; the varactor moves."""
    out = {}
    for temp, c_var in ((27.0, 300e-15), (125.0, c_var_hot)):
        c = {"varactor": c_var, "bank": 330e-15}
        f = 1 / (2 * math.pi * math.sqrt(2.5e-9 * sum(c.values())))
        w = 2 * math.pi * f
        y = {g: 1j * w * v for g, v in c.items()}
        y["coil"] = -1j / (w * 2.5e-9)
        out[temp] = (f, y)
    return out


def test_the_split_puts_the_drift_on_the_element_that_moved():
    p = points(310e-15)
    split = qvco_drift.split(p)
    exact = p[125.0][0] - p[27.0][0]
    assert split[125.0]["varactor"] == pytest.approx(exact, rel=0.02)   # first order
    assert split[125.0]["varactor"] < 0
    assert split[125.0]["bank"] == pytest.approx(0.0, abs=1e3)
    assert split[125.0]["coil"] == pytest.approx(0.0, abs=1e3)


def test_a_falling_capacitance_raises_the_frequency():
    split = qvco_drift.split(points(290e-15))
    assert split[125.0]["varactor"] > 0


def test_no_reference_run_fails():
    p = points(310e-15)
    del p[27.0]
    with pytest.raises(qvco_drift.DriftError):
        qvco_drift.split(p)


def test_the_sum_check_finds_a_missing_element():
    _, y = points(310e-15)[27.0]
    assert qvco_drift.check_sum(y) < 1e-9
    del y["bank"]
    with pytest.raises(qvco_drift.DriftError):
        qvco_drift.check_sum(y)


def test_every_group_meets_the_tank_in_the_schematic():
    text, probes = qvco_drift.probed_qvco((ROOT / "spice" / "qvco.sp").read_text())
    groups = {g for g, _ in probes.values()}
    assert {name for name, _ in qvco_drift.GROUPS if name not in qvco_drift.OPTIONAL} <= groups
    assert " IP " not in " ".join(line for line in text.splitlines()
                                   if line.startswith(("XP", "XN", "XV", "XI", "XK", "XF")))


def test_a_netlist_without_its_end_fails():
    text = (ROOT / "spice" / "qvco.sp").read_text().replace(".ends qvco", "")
    with pytest.raises(qvco_drift.DriftError):
        qvco_drift.probed_qvco(text)


def test_band_sources_set_the_code_bits():
    lines = qvco_drift.band_sources(21)    # 10101: B4, B2, B0 high
    high = {line.split()[0] for line in lines if line.startswith("Vb")}
    low = {line.split()[0] for line in lines if line.startswith("Rb") and " 0 " in line}
    assert high == {"Vb4", "Vb2", "Vb0"}
    assert low == {"Rb3", "Rb1"}
    with pytest.raises(qvco_drift.DriftError):
        qvco_drift.band_sources(32)


def test_ppm_per_kelvin():
    assert qvco_drift.ppm_per_kelvin(4.0e9, 3.934e9, 4.0e9, 165.0) == pytest.approx(-100.0)


def test_probed_qvco_groups_every_tank_element():
    text = (ROOT / "spice" / "qvco.sp").read_text()
    _, probes = qvco_drift.probed_qvco(text)
    groups = {group for group, _ in probes.values()}
    assert {"pmos_pair", "nmos_pair", "varactor", "bank", "coupling"} <= groups


def test_probed_qvco_takes_fixed_capacitors_when_present():
    text = (ROOT / "spice" / "qvco.sp").read_text()
    line = "XCFIA  IP     IN     sky130_fd_pr__cap_mim_m3_1 w=3.2  l=3.2\n"
    text = text.replace("* Q core\n", line + "* Q core\n", 1)
    _, probes = qvco_drift.probed_qvco(text)
    assert ("fixed", "IP") in probes.values() and ("fixed", "IN") in probes.values()
