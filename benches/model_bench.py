#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py : every block measured, then the loop model and RNM
# -----------------------------------------------------------------------------
"""Command bench model at one corner.

Every block measured through SIGNOFF_HEADER and SIGNOFF_NETLIST
(benches/block_figures.py) and written to SIGNOFF_DIR/params.txt; then
model/loop.py over the bands judged, the RNM's cold start and relock, and
at tt the jitter estimate. The loop trimmed at one temperature extreme and
run at the other is a bench of its own (benches/cross_temperature.py).

The bench counts every band at V_CAL_M, where the band search counts, in
one transient; the bands judged (those the search picks for the targets
from 3.90 to 4.10 GHz) are counted in a second one, started 150 ns before
its first count, at V_CAL_A and V_CAL_B, where the trim counts, and at the
midpoints, for their slope at lock. The other bands go to the parameter
file at V_CAL_M alone (fm_B), where the RNM's band search reads them.
C_VTUNE is measured in the bands judged only: the RNM reads it in the band
it locks in and fails if that band has none. Each part's CPU is printed as
cpu_PART_min.

A block parameter that is measured but simply bad (the pump not matched
within its wake window, the tank not started within its window) does not
stop the bench: every figure that does not depend on it is still printed,
each one that does is left out with the reason on stderr, and the bench
exits 0 if every simulation itself ran. An RNM cold start that finds no
lock is printed the same way: coldstart_us is the search's end (a lower
bound, said on stderr) and relock, which starts from that lock, is left
out. A simulation that fails (an ngspice error, a missing output) exits
non-zero.
"""

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from block_figures import (  # noqa: E402
    F_TARGET, BadValue, BenchError, CpuLedger, bandlib, bias_levels, corner_params,
    cpu_minutes, detector_cpu_s, div16_figures, filter_values, fine_grid_for, grid_for,
    lock_point, looplib, paramlib, part, picked_bands, preflight, print_figure, print_gain,
    pump_values, qvco_figures, rnm, run_bench, start_figure, tuning_table)
from rnm import RELOCK_WAKES  # noqa: E402
from wake import wake_figures  # noqa: E402

# The judged bands' transient counts its first point 150 ns after the DC
# point: the oscillator's frequency creeps up after a start with about 30 ns,
# 0.86 MHz low at 90 ns and 0.10 MHz at 150 ns (doc/failures.md, tuning counts)
JUDGED_START = 150e-9


