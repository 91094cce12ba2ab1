# -----------------------------------------------------------------------------
# test_qvco_alone.py : qvco start time, settled amplitude and failures
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import qvco_alone  # noqa: E402
import waves  # noqa: E402
from spice import Result, SpiceError  # noqa: E402

F = 4.0e9
POINTS = 64                 # samples a cycle
RELEASE = 1.025e-9
T0 = 3e-9                   # the envelope starts to grow
RAMP = 10e-9                # to its overshoot of 1.2 times the settled amplitude
SETTLED = 0.8


def envelope(t, overshoot=1.2, tau=10e-9, settled=SETTLED):
    """Zero to T0, a ramp to overshoot * settled at T0 + RAMP, then decay to settled."""
    rise = settled * overshoot * np.clip((t - T0) / RAMP, 0.0, 1.0)
    decay = settled * (1 + (overshoot - 1) * np.exp(-np.clip(t - T0 - RAMP, 0.0, None) / tau))
    return np.where(t < T0 + RAMP, rise, decay)


def record(stop=300e-9, amp=envelope):
    t = np.arange(int(stop * F * POINTS) + 1) / (POINTS * F)
    return t, amp(t) * np.sin(2 * math.pi * F * t + 0.4)


# 90% of the settled amplitude is reached on the ramp, 7.5 ns after T0
T90 = T0 + RAMP * 0.9 / 1.2


def test_start_time_of_a_ramp_that_overshoots_and_settles():
    t, v = record()
    start, settled = qvco_alone.start_time(t, v, RELEASE)
    assert settled == pytest.approx(SETTLED, rel=2e-3)
    # the end of the cycle that reaches the level: within about one period after it
    assert T90 - RELEASE <= start <= T90 - RELEASE + 1.3 / F


def test_start_time_does_not_depend_on_the_sign():
    t, v = record()
    a, _ = qvco_alone.start_time(t, v, RELEASE)
    b, _ = qvco_alone.start_time(t, -v, RELEASE)
    assert abs(a - b) <= 1.0 / F


def test_start_time_follows_a_slower_ramp():
    # twice the ramp: the level is reached twice as far after T0
    t, v = record(amp=lambda t: envelope(t * 0.5 + T0 * 0.5))
    start, _ = qvco_alone.start_time(t, v, RELEASE)
    expected = T0 + 2 * (T90 - T0) - RELEASE
    assert expected <= start <= expected + 1.3 / F


def test_start_time_counts_from_the_release():
    t, v = record()
    early, _ = qvco_alone.start_time(t, v, RELEASE)
    late, _ = qvco_alone.start_time(t, v, RELEASE + 1e-9)
    assert early - late == pytest.approx(1e-9, abs=1e-15)


def test_cycles_before_the_release_do_not_count():
    # a burst before the release reaches the level, and must be ignored
    t, v = record()
    burst = t < 0.8e-9
    v = np.where(burst, SETTLED * np.sin(2 * math.pi * F * t), v)
    start, _ = qvco_alone.start_time(t, v, RELEASE)
    assert T90 - RELEASE <= start <= T90 - RELEASE + 1.3 / F


def test_settled_amplitude_is_the_peak_not_the_swing():
    t, v = record()
    assert qvco_alone.settled_amplitude(t, v) == pytest.approx(SETTLED, rel=2e-3)


