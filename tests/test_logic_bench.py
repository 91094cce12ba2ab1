# -----------------------------------------------------------------------------
# test_logic_bench.py : the logic bench's cap16 samples and case folder
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import rnm  # noqa: E402

SAMPLES = """# cap16 mismatch samples, tt
# seed t_ckd_ps t_first_ps t_settled_ps
1 446.3 395.5 502.0
7 461.4 403.7 509.8
"""


def write(tmp_path, text, name="ckd_mismatch_tt.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_samples_read_back_in_order(tmp_path):
    samples = logic.read_ckd_samples(write(tmp_path, SAMPLES))
    assert samples == [(1, 446.3, 395.5, 502.0), (7, 461.4, 403.7, 509.8)]


def test_samples_become_knobs_in_order(tmp_path):
    knobs = logic.ckd_knobs(logic.read_ckd_samples(write(tmp_path, SAMPLES)))
    assert knobs == ["+ckd_count=2",
                     "+ckd_0=446.3", "+first_0=395.5", "+settled_0=502.0",
                     "+ckd_1=461.4", "+first_1=403.7", "+settled_1=509.8"]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(rnm.ModelError, match="no such"):
        logic.read_ckd_samples(tmp_path / "ckd_mismatch_tt.txt")


@pytest.mark.parametrize("line", [
    "3 446.3 395.5",              # a field short
    "3 446.3 395.5 502.0 1",      # a field over
    "x 446.3 395.5 502.0",        # seed not a number
    "3.5 446.3 395.5 502.0",      # seed not whole
    "3 446.3ps 395.5 502.0",      # garbled time
    "3 nan 395.5 502.0",
    "3 446.3 395.5 inf",
    "3 0 395.5 502.0",            # no delay
    "3 446.3 502.0 395.5",        # settled before the first move
    "3 446.3 395.5 395.5",
    "1 446.3 395.5 502.0",        # seed given twice
])
def test_a_garbled_line_fails(tmp_path, line):
    with pytest.raises(rnm.ModelError):
        logic.read_ckd_samples(write(tmp_path, SAMPLES + line + "\n"))


def test_a_file_of_comments_alone_fails(tmp_path):
    with pytest.raises(rnm.ModelError, match="no samples"):
        logic.read_ckd_samples(write(tmp_path, "# seed t_ckd_ps t_first_ps t_settled_ps\n"))


def test_a_case_with_no_parameter_set_in_the_folder_fails(tmp_path):
    with pytest.raises(rnm.ModelError, match="no such parameter file"):
        logic.run_case("unused", "coldstart_tt", "tt", [], tmp_path, cases_dir=tmp_path)


def test_the_cases_cover_the_review():
    names = [name for name, _, _ in logic.CASES]
    assert len(names) == len(set(names))
    for name in ("wake_phases_tt", "wake_phases_ss_hot", "wake_phases_ff_cold",
                 "failed_trim_near", "failed_trim_wake", "wake_from_fail", "gate_walk",
                 "standby_steps", "half_count_tt", "half_count_ss_hot", "half_count_ff_cold"):
        assert name in names
    corners = {name: corner for name, corner, _ in logic.CASES}
    assert [corners[f"wake_phases_{c}"] for c in ("tt", "ss_hot", "ff_cold")] == ["tt", "ss_hot", "ff_cold"]
    assert [corners[f"half_count_{c}"] for c in ("tt", "ss_hot", "ff_cold")] == ["tt", "ss_hot", "ff_cold"]