def largest_magnitude(values):
    """The value of largest magnitude, with its sign; refuses none or a non-finite one."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError(f"no finite values to take the largest of: {values}")
    return max(values, key=abs)


def bench_model(env):
    work = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    started = time.process_time()
    cpu = CpuLedger()
    left_out = {}               # figure: why it is not printed
    k_target = preflight(corner, "model")
    print(f"K_TARGET = {k_target}")

    # short runs first, so that a part that fails costs little
    bias = bias_levels(env, os.path.join(work, "bias"))
    for name in ("vcal_a", "vcal_m", "vcal_b"):
        print(f"{name} = {bias[name]:.4f}")
    cpu.mark("bias")
    pump = {}                   # the pump's own figures follow the tuning: see below
    pump.update(div16_figures(env, os.path.join(work, "div16")))
    fb_rise = pump.pop("fb_rise")
    print(f"fb_rise_ps = {fb_rise * 1e12:.2f}")
    cpu.mark("div16")
    filt = filter_values(env, os.path.join(work, "filter"))
    cpu.mark("filter")
    # the release decided in div16's clock: first FB edge after a wake
    wake = wake_figures(env, os.path.join(work, "wake"))
    print(f"n_wake = {wake['n_wake']:.0f}")
    print(f"t_wake_ckd_ps = {wake['t_wake_ckd'] * 1e12:.1f}")
    print(f"t_wake_cko_ps = {wake['t_wake_cko'] * 1e12:.1f}")
    print_figure("wake_first_max_ps", float(wake.pop("wake_first_max_ps")), 1)
    pump.update(wake)
    cpu.mark("wake")

    # every band at V_CAL_M, where the band search counts; the bands judged
    # (those it picks for the targets) on the finer grid, after a settled start
    levels = grid_for(bias)
    vcal_m = bias["vcal_m"]
    at_m = tuning_table(env, os.path.join(work, "tuning"), range(32), [vcal_m])
    search = {b: bandlib.Level(vcal_m, f[0], b) for b, f in at_m.items()}
    judged = picked_bands(search, vcal_m)
    print(f"bands judged: {' '.join(str(b) for b in judged)}")
    cpu.mark("tuning")
    fine_levels = fine_grid_for(bias)
    rest = tuning_table(env, os.path.join(work, "tuning_fine"), judged,
                        [v for v in fine_levels if v != vcal_m], start=JUDGED_START)
    fine = {b: merged([vcal_m], at_m[b], fine_levels, rest[b]) for b in judged}
    table = {b: [fine[b][fine_levels.index(v)] for v in levels] for b in judged}
    cpu.mark("tuning_fine")
    start_band = bandlib.pick_band(search, vcal_m, F_TARGET)
    cv, r_feed, amplitude = qvco_figures(env, os.path.join(work, "qvco"),
                                         sorted(set(judged) | {start_band}),
                                         bias["vcal_m"], start_band)
    cpu.mark("c_vtune")

    # the pump and detector at the lock point of the band that the cold start
    # locks in (4.000 GHz), at the code the trim sets for it
    if start_band not in fine:
        raise BenchError(f"start band {start_band} is not among the bands judged {judged}")
    v_lock, lock_code = lock_point(bandlib.Curve(fine_levels, fine[start_band], start_band),
                                   bias, k_target)
    print(f"pump_v_lock = {v_lock:.4f}")
    measured = pump_values(env, os.path.join(work, "pump"), v_lock, code=lock_code,
                           fb_rise=fb_rise)
    detector_s = detector_cpu_s(os.path.join(work, "pump"))
    pump.update(measured)
    if pump["t_wake"] is None:
        reason = "the pump is not matched within its wake window (pump_figures), so t_wake is bad"
        left_out.update(coldstart_us=reason, relock_us=reason, relock_lol=reason)
    print_gain(pump, detector_s)
    cpu.mark("pump")
    values = corner_params(env, bias, levels, table, filt, cv, r_feed, pump)
    values.update(paramlib.table_values(fine_levels, fine, fine=True))
    values.update(paramlib.mid_values({b: f[0] for b, f in at_m.items() if b not in judged}))
    for name in ("r1", "c1", "c2", "r3", "c3", "r_feed", "i_unit", "n_wake", "t_wake_ckd", "t_wake_cko",
                 "q_offset", "t_reset", "t_pfd", "i_leak", "t_wake", "t_tap_delay", "t_taps"):
        if values[name] is not None:
            print(f"{name} = {values[name]:.5g}")
    print(f"tank_swing_v = {amplitude:.4f}")
    print(f"start band: {start_band}")

    # loop model over the judged bands, each at the pump's gain at its own
    # lock point. The gain is measured at the middle code only: at one lock
    # voltage it moved by 1.4% at most from the least code to the greatest
    # (four-point grids, model bench at tt, ss_hot and ff_cold), and each
    # code costs two detector decks
    known = {n: v for n, v in values.items() if v is not None}
    points = looplib.evaluate(known, k_target)
    at_points, grid = part("pump", "gain_at_points")(
        env, os.path.join(work, "pump_gain"),
        sorted({(r["code"], r["vtune"]) for r in points}), fb_rise=fb_rise, middle_code=True)
    for (code, level), gain in sorted(grid.items()):
        print(f"g_pd_code{code}_{level:.4f}v = {gain:.4f}")
    points = looplib.evaluate(known, k_target, at_points)
    print(looplib.table(points))
    for band in sorted({r["band"] for r in points}):
        gains = [r["k_pd"] for r in points if r["band"] == band]
        print(f"g_pd_band{band} = {min(gains):.4f} to {max(gains):.4f}")
    print_figure("g_pd_min", min(r["k_pd"] for r in points))
    print_figure("g_pd_max", max(r["k_pd"] for r in points))
    for name, value in looplib.summary(points).items():
        print_figure(name, value)
    cpu.mark("loop_model")

    # the start time completes the parameter set that the RNM reads
    try:
        values["t_start"] = start_figure(env, os.path.join(work, "start"), start_band,
                                         bias["vcal_m"], amplitude)
        print(f"t_start = {values['t_start']:.5g}")
    except BadValue as problem:
        values["t_start"] = None
        reason = f"the qvco does not start within its window, so t_start is bad: {problem}"
        for name in ("coldstart_us", "relock_us", "relock_lol"):
            left_out.setdefault(name, reason)
    cpu.mark("start")
    params_path = os.path.join(work, "params.txt")
    bad = sorted(n for n, v in values.items() if v is None)
    paramlib.write(params_path, {n: v for n, v in values.items() if v is not None}, comments=[
        f"Posqua model parameters, corner {corner}, measured by the model bench",
        "(benches/model_bench.py) on transistors, the qvco extracted, other blocks schematic",
        *([f"left out as measured bad: {', '.join(bad)}"] if bad else [])])
    values = paramlib.read(params_path, [n for n in paramlib.SCALARS if n not in bad])
    paramlib.gain_curve(values)

    # RNM runs, unless a parameter they read is bad
    if "coldstart_us" not in left_out:
        cold = rnm(params_path, "coldstart", ["coldstart_locked", "coldstart_us"])
        print_figure("coldstart_us", cold["coldstart_us"], 3)
        if not cold["coldstart_locked"]:
            # a measured outcome, as an unsettled count is in the tuning bench
            print(f"model_bench.py: the RNM found no lock from power-up; coldstart_us "
                  f"= {cold['coldstart_us']:.0f} is the search's end, a lower bound",
                  file=sys.stderr)
            left_out.update(relock_us="the RNM found no lock from power-up",
                            relock_lol="the RNM found no lock from power-up")
        cpu.mark("rnm_coldstart")
    if "relock_us" not in left_out:
        firsts = [f"relock_phase{k}_first_ps" for k in range(RELOCK_WAKES)]
        relock = rnm(params_path, "relock", ["relock_us", "relock_lol", *firsts])
        print_figure("relock_us", relock["relock_us"], 3)
        print_figure("relock_lol", int(relock["relock_lol"]))
        # the tail after a wake scales with its first edge's error (design
        # review, the held-out settling check)
        print_figure("relock_first_ps_max", largest_magnitude([relock[n] for n in firsts]), 1)
        cpu.mark("rnm_relock")

    if corner == "tt":
        estimate = part("noise", "rj_estimate")(env, os.path.join(work, "noise"), values)
        if "rj_ps" not in estimate:
            raise BenchError("rj_estimate gave no rj_ps")
        print_figure("rj_ps", float(estimate["rj_ps"]), 4)
        cpu.mark("noise")

    cpu.report()
    print(f"cpu_minutes = {cpu_minutes(started):.2f}")
    for name, reason in left_out.items():
        print(f"model_bench.py: {name} not given: {reason}", file=sys.stderr)
    return 0


def merged(levels, freqs, more_levels, more_freqs):
    """One band's frequencies on the union of two grids, ascending."""
    found = dict(zip(levels, freqs))
    extra = [v for v in more_levels if v not in found]
    if len(extra) != len(more_freqs):
        raise BenchError(f"{len(more_freqs)} frequencies for the levels {extra}")
    found.update(zip(extra, more_freqs))
    return [found[v] for v in sorted(found)]


if __name__ == "__main__":
    run_bench(bench_model, "model_bench.py")
