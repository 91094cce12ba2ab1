#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wake.py : first FB edge after a phase-aligned wake, eight REF phases
# -----------------------------------------------------------------------------
"""The wake bench: c2c, div16 and cap16 (with its release flops) on transistors.

One transient holds eight wakes. In each, RSTB from the logic is low, then
rises shortly after a REF falling edge (it arms the release), and cap16
releases div16 from the next REF rising edge, decided in div16's own clock.
From wake to wake REF moves by an eighth of a CLK period, so the eight REF
phases cover one cycle. CLK comes from the c2c buffer driven as div2's output
drives it (300 uA of tail current switched into 1.94 kohm), REF from a 50 ohm
source with 50 ps edges, RSTB through 1 kohm; every output carries its next
stage's load.

For each wake the bench takes, at VDD/2:
    t_ref     the REF rising edge that releases (the first after the arm)
    t_fb      FB's first rising edge after it
    t_meet    the REF rising edge nearest t_fb, the one it should meet
    t_launch  the CLK rising edge that launched t_fb, traced back through
              div16's ripple (qb3, qb2, qb1, qb0, CLK)
    t_take    the CLK rising edge whose delayed copy took REF: the release
              flop's output traced back through its clock, ckd, cap16's
              replica and CLK's falling edge to the rising edge before it
fit() turns the eight into the model's parameters: the first FB edge is
t_n + n_wake T + t_wake_cko, t_n the first CLK rising edge with
t_n + t_wake_ckd >= t_ref. The fit fails on a missing edge or on phases
that do not follow one sawtooth.

wake_figures(env, folder) is what the model bench calls (env: the signoff
bench environment). As a command, `wake.py --corner NAME` runs the bench at a
kit_header corner in build/wake/NAME (or --out) and prints each phase's
first FB edge minus REF and the fit.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spice import SpiceError, run  # noqa: E402
import waves  # noqa: E402

T_CLK = 500e-12            # div2's output at lock
T_REF = 16 * T_CLK         # 125 MHz
PHASES = 8
REF_EDGE = 50e-12
FIRST_RELEASE = 18e-9      # the c2c buffer's self-bias settles first
SPACING = 2 * T_REF        # from wake to wake, plus the phase step
ARM_DELAY = 0.5e-9         # the logic's RSTB after the REF falling edge
RESET_AFTER = 1e-9         # RSTB falls this long after the meeting REF edge
RSTB_EDGE = 50e-12
MAX_STEP = 10e-12
# wake_figures' shorter run: the release armed 2 ns (not 3.5) before REF
# rises, CLK's duty within 2 ps of its final value by the first arm, RSTB
# low 1.5 ns between wakes, the run stopped 0.8 ns after the last meeting
# edge, a 20 ps step and reltol 2e-3; no figure moves by 10 ps against the
# full run (make wake) at the five corners
QUICK = {"first": 6e-9, "spacing": T_REF + 4.5e-9, "max_step": 20e-12, "low_before": 2.5e-9,
         "tail": 0.8e-9, "options": "reltol=2e-3 vntol=1e-5 abstol=1e-10"}
FULL = {"first": FIRST_RELEASE, "spacing": SPACING, "max_step": MAX_STEP, "low_before": T_REF / 2,
        "tail": 2 * RESET_AFTER, "options": ""}

# cap16's sampling path, from the release flop's output back to CLK's
# falling edge: (node, polarity of its edge) in order
TAKE_TRACE = (("xcap.q1", True), ("xcap.ks", False), ("xcap.kd", True), ("xcap.kc", False),
              ("xcap.kb", True), ("xcap.ka", False), ("xcap.kn", True), ("xcap.ckd", False),
              ("xcap.t4", True), ("xcap.t3", True), ("xcap.t2", True), ("xcap.t1", True),
              ("xcap.ckb", True))
# div16's ripple from OUT back to CLK's rising edge
LAUNCH_TRACE = (("xdiv.qb3", True), ("xdiv.qb2", True), ("xdiv.qb1", True),
                ("xdiv.qb0", True))

# fit tolerances
CKO_SPREAD = 30e-12        # t_wake_cko may differ this much between phases
WHOLE_CYCLE = 0.15         # launch minus take within this of whole cycles


class WakeError(RuntimeError):
    """A wake run or fit that gives no trustworthy figure."""


def release_edges(phases=PHASES, t_clk=T_CLK, first=FIRST_RELEASE, spacing=SPACING,
                  low_before=T_REF / 2):
    """Each wake's releasing REF rising edge (source, VDD/2): spacing apart
    (two REF periods in the full run), plus a phase step of t_clk / phases."""
    if not ARM_DELAY + 1e-9 < low_before <= T_REF / 2:
        raise WakeError(f"REF low {low_before * 1e9:.2f} ns before the release: "
                        "the arm needs a nanosecond or more of CLK before REF rises")
    low = spacing - T_REF - RESET_AFTER - low_before + ARM_DELAY
    if low < 1e-9:
        raise WakeError(f"wakes {spacing * 1e9:.2f} ns apart leave RSTB low only "
                        f"{low * 1e9:.2f} ns")
    step = spacing + t_clk / phases
    return [first + k * step for k in range(phases)]


def ref_pwl(vdd, releases, low_before=T_REF / 2):
    """REF: a cycle before the first release, each release's cycle, the
    meeting edge; REF is low for low_before before each release.

    The high time after the meeting edge takes the phase step, while RSTB
    is low."""
    points = [(0.0, 0.0)]
    for k, release in enumerate(releases):
        rises = [release, release + T_REF]
        if k == 0 and release - T_REF > REF_EDGE:
            rises.insert(0, release - T_REF)
        for rise in rises:
            last = k == len(releases) - 1 and rise == release + T_REF
            fall = rise + T_REF / 2
            if rise == release - T_REF:
                fall = release - low_before
            if rise == release + T_REF and not last:
                fall = releases[k + 1] - low_before
            start = rise - REF_EDGE / 2
            points += [(start, 0.0), (start + REF_EDGE, vdd)]
            points += [(fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    return points


def rstb_pwl(vdd, releases, low_before=T_REF / 2):
    """RSTB: armed after the REF falling edge before each release (low_before
    ahead of it), low from a nanosecond after the wake's first FB edge until
    the next arm."""
    points = [(0.0, 0.0)]
    for release in releases:
        arm = release - low_before + ARM_DELAY
        reset = release + T_REF + RESET_AFTER
        points += [(arm, 0.0), (arm + RSTB_EDGE, vdd), (reset, vdd), (reset + RSTB_EDGE, 0.0)]
    return points


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def columns():
    return ["clk", "ref", "rstb", "fb"] + [node for node, _ in LAUNCH_TRACE + TAKE_TRACE]


def deck(include_lines, vdd, releases, waves_file="waves.txt", max_step=MAX_STEP,
         low_before=T_REF / 2, tail=2 * RESET_AFTER, options=""):
    t_stop = releases[-1] + T_REF + tail
    vectors = [f"v({name})" for name in columns()]
    lines = [
        "wake bench: c2c, div16, cap16 and the release, eight REF phases",
        *include_lines,
        "",
        f"Vdd   vdd 0 {vdd}",
        "* div2's output: its 300 uA tail switched into its 1.94 kohm load",
        "Rd2   vdd d2ip 1.94k",
        "Cd2   d2ip 0 3f",
        "Id2   d2ip 0 SIN(150u 150u 2G)",
        "Rpd   pd 0 1k",
        "Xc2c  vdd 0 d2ip clk pd buf",
        "Cw_ck clk 0 6f",
        "* REF through 50 ohm, its wire and the pfd's input",
        f"Vref  ref_s 0 PWL({pwl(ref_pwl(vdd, releases, low_before))})",
        "Rref  ref_s ref 50",
        "Cref  ref 0 15f",
        "* RSTB from the logic through 1 kohm",
        f"Vrst  rst_s 0 PWL({pwl(rstb_pwl(vdd, releases, low_before))})",
        "Rrst  rst_s rstb 1k",
        "Crst  rstb 0 5f",
        "Xdiv  vdd 0 clk rstb rel s3 s2 s1 s0 fb div16",
        "Xcap  vdd 0 clk gate ref rstb s3 s2 s1 s0 gate2 k3 k2 k1 k0 rel cap16",
        "* next stages: the pfd's FB input and wire; the logic's inputs",
        "Cfb   fb 0 15f",
        "Crel  rel 0 4f",
        "Rgate gate 0 1k",
        "Cg2   gate2 0 5f",
        *[f"C{n}  {n} 0 3f" for n in ("k3", "k2", "k1", "k0")],
        *[f"Cs{n}  s{n} 0 1f" for n in range(4)],
        "",
        ".control",
        f"option method=trap {options}".rstrip(),
        f"tran {max_step:.3e} {t_stop:.6e} 0 {max_step:.3e}",
        f"wrdata {waves_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def last_before(edges, t):
    earlier = edges[edges < t]
    if earlier.size == 0:
        raise WakeError(f"no edge before {t * 1e9:.4f} ns")
    return float(earlier[-1])


def trace(t, v, level, start, chain):
    """Walk back from the time start through chain: the last edge of each."""
    at = start
    for node, rising in chain:
        at = last_before(waves.crossings(t, v[node], level, rising), at)
    return at


def measure(t, v, vdd, releases):
    """One row a wake: t_ref, t_fb, t_meet, t_launch, t_take (s)."""
    level = vdd / 2
    ref = waves.crossings(t, v["ref"], level)
    fb = waves.crossings(t, v["fb"], level)
    clk_rise = waves.crossings(t, v["clk"], level)
    clk_fall = waves.crossings(t, v["clk"], level, rising=False)
    rows = []
    for k, nominal in enumerate(releases):
        near = ref[np.abs(ref - nominal) < T_CLK]
        if near.size != 1:
            raise WakeError(f"wake {k}: no REF release edge near {nominal * 1e9:.3f} ns")
        t_ref = float(near[0])
        after = fb[(fb > t_ref) & (fb < t_ref + 2 * T_REF)]
        if after.size == 0:
            raise WakeError(f"wake {k}: no FB edge within two REF periods of the release")
        t_fb = float(after[0])
        t_meet = float(ref[np.argmin(np.abs(ref - t_fb))])
        t_launch = last_before(clk_rise, trace(t, v, level, t_fb, LAUNCH_TRACE))
        t_take = last_before(clk_rise, last_before(clk_fall, trace(
            t, v, level, t_fb, TAKE_TRACE)))
        rows.append({"t_ref": t_ref, "t_fb": t_fb, "t_meet": t_meet,
                     "t_launch": t_launch, "t_take": t_take})
    return rows


def fit(rows, t_clk=T_CLK):
    """n_wake, t_wake_ckd, t_wake_cko and the worst first-edge error.

    rows: one dict a phase with t_ref, t_fb, t_meet, t_launch, t_take (s).
    """
    if len(rows) < 2:
        raise WakeError(f"{len(rows)} phases: a fit needs two or more")
    names = ("t_ref", "t_fb", "t_meet", "t_launch", "t_take")
    for k, row in enumerate(rows):
        for name in names:
            value = row.get(name)
            if value is None or not np.isfinite(value):
                raise WakeError(f"phase {k}: no {name}")
    cko = np.array([r["t_fb"] - r["t_launch"] for r in rows])
    if np.any(cko <= 0) or np.any(cko > 4 * t_clk):
        raise WakeError(f"CLK to FB of {cko * 1e12} ps is no launch")
    if np.ptp(cko) > CKO_SPREAD:
        raise WakeError(f"CLK to FB spreads {np.ptp(cko) * 1e12:.1f} ps between phases")
    cycles = np.array([(r["t_launch"] - r["t_take"]) / t_clk for r in rows])
    whole = np.round(cycles)
    if np.any(np.abs(cycles - whole) > WHOLE_CYCLE) or np.ptp(whole) != 0:
        raise WakeError(f"launch after take in cycles {np.round(cycles, 3)}: not one count")
    # REF rising at t_ref is taken by t_take: t_take + d >= t_ref > t_take - T + d
    ahead = np.array([r["t_ref"] - r["t_take"] for r in rows])
    low, high = float(np.max(ahead)), float(np.min(ahead)) + t_clk
    if not low < high:
        raise WakeError(f"REF to the taking edge spreads {np.ptp(ahead) * 1e12:.1f} ps, "
                        "a whole cycle or more: the phases follow no one sawtooth")
    error = np.array([r["t_fb"] - r["t_meet"] for r in rows])
    n_wake = float(whole[0])
    t_cko = float(np.mean(cko))
    t_ckd = (low + high) / 2
    predicted = np.array([r["t_take"] + n_wake * t_clk + t_cko for r in rows])
    if np.max(np.abs(predicted - np.array([r["t_fb"] for r in rows]))) > CKO_SPREAD:
        raise WakeError("the fitted release does not give the measured FB edges")
    return {"n_wake": n_wake, "t_wake_ckd": t_ckd, "t_wake_cko": t_cko,
            "t_wake_ckd_span": high - low,
            "wake_first_max_ps": float(np.max(np.abs(error))) * 1e12,
            "errors_ps": [float(e) * 1e12 for e in error]}


def simulate(include_lines, vdd, folder, timing=FULL):
    releases = release_edges(first=timing["first"], spacing=timing["spacing"],
                             low_before=timing["low_before"])
    result = run(folder, deck(include_lines, vdd, releases, max_step=timing["max_step"],
                              low_before=timing["low_before"], tail=timing["tail"],
                              options=timing["options"]), outputs=["waves.txt"])
    t, v = waves.read_wrdata(Path(folder) / "waves.txt", columns())
    return measure(t, v, vdd, releases), result


def wake_figures(env, folder, timing=QUICK):
    """The model bench's wake parameters at env's corner (one transient, the
    shorter run: under 0.8 CPU minutes at every corner)."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not env.get(k)]
    if missing:
        raise WakeError("missing environment: " + ", ".join(missing))
    include_lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                     f".temp {env['SIGNOFF_TEMP']}"]
    rows, _ = simulate(include_lines, float(env["SIGNOFF_VDD"]), folder, timing)
    figures = fit(rows)
    return {name: figures[name] for name in ("n_wake", "t_wake_ckd", "t_wake_cko",
                                              "wake_first_max_ps")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="work folder (default build/wake/CORNER)")
    parser.add_argument("--quick", action="store_true",
                        help="wake_figures' shorter run instead of the full record")
    args = parser.parse_args(argv)
    from spice import cells, cpu_minutes, kit_header
    work = Path(args.out).resolve() if args.out else ROOT / "build" / "wake" / args.corner
    try:
        work.mkdir(parents=True, exist_ok=True)
        header = kit_header(args.corner)
        (work / "header.spice").write_text(header)
        (work / "cells.spice").write_text(cells(["buf", "div16", "cap16"]))
        vdd = float(header.split(".param vdd=")[1].split()[0])
        rows, result = simulate([".include header.spice", ".include cells.spice"], vdd, work,
                                QUICK if args.quick else FULL)
        figures = fit(rows)
    except (WakeError, SpiceError, waves.MeasureError, OSError) as error:
        print(f"wake.py: {error}", file=sys.stderr)
        return 1
    for k, (row, error) in enumerate(zip(rows, figures["errors_ps"])):
        phase = ((row["t_ref"] - row["t_take"]) % T_CLK) * 1e12
        print(f"phase {k}: REF {phase:5.1f} ps after the CLK edge that takes it; "
              f"first FB minus REF {error:+7.1f} ps")
    for k, error in enumerate(figures["errors_ps"]):
        print(f"first_error_ps_{k} = {error:.2f}")
    print(f"wake_first_max_ps = {figures['wake_first_max_ps']:.2f}")
    print(f"n_wake = {figures['n_wake']:.0f}")
    print(f"t_wake_ckd_ps = {figures['t_wake_ckd'] * 1e12:.2f}")
    print(f"t_wake_ckd_span_ps = {figures['t_wake_ckd_span'] * 1e12:.2f}")
    print(f"t_wake_cko_ps = {figures['t_wake_cko'] * 1e12:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
