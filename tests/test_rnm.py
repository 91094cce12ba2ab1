# -----------------------------------------------------------------------------
# test_rnm.py : parameter file reading of the RNM runner
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rnm  # noqa: E402

STEP_SET = """# step set, band 7 only
icp_up_bit0 6.0e-5
icp_up_bit1 1.2e-4
icp_up_bit2 2.4e-4
icp_up_bit3 4.8e-4
icp_up_bit4 9.6e-4
icp_dn_bit0 6.1e-5
icp_dn_bit1 1.2e-4
icp_dn_bit2 2.4e-4
icp_dn_bit3 4.8e-4
icp_dn_bit4 9.5e-4
q_offset -1.5e-15
t_reset 2.1e-10
t_pfd 1.5e-10
q_code 16
k_pd 0.82
ng 4
g_err_0 -5.0e-11
g_err_1 -2.0e-11
g_err_2 2.0e-11
g_err_3 5.0e-11
g_q_0 -3.9e-14
g_q_1 -1.75e-14
g_q_2 1.45e-14
g_q_3 3.6e-14
r1 2400
c1 1.09e-10
c2 4.9e-13
r3 500
c3 4.9e-13
r_feed 1100
nv 3
v_0 0.40
v_1 0.85
v_2 1.30
f_7_0 3.90e9
f_7_1 4.02e9
f_7_2 4.11e9
cv_7 7.1e-13
"""


def write(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    return path


def test_known_file_reads_back(tmp_path):
    values = rnm.read_params(write(tmp_path, STEP_SET))
    assert values["f_7_1"] == pytest.approx(4.02e9, rel=1e-12)
    assert values["q_offset"] == pytest.approx(-1.5e-15, rel=1e-12)
    assert values["icp_dn_bit4"] == pytest.approx(9.5e-4)
    assert values["icp_up_bit4"] == pytest.approx(9.6e-4)
    assert len(values) == 38
    rnm.check_params("step", values, 7)


def test_missing_name_fails(tmp_path):
    values = rnm.read_params(write(tmp_path, STEP_SET.replace("cv_7 7.1e-13\n", "")))
    with pytest.raises(rnm.ModelError, match="cv_7"):
        rnm.check_params("step", values, 7)


@pytest.mark.parametrize("line", ["k_pd 0.82\n", "g_q_3 3.6e-14\n", "ng 4\n", "q_code 16\n"])
def test_a_step_set_without_the_whole_gain_fails(tmp_path, line):
    values = rnm.read_params(write(tmp_path, STEP_SET.replace(line, "")))
    with pytest.raises(rnm.ModelError, match="lacks"):
        rnm.check_params("step", values, 7)


def test_a_cold_start_set_needs_the_whole_gain(tmp_path):
    values = rnm.read_params(write(tmp_path, STEP_SET))
    whole = rnm.required_names("coldstart", values)
    assert {"ng", "k_pd", "q_code", "g_err_3", "g_q_3"} <= set(whole)
    # part of it, or none of it: the rest is asked for, never taken as ideal
    del values["k_pd"], values["g_q_3"]
    assert {"k_pd", "g_q_3"} <= set(rnm.required_names("coldstart", values))
    del values["ng"], values["q_code"]
    assert {"ng", "k_pd", "q_code"} <= set(rnm.required_names("coldstart", values))


def test_other_band_is_missing(tmp_path):
    values = rnm.read_params(write(tmp_path, STEP_SET))
    with pytest.raises(rnm.ModelError, match="f_8_0"):
        rnm.check_params("step", values, 8)


def test_cold_start_needs_every_band(tmp_path):
    values = rnm.read_params(write(tmp_path, STEP_SET))
    with pytest.raises(rnm.ModelError, match="lacks"):
        rnm.check_params("coldstart", values)


@pytest.mark.parametrize("value", ["4.02e9x", "four", "nan", "1e400", "--1", ""])
def test_garbled_value_fails(tmp_path, value):
    text = STEP_SET.replace("f_7_1 4.02e9", f"f_7_1 {value}")
    with pytest.raises(rnm.ModelError):
        rnm.read_params(write(tmp_path, text))


def test_extra_field_fails(tmp_path):
    with pytest.raises(rnm.ModelError, match="name value"):
        rnm.read_params(write(tmp_path, STEP_SET + "r1 2400 ohm\n"))


def test_repeated_name_fails(tmp_path):
    with pytest.raises(rnm.ModelError, match="twice"):
        rnm.read_params(write(tmp_path, STEP_SET + "r1 2500\n"))


def test_descending_grid_fails(tmp_path):
    values = rnm.read_params(write(tmp_path, STEP_SET.replace("v_1 0.85", "v_1 1.35")))
    with pytest.raises(rnm.ModelError, match="ascending"):
        rnm.check_params("step", values, 7)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rnm.ModelError, match="no such"):
        rnm.read_params(tmp_path / "absent.txt")


