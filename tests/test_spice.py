# -----------------------------------------------------------------------------
# test_spice.py : the run helper's choice of linear solver
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402


def test_a_transient_deck_runs_on_klu():
    text = "* t\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.end\n"
    assert spice.spiceinit(text).endswith("option klu\n")
    assert "set num_threads=1" in spice.spiceinit(text)


def test_a_deck_with_a_noise_analysis_runs_on_sparse():
    for line in ("noise v(o) vdd_ac dec 5 1e3 1e9", ".noise v(o) vin dec 5 1e3 1e9",
                 "  NOISE v(o, vdd) vg lin 1 1e6 1e6"):
        text = f"* n\n.control\nop\n{line}\n.endc\n.end\n"
        assert "klu" not in spice.spiceinit(text)


def test_a_node_or_comment_named_noise_keeps_klu():
    text = "* noise of the tank, estimate\nVnoise a 0 1\n.tran 1p 1n\n.end\n"
    assert spice.spiceinit(text).endswith("option klu\n")