def test_small_ripple_within_one_percent_is_settled():
    def rippled(t):
        return envelope(t) * (1 + 0.006 * np.sin(2 * math.pi * 1e9 * t))
    t, v = record(amp=rippled)
    assert qvco_alone.settled_amplitude(t, v) == pytest.approx(SETTLED, rel=3e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_amplitude_still_moving_at_the_end_fails(sign):
    # 3% over the last 20 ns, growing or decaying
    def moving(t):
        return SETTLED * (1 + sign * 0.03 * (t - 280e-9) / 20e-9)
    t, v = record(amp=moving)
    with pytest.raises(waves.MeasureError, match="not settled"):
        qvco_alone.settled_amplitude(t, v)
    with pytest.raises(waves.MeasureError):
        qvco_alone.start_time(t, v, RELEASE)


def test_ripple_beyond_one_percent_fails():
    def rippled(t):
        return envelope(t) * (1 + 0.015 * np.sin(2 * math.pi * 1e9 * t))
    t, v = record(amp=rippled)
    with pytest.raises(waves.MeasureError, match="not settled"):
        qvco_alone.settled_amplitude(t, v)


def test_record_that_ends_during_the_ramp_fails():
    # 12 ns: the last 20 ns hold the release and the ramp
    t, v = record(stop=12e-9)
    with pytest.raises(waves.MeasureError):
        qvco_alone.start_time(t, v, RELEASE)


def test_flat_record_fails():
    t = np.linspace(0, 300e-9, 200001)
    with pytest.raises(waves.MeasureError):
        qvco_alone.start_time(t, np.zeros_like(t), RELEASE)


def test_tank_that_never_reaches_the_level_fails():
    # a level above the settled amplitude, with no overshoot, is never reached
    t, v = record(amp=lambda t: envelope(t, overshoot=1.0))
    with pytest.raises(waves.MeasureError, match="never reached"):
        qvco_alone.start_time(t, v, RELEASE, level=1.05)


# the bench's inputs and outputs
def test_missing_environment_fails():
    with pytest.raises(SpiceError, match="SIGNOFF_NETLIST"):
        qvco_alone.environment({"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d",
                                "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def test_missing_netlist_file_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(SpiceError, match="not a file"):
        qvco_alone.environment({"SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                                "SIGNOFF_TEMP": "27"})


def test_main_without_environment_prints_no_figure(monkeypatch, capsys):
    for name in qvco_alone.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert qvco_alone.main() != 0
    assert "start_ns" not in capsys.readouterr().out


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        qvco_alone.measure(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0.1\n1e-12 nan\n2e-12 0.3\n")
    with pytest.raises(waves.MeasureError):
        qvco_alone.measure(tmp_path)


def test_run_that_stopped_early_fails(tmp_path):
    t, v = record(stop=0.5 * qvco_alone.STOP)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([t, v]))
    with pytest.raises(waves.MeasureError, match="stopped"):
        qvco_alone.measure(tmp_path)


def fake_bench(monkeypatch, tmp_path, amp):
    """Environment of files in tmp_path and a run() that writes a synthetic wave.txt."""
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def run(folder, text, outputs=()):
        folder.mkdir(parents=True, exist_ok=True)
        t, v = record(stop=qvco_alone.STOP, amp=amp)
        np.savetxt(folder / "wave.txt", np.column_stack([t, v]))
        return Result(folder, "", 1.0)
    monkeypatch.setattr(qvco_alone, "run", run)


def test_main_prints_the_start_figure(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, envelope)
    assert qvco_alone.main() == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    release = qvco_alone.PD_RELEASE + qvco_alone.PD_EDGE / 2
    start = float(figures["start_ns"]) * 1e-9
    assert T90 - release <= start <= T90 - release + 1.3 / F
    assert set(figures) == {"start_ns", "cpu_minutes"}


def test_main_with_an_unsettled_amplitude_prints_no_figure(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, lambda t: SETTLED * t / qvco_alone.STOP)
    assert qvco_alone.main() != 0
    assert "start_ns" not in capsys.readouterr().out


def test_deck_holds_band_16_and_the_kit_mirror():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": ".",
           "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125"}
    text = qvco_alone.deck(env)
    assert "Vb4   bsrc4 0 1.71" in text
    for bit in range(4):
        assert f"Vb{bit}   bsrc{bit} 0 0\n" in text
    assert "Xqvco vdd 0 ip in qp qn vtune b4 b3 b2 b1 b0 ibias pd qvco" in text
    assert "XMM   ibias pref vdd vdd sky130_fd_pr__pfet_01v8" in text
    assert qvco_alone.START_NOISE in text
    assert " m=" not in text