# the committed sets are copies of the model bench's params.txt (make logic-cases)
def test_committed_sets_are_complete():
    for corner in ("tt", "ss_hot", "ff_cold"):
        path = ROOT / "tests" / "cases" / f"logic_params_{corner}.txt"
        values = rnm.read_params(path)
        rnm.check_params("coldstart", values)
        assert path.read_text().startswith("#")


# -----------------------------------------------------------------------------
# C_VTUNE only in the band the calibration locks in
# -----------------------------------------------------------------------------
def cold_set(cv_bands, f_mid=lambda b: 3.60e9 + 25e6 * b):
    """A whole cold-start set: band b runs at f_mid(b) at V_CAL_M, 45 MHz either side."""
    values = {name: 1.0 for name in ("vdd", "vcal_a", "vcal_b", "i_unit",
                                     "t_tap_delay", "t_taps",
                                     "t_start", "i_leak", "t_wake", "t_reset", "t_pfd",
                                     "r1", "c1", "c2", "r3", "c3", "r_feed", "q_offset")}
    values.update({f"icp_{s}_bit{k}": 1e-4 for s in ("up", "dn") for k in range(5)})
    values.update({"q_code": 20, "k_pd": 0.8, "ng": 2, "g_err_0": -2e-11, "g_err_1": 2e-11,
                   "g_q_0": -1.6e-14, "g_q_1": 1.6e-14})
    values.update({"n_wake": 16, "t_wake_ckd": 0.89e-9, "t_wake_cko": 0.64e-9})
    values.update({"f_ref": 125e6, "n_div": 32, "vcal_m": 0.83, "nv": 3,
                   "v_0": 0.68, "v_1": 0.83, "v_2": 0.98})
    for b in range(32):
        values.update({f"f_{b}_0": f_mid(b) - 45e6, f"f_{b}_1": f_mid(b), f"f_{b}_2": f_mid(b) + 45e6})
    values.update({f"cv_{b}": 0.65e-12 for b in cv_bands})
    return values


def test_cold_start_needs_c_vtune_of_the_band_nearest_4ghz_only():
    # band 16 runs at 4.000 GHz at V_CAL_M
    assert rnm.target_band(cold_set([16]), 3) == 16
    rnm.check_params("coldstart", cold_set([16]))
    with pytest.raises(rnm.ModelError, match="cv_16"):
        rnm.check_params("coldstart", cold_set([15, 17]))


def test_target_band_is_the_nearest_from_either_side():
    # 4.000 GHz lies 5 MHz above band 12 and 20 MHz below band 13, then swapped
    up = cold_set([], f_mid=lambda b: 3.695e9 + 25e6 * b)
    down = cold_set([], f_mid=lambda b: 3.680e9 + 25e6 * b)
    assert rnm.target_band(up, 3) == 12
    assert rnm.target_band(down, 3) == 13


def test_target_band_without_its_table_is_none():
    values = cold_set([16])
    del values["f_9_1"]
    assert rnm.target_band(values, 3) is None
    with pytest.raises(rnm.ModelError, match="f_9_1"):
        rnm.check_params("coldstart", values)


