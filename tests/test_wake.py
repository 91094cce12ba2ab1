# -----------------------------------------------------------------------------
# test_wake.py : wake bench fit and sources
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake  # noqa: E402

T = 500e-12


def rows(d=800e-12, cko=620e-12, n_wake=16, phases=8, base=20e-9):
    """A release that follows one sawtooth: REF at t_ref is taken by the
    first CLK rising edge t_n (a multiple of T) with t_n + d >= t_ref."""
    out = []
    for k in range(phases):
        t_ref = base + k * 40e-9 + k * T / phases + 0.3 * T
        t_take = math.ceil((t_ref - d) / T - 1e-9) * T
        t_launch = t_take + n_wake * T
        t_fb = t_launch + cko
        out.append({"t_ref": t_ref, "t_fb": t_fb, "t_meet": t_ref + 16 * T,
                    "t_launch": t_launch, "t_take": t_take})
    return out


def test_fit_known_answer():
    fit = wake.fit(rows())
    assert fit["n_wake"] == 16.0
    assert fit["t_wake_cko"] == pytest.approx(620e-12, abs=1e-15)
    # eight phases fix the sampling delay to an eighth of a cycle
    assert abs(fit["t_wake_ckd"] - 800e-12) <= T / 16
    # errors are t_take + cko - t_ref: from cko - d to cko - d + T
    errors = fit["errors_ps"]
    assert max(errors) <= (620 - 800 + 500) + 1e-6
    assert min(errors) > (620 - 800) - 1e-6
    assert fit["wake_first_max_ps"] == pytest.approx(max(abs(e) for e in errors))


def test_fit_follows_each_parameter():
    # a later sampling edge, a slower divider and one more cycle each show up
    assert abs(wake.fit(rows(d=1000e-12))["t_wake_ckd"] - 1000e-12) <= T / 16
    assert wake.fit(rows(cko=840e-12))["t_wake_cko"] == pytest.approx(840e-12, abs=1e-15)
    assert wake.fit(rows(n_wake=17))["n_wake"] == 17.0


def test_worst_error_in_either_order():
    given = rows()
    forward = wake.fit(given)["wake_first_max_ps"]
    backward = wake.fit(list(reversed(given)))["wake_first_max_ps"]
    assert forward == pytest.approx(backward)
    # the worst is the largest magnitude, negative or positive
    errors = wake.fit(given)["errors_ps"]
    assert forward == pytest.approx(max(abs(min(errors)), abs(max(errors))))
    late = rows(cko=900e-12)
    assert wake.fit(late)["wake_first_max_ps"] > wake.fit(given)["wake_first_max_ps"]
    early = rows(cko=300e-12)
    assert wake.fit(early)["wake_first_max_ps"] == pytest.approx(
        max(abs(e) for e in wake.fit(early)["errors_ps"]))


@pytest.mark.parametrize("name", ["t_ref", "t_fb", "t_meet", "t_launch", "t_take"])
def test_fit_refuses_a_missing_edge(name):
    given = rows()
    given[3][name] = None
    with pytest.raises(wake.WakeError):
        wake.fit(given)
    given[3][name] = float("nan")
    with pytest.raises(wake.WakeError):
        wake.fit(given)


def test_fit_refuses_phases_off_one_sawtooth():
    # one phase released a cycle late: launch after take stays, REF to take
    # spreads past a cycle
    given = rows()
    given[2] = {**given[2], "t_take": given[2]["t_take"] - T, "t_launch": given[2]["t_launch"] - T,
                "t_fb": given[2]["t_fb"] - T}
    with pytest.raises(wake.WakeError):
        wake.fit(given)


def test_fit_refuses_a_varying_count_or_divider():
    given = rows()
    given[5] = {**given[5], "t_launch": given[5]["t_launch"] + T, "t_fb": given[5]["t_fb"] + T}
    with pytest.raises(wake.WakeError):
        wake.fit(given)
    given = rows()
    given[1] = {**given[1], "t_fb": given[1]["t_fb"] + 100e-12}
    with pytest.raises(wake.WakeError):
        wake.fit(given)


def test_fit_refuses_too_few_phases():
    with pytest.raises(wake.WakeError):
        wake.fit(rows()[:1])
    with pytest.raises(wake.WakeError):
        wake.fit([])


def test_sources_run_forward_and_place_the_phases():
    releases = wake.release_edges()
    assert len(releases) == wake.PHASES
    steps = [b - a for a, b in zip(releases, releases[1:])]
    assert all(s == pytest.approx(2 * wake.T_REF + wake.T_CLK / wake.PHASES) for s in steps)
    for points in (wake.ref_pwl(1.8, releases), wake.rstb_pwl(1.8, releases)):
        times = [t for t, _ in points]
        assert all(b > a for a, b in zip(times, times[1:]))
    # RSTB rises after the REF falling edge before each release, REF is low then
    ref = wake.ref_pwl(1.8, releases)
    for release in releases:
        arm = release - wake.T_REF / 2 + wake.ARM_DELAY
        level = [v for t, v in ref if t <= arm][-1]
        assert level == 0.0


def test_the_quick_run_places_eight_phases_with_rstb_low_between():
    quick = wake.QUICK
    releases = wake.release_edges(first=quick["first"], spacing=quick["spacing"],
                                  low_before=quick["low_before"])
    assert len(releases) == wake.PHASES
    steps = [b - a for a, b in zip(releases, releases[1:])]
    assert all(s == pytest.approx(quick["spacing"] + wake.T_CLK / wake.PHASES) for s in steps)
    assert quick["max_step"] <= 20e-12 and quick["spacing"] < wake.FULL["spacing"]
    ref = wake.ref_pwl(1.8, releases, quick["low_before"])
    rstb = wake.rstb_pwl(1.8, releases, quick["low_before"])
    for points in (ref, rstb):
        times = [t for t, _ in points]
        assert times[0] == 0.0 and all(b > a for a, b in zip(times, times[1:]))
    for before, release in zip([None] + releases, releases):
        arm = release - quick["low_before"] + wake.ARM_DELAY
        # REF low at the arm, high at the release, RSTB low 1.5 ns before it
        assert [v for t, v in ref if t <= arm][-1] == 0.0
        assert [v for t, v in ref if t <= release + wake.REF_EDGE][-1] == 1.8
        if before is not None:
            low_from = before + wake.T_REF + wake.RESET_AFTER
            assert 1.5e-9 <= arm - low_from <= 1.5e-9 + wake.T_CLK


def test_wakes_too_close_or_armed_too_late_are_refused():
    with pytest.raises(wake.WakeError):
        wake.release_edges(spacing=wake.T_REF)
    with pytest.raises(wake.WakeError):
        wake.release_edges(low_before=wake.ARM_DELAY)
