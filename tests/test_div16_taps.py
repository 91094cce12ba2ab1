# -----------------------------------------------------------------------------
# test_div16_taps.py : div16 taps' window and FB edge for the model
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import block_figures  # noqa: E402


def figures(first=397.0, settled=503.0, wrong=0.0):
    return {"state_first_change_ps_2000": first, "state_settled_ps_2000": settled,
            "wrong_states_2000": wrong}


def test_tap_window_known_answer():
    taps = block_figures.tap_window(figures())
    assert taps["t_tap_delay"] == pytest.approx(397e-12)
    assert taps["t_taps"] == pytest.approx(106e-12)


def test_tap_window_follows_each_figure():
    # a later first change moves the delay, not the window; a later settle the window
    assert block_figures.tap_window(figures(545.0, 685.0))["t_tap_delay"] == pytest.approx(545e-12)
    assert block_figures.tap_window(figures(545.0, 685.0))["t_taps"] == pytest.approx(140e-12)
    assert block_figures.tap_window(figures(293.0, 586.0))["t_taps"] == pytest.approx(293e-12)


def test_tap_window_delay_may_pass_a_period():
    # at ss_hot the taps move after the next CLK edge; only the window must fit in a cycle
    taps = block_figures.tap_window(figures(845.0, 985.0))
    assert taps["t_tap_delay"] == pytest.approx(845e-12)


@pytest.mark.parametrize("bad", [figures(503.0, 397.0), figures(0.0, 106.0),
                                 figures(100.0, 700.0), figures(float("nan"), 503.0)])
def test_tap_window_refuses_no_window(bad):
    with pytest.raises(block_figures.BenchError):
        block_figures.tap_window(bad)


def test_tap_window_refuses_wrong_states():
    with pytest.raises(block_figures.BadValue):
        block_figures.tap_window(figures(wrong=2.0))


@pytest.mark.parametrize("name", block_figures.TAP_FIGURES)
def test_tap_window_refuses_missing_figure(name):
    given = figures()
    del given[name]
    with pytest.raises(block_figures.BenchError):
        block_figures.tap_window(given)


def test_fb_edge_known_answer():
    assert block_figures.fb_edge({"fb_rise_ps_2000": 50.4}) == pytest.approx(50.4e-12)


@pytest.mark.parametrize("given", [{}, {"fb_rise_ps_2000": -1.0}, {"fb_rise_ps_2000": 900.0}])
def test_fb_edge_refuses_a_missing_or_impossible_rise(given):
    with pytest.raises(block_figures.BenchError):
        block_figures.fb_edge(given)


ENV = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice",
       "SIGNOFF_TEMP": "27"}


def test_div16_deck_keeps_the_2ghz_run_and_drops_the_phase_sweep():
    text = block_figures.div16_deck(ENV)
    assert "foreach fmhz 2000\n" in text
    assert 'echo "fb_rise_ps_$fmhz = $&fb_rise_ps"' in text
    assert "alterparam rphase = $&ph" not in text
    assert "rstb_setup_ps" not in text
    assert text.rstrip().endswith(".endc\n.end")
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert ".include /corner/header.spice" in text and ".include cells.spice" not in text


def test_div16_deck_refuses_a_bench_without_its_phase_sweep(monkeypatch, tmp_path):
    source = Path(block_figures.ROOT, "benches", "div16_tb.sp").read_text()
    root = tmp_path / "copy"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "div16_tb.sp").write_text(source.replace(block_figures.PHASE_SWEEP, "* swept"))
    monkeypatch.setattr(block_figures, "ROOT", str(root))
    with pytest.raises(block_figures.BenchError):
        block_figures.div16_deck(ENV)