# -----------------------------------------------------------------------------
# bands counted at V_CAL_M alone (fm_B)
# -----------------------------------------------------------------------------
def mid_only_set(bands, cv_bands=(16,), f_mid=lambda b: 3.60e9 + 25e6 * b):
    """cold_set with the listed bands given at V_CAL_M alone."""
    values = cold_set(cv_bands, f_mid)
    for b in bands:
        for k in range(3):
            del values[f"f_{b}_{k}"]
        values[f"fm_{b}"] = f_mid(b)
    return values


def test_a_band_at_v_cal_m_alone_serves_the_search():
    values = mid_only_set([0, 5, 31])
    rnm.check_params("coldstart", values)
    assert rnm.band_names(values, 5, 3) == ["fm_5"]
    assert rnm.band_names(values, 16, 3) == ["f_16_0", "f_16_1", "f_16_2"]
    assert rnm.target_band(values, 3) == 16


def test_the_target_is_found_among_bands_at_v_cal_m_alone_from_either_side():
    # 4.000 GHz lies 5 MHz above band 12 and 20 MHz below band 13, then swapped
    up = mid_only_set(range(32), cv_bands=(), f_mid=lambda b: 3.695e9 + 25e6 * b)
    down = mid_only_set(range(32), cv_bands=(), f_mid=lambda b: 3.680e9 + 25e6 * b)
    assert rnm.target_band(up, 3) == 12
    assert rnm.target_band(down, 3) == 13


def test_a_band_with_neither_its_curve_nor_fm_fails():
    values = mid_only_set([5])
    del values["fm_5"]
    with pytest.raises(rnm.ModelError, match="f_5_0"):
        rnm.check_params("coldstart", values)


@pytest.mark.parametrize("name", ["t_tap_delay", "t_taps"])
def test_cold_start_needs_the_taps_window(name):
    # div16's taps and cap16's capture are placed by them (div16 bench)
    values = cold_set([16])
    del values[name]
    with pytest.raises(rnm.ModelError, match=name):
        rnm.check_params("coldstart", values)


# -----------------------------------------------------------------------------
# div16's release: n_wake, t_wake_ckd, t_wake_cko
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["n_wake", "t_wake_ckd", "t_wake_cko"])
def test_cold_start_needs_the_release(name):
    values = cold_set([16])
    del values[name]
    with pytest.raises(rnm.ModelError, match=name):
        rnm.check_params("coldstart", values)


def test_the_release_is_not_asked_of_a_step_set(tmp_path):
    values = rnm.read_params(write(tmp_path, STEP_SET))
    assert not {"n_wake", "t_wake_ckd", "t_wake_cko"} & set(rnm.required_names("step", values, 7))
    rnm.check_params("step", values, 7)


@pytest.mark.parametrize("cycles", [16.5, 15.999, 1, 0, -16])
def test_n_wake_must_be_whole_and_two_or_more(cycles):
    values = cold_set([16])
    values["n_wake"] = cycles
    with pytest.raises(rnm.ModelError, match="n_wake"):
        rnm.check_params("coldstart", values)


@pytest.mark.parametrize("name", ["t_wake_ckd", "t_wake_cko"])
def test_a_release_delay_below_zero_fails(name):
    values = cold_set([16])
    values[name] = -1e-12
    with pytest.raises(rnm.ModelError, match=name):
        rnm.check_params("coldstart", values)


def test_the_ckd_sample_must_be_back_before_the_launching_edge():
    # 2 cycles of 500 ps end at 1.0 ns: a 0.99 ns sample is in time, 1.0 ns is not
    values = cold_set([16])
    values.update(n_wake=2, t_wake_ckd=0.99e-9)
    rnm.check_params("coldstart", values)
    values["t_wake_ckd"] = 1.0e-9
    with pytest.raises(rnm.ModelError, match="release flop"):
        rnm.check_params("coldstart", values)
    values.update(n_wake=3)
    rnm.check_params("coldstart", values)
