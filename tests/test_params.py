# -----------------------------------------------------------------------------
# test_params.py : model parameter file, writer and reader
# -----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import params  # noqa: E402


def whole_set():
    values = {name: 1.0 + k for k, name in enumerate(params.SCALARS)}
    values.update({"f_ref": 125e6, "n_div": 32, "i_unit": 61.3e-6, "c1": 109.1e-12,
                   "q_offset": -1.25e-15})
    values.update(params.table_values([0.4, 0.85, 1.3], {12: [3.9e9, 4.0e9, 4.1e9],
                                                          13: [3.92e9, 4.02e9, 4.12e9]}))
    values["cv_12"] = 0.62e-12
    return values


def test_round_trip_holds(tmp_path):
    path = tmp_path / "params.txt"
    values = whole_set()
    params.write(path, values, comments=["corner tt"])
    text = path.read_text()
    assert text.startswith("# corner tt\n")
    back = params.read(path)
    assert back.keys() == values.keys()
    for name, value in values.items():
        assert back[name] == pytest.approx(value, rel=1e-8)
    assert params.grid(back) == [0.4, 0.85, 1.3]
    assert params.curve(back, 13) == [3.92e9, 4.02e9, 4.12e9]
    assert params.bands_present(back) == [12, 13]


def test_a_missing_name_fails(tmp_path):
    path = tmp_path / "params.txt"
    values = whole_set()
    del values["t_wake"]
    params.write(path, values)
    with pytest.raises(params.ParamsError, match="t_wake"):
        params.read(path)
    # a reader that needs less accepts it
    assert params.read(path, params.LOOP)["r_feed"] == values["r_feed"]


def test_a_missing_grid_point_or_curve_point_fails(tmp_path):
    path = tmp_path / "params.txt"
    values = whole_set()
    del values["f_13_2"]
    params.write(path, values)
    back = params.read(path)
    assert params.bands_present(back) == [12]
    with pytest.raises(params.ParamsError, match="f_13_2"):
        params.curve(back, 13)
    del back["v_1"]
    with pytest.raises(params.ParamsError, match="v_1"):
        params.grid(back)


@pytest.mark.parametrize("line", ["r1 2.4k", "r1", "r1 1 2", "r1 nan", "1r 2.4e3", "r1 inf"])
def test_a_garbled_line_fails(tmp_path, line):
    path = tmp_path / "params.txt"
    params.write(path, whole_set())
    path.write_text(path.read_text().replace("r1 ", "skip ", 1) + line + "\n")
    with pytest.raises(params.ParamsError):
        params.read(path)


def test_a_name_given_twice_fails(tmp_path):
    path = tmp_path / "params.txt"
    params.write(path, whole_set())
    path.write_text(path.read_text() + "vdd 1.71\n")
    with pytest.raises(params.ParamsError, match="twice"):
        params.read(path)


def test_no_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "none.txt")


def test_the_writer_refuses_what_it_cannot_read_back(tmp_path):
    for bad in (float("nan"), "1.0", None, True):
        with pytest.raises(params.ParamsError):
            params.write(tmp_path / "p.txt", {"r1": bad})
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "p.txt", {"r 1": 1.0})
    with pytest.raises(params.ParamsError):
        params.table_values([0.85, 0.4], {1: [1.0, 2.0]})
    with pytest.raises(params.ParamsError):
        params.table_values([0.4, 0.85], {1: [1.0]})


def test_bit_currents_keep_their_order(tmp_path):
    values = whole_set()
    up, dn = params.bit_currents(values)
    assert up == [values[f"icp_up_bit{k}"] for k in range(5)]
    assert dn[4] == values["icp_dn_bit4"]
    del values["icp_dn_bit3"]
    with pytest.raises(params.ParamsError):
        params.bit_currents(values)


def test_finer_grid_is_written_and_read_beside_the_table(tmp_path):
    values = whole_set()
    values.update(params.table_values([0.4, 0.6, 0.85, 1.1, 1.3],
                                      {12: [3.9e9, 3.95e9, 4.0e9, 4.05e9, 4.1e9]}, fine=True))
    path = tmp_path / "set.txt"
    params.write(path, values)
    back = params.read(path)
    assert params.grid(back) == [0.4, 0.85, 1.3]
    assert params.fine_curve(back, 12) == ([0.4, 0.6, 0.85, 1.1, 1.3],
                                           [3.9e9, 3.95e9, 4.0e9, 4.05e9, 4.1e9])
    assert params.fine_curve(back, 13) is None
    del back["f_fine_12_3"]
    with pytest.raises(params.ParamsError, match="f_fine_12_3"):
        params.fine_curve(back, 12)


def test_bands_at_v_cal_m_alone_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    values = whole_set()
    values.update(params.mid_values({3: 4.31e9, 30: 3.62e9}))
    params.write(path, values)
    back = params.read(path)
    assert params.mid_only(back) == {3: pytest.approx(4.31e9), 30: pytest.approx(3.62e9)}
    assert params.bands_present(back) == [12, 13]
    # a band with its whole curve is not a V_CAL_M-only band, fm_ or not
    back["fm_12"] = 4.0e9
    assert 12 not in params.mid_only(back)


def test_a_band_at_v_cal_m_outside_the_bank_fails():
    with pytest.raises(params.ParamsError, match="32"):
        params.mid_values({32: 3.6e9})
    with pytest.raises(params.ParamsError):
        params.mid_values({-1: 3.6e9})


# the detector's gain
GAIN = {"ng": 3, "g_err_0": -5e-11, "g_err_1": 1e-11, "g_err_2": 5e-11,
        "g_q_0": -3.5e-14, "g_q_1": 1.2e-14, "g_q_2": 3.9e-14}


def test_the_gain_curve_reads_back():
    errors, charges = params.gain_curve(GAIN)
    assert errors == [-5e-11, 1e-11, 5e-11] and charges == [-3.5e-14, 1.2e-14, 3.9e-14]
    assert params.gain_values(GAIN) == GAIN


@pytest.mark.parametrize("change", [{"g_q_2": None}, {"ng": 2.5}, {"ng": 1},
                                    {"g_err_1": -6e-11}, {"g_err_1": 0.0},
                                    {"g_err_0": 1e-12}])
def test_a_gain_curve_missing_a_point_or_out_of_order_fails(change):
    values = dict(GAIN)
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(params.ParamsError):
        params.gain_curve(values)
