# -----------------------------------------------------------------------------
# test_bw_split.py : the bandwidth spread split by cause (model/bw_split.py)
# -----------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bw_split  # noqa: E402

LOG = """K_TARGET = 10000
target GHz band VTUNE V Kvco MHz/V slope/sec dcount code  Icp mA  k_pd C_VT pF f_c MHz PM deg f_3dB MHz
    3.9000   13  0.8927      241.6     1.100    500   20   1.299 0.900   1.991   4.000   61.6     7.193
    3.9054   12  0.8735      253.3     0.900    550   20   1.299 1.100   2.011   3.500   60.6     7.690
"""


def folder(tmp_path, log=LOG):
    shutil.copy(ROOT / "tests" / "cases" / "logic_params_tt.txt", tmp_path / "params.txt")
    (tmp_path / "command.log").write_text(log)
    return tmp_path


def test_known_factors(tmp_path):
    k, rows = bw_split.read_rows(folder(tmp_path) / "command.log")
    assert k == 10000 and len(rows) == 2
    values = {"i_unit": 7.5e-5, "r1": 2400.0, "vcal_a": 0.7, "vcal_b": 1.0}
    parts = bw_split.factors(values, k, rows[0])
    assert parts["g_pd"] == 0.9 and parts["slope/secant"] == 1.1
    assert parts["code quantisation"] == pytest.approx(1.0)
    assert parts["corner (I_u R1 / dV_CAL)"] == pytest.approx(10000 * 7.5e-5 * 2400 / 0.3)
    assert math.prod(parts.values()) == pytest.approx(4.0e6)


def test_spread_about_geometric_mean():
    low, high = bw_split.spread([1.0, 4.0])
    assert (low, high) == (pytest.approx(-0.5), pytest.approx(1.0))


def test_whole_run(tmp_path, capsys):
    assert bw_split.main([str(folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "points judged: 2" in out and "bandwidth 3.500 to 4.000 MHz" in out


@pytest.mark.parametrize("log", ["", "K_TARGET = 10000\nno table here\n",
                                 LOG.replace("K_TARGET = 10000\n", "")])
def test_missing_or_garbled_log_fails(tmp_path, log, capsys):
    assert bw_split.main([str(folder(tmp_path, log))]) == 1
    assert "bw_split.py:" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    assert bw_split.main([str(tmp_path / "nothing")]) == 1
