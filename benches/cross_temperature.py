#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# cross_temperature.py : loop trimmed at one extreme, run at the other
# -----------------------------------------------------------------------------
"""Loop bandwidth and margin at one temperature extreme, trimmed at the other.

signoff runs this bench at tt once for each extreme (the rows' at = {temp}),
so SIGNOFF_TEMP is the temperature the loop runs at; the calibration (band
search and pump trim) was done at the other extreme, -40 or 125 C, and
keeps its band and code.

At the trim's temperature, with the typical process and supply: the bias
levels, two probe bands at V_CAL_M that place the bands the search can
pick, those bands counted at V_CAL_M (widened while a pick sits on the
edge of the range), and the bands picked counted at V_CAL_A and V_CAL_B,
where the trim counts. At the run's temperature: the bias levels, the
bands picked counted over the pump's whole range (wide grid), their
C_VTUNE and feed resistance, the filter, FB's edge (div16 bench) and the
pump with its detector gain at the middle target's code and lock point. A band whose lock
point lies outside the pump's range is judged at the range's end
(model/loop.py cross_temperature).

Prints bw_xtemp_min_mhz, bw_xtemp_max_mhz and pm_xtemp_min_deg, the
table of every target, each part's CPU and cpu_minutes. A simulation that
fails exits non-zero.

With XTEMP_FROM set (a temperature, e.g. 27; make xtemp-from-27), the bench
answers another question instead: how far the temperature may move from a
calibration at XTEMP_FROM toward SIGNOFF_TEMP (125 C warming, -40 C
cooling) with the loop still locked, that is with every target's lock point
on its band inside the pump's range (loop.py VTUNE_RANGE). The band search
and trim run at XTEMP_FROM; the bands picked are counted at the range's two
ends on a grid of XTEMP_STEP K (default 20) toward the extreme, and the step
where lock is first lost is halved XTEMP_BISECT times (default 3). At the
last locked temperature the whole run side is measured and the rows judged,
which gives the least bandwidth and margin over the span (the lock points
there lie farthest from where the loop was trimmed). It prints
xtemp_span_k, xtemp_span_end_c and bw_span_min_mhz, pm_span_min_deg, not
the sign-off rows' figures.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_figures as cl  # noqa: E402
from block_figures import bandlib, looplib, paramlib  # noqa: E402
from spice import SpiceError, cpu_minutes  # noqa: E402
import waves  # noqa: E402

TEMP_COLD, TEMP_HOT = -40.0, 125.0
PROBE_BANDS = (8, 24)       # 1/f^2 is near linear in the bank code between them
COUNT_START = 150e-9        # every count starts 150 ns after the DC point, as the model
                            # bench's judged bands do: at -40 C on V_CAL_M's 0.60 V the
                            # 40 ns start left band 2 moving +0.0223% between halves
EDGE_BANDS = 1              # bands beyond the predicted picks at each end
GROW_BANDS = 2              # bands added at an end where a pick sits on it


def other_extreme(temp):
    if abs(temp - TEMP_COLD) < 1e-6:
        return TEMP_HOT
    if abs(temp - TEMP_HOT) < 1e-6:
        return TEMP_COLD
    raise cl.BenchError(f"SIGNOFF_TEMP {temp:g} is not a temperature extreme "
                        f"({TEMP_COLD:g} or {TEMP_HOT:g} C)")


def predicted_codes(probe, f_low=bandlib.F_LOW, f_high=bandlib.F_HIGH):
    """Codes whose V_CAL_M frequency reaches f_high and f_low, from two probe bands.

    The bank adds capacitance in equal steps, so 1/f^2 is close to linear
    in the code; the frequency falls as the code rises.
    """
    (c1, f1), (c2, f2) = sorted(probe.items())
    if not (c2 > c1 and f1 > f2 > 0):
        raise cl.BenchError(f"probe bands do not fall in frequency with the code: {probe}")
    slope = (f2 ** -2 - f1 ** -2) / (c2 - c1)

    def code_at(f):
        return c1 + (f ** -2 - f1 ** -2) / slope

    return code_at(f_high), code_at(f_low)


def search_range(probe):
    """First range of bands to count at V_CAL_M: the predicted picks and EDGE_BANDS beyond."""
    top, bottom = predicted_codes(probe)
    low = int(min(31, max(0, np.floor(top) - EDGE_BANDS)))
    high = int(max(low, min(31, np.ceil(bottom) + EDGE_BANDS)))
    return low, high


def grown(low, high, picks):
    """The range widened at each end where a pick sits on it, or None when none does."""
    grow_low = min(picks) == low and low > 0
    grow_high = max(picks) == high and high < 31
    if not (grow_low or grow_high):
        return None
    return (max(0, low - GROW_BANDS) if grow_low else low,
            min(31, high + GROW_BANDS) if grow_high else high)


WIDE_POINTS = 7             # points of the run side's curves over the pump's range
WIDE_GAP = 0.10             # V: a calibration level nearer a range end is not a point


def wide_grid_for(levels, points=WIDE_POINTS, gap=WIDE_GAP):
    """The pump's range, the calibration levels and midpoints, `points` in all.

    A loop trimmed at one extreme follows the tank's drift with VTUNE, so at
    the other its lock point may lie anywhere in the pump's matched range
    (loop.py VTUNE_RANGE), most often at its ends, where the row is judged on
    the curve's slope. Each midpoint splits the widest gap left. With V_CAL's
    temperature slope a level may sit within 60 mV of a range end; a point
    there and a fixed midpoint put three points 28 mV apart, where the counts'
    scatter (a few MHz) made the end slope read 52 to 391 MHz/V between bands
    (run at -40 C, trimmed at 125 C), so a level nearer an end than `gap` is
    left out (the run side needs the curves, not the levels, as points).
    """
    low, high = looplib.VTUNE_RANGE
    grid = sorted({low, high} | {v for v in cl.grid_for(levels)
                                 if v - low >= gap and high - v >= gap})
    while len(grid) < points:
        _, k = max((grid[k + 1] - grid[k], k) for k in range(len(grid) - 1))
        grid.insert(k + 1, (grid[k] + grid[k + 1]) / 2)
    return grid


def trim_side(env, work, cpu):
    """The band search and trim at env's temperature: the trimmed parameter set."""
    bias = cl.bias_levels(env, os.path.join(work, "bias"))
    vcal_m = bias["vcal_m"]
    probe = cl.tuning_table(env, os.path.join(work, "tuning_probe"), PROBE_BANDS, [vcal_m],
                            start=COUNT_START)
    at_m = {b: f[0] for b, f in probe.items()}
    low, high = search_range(at_m)
    while True:
        todo = [c for c in range(low, high + 1) if c not in at_m]
        if todo:
            counted = cl.tuning_table(env, os.path.join(work, f"tuning_{low}_{high}"),
                                      todo, [vcal_m], start=COUNT_START)
            at_m.update({b: f[0] for b, f in counted.items()})
        search = {b: bandlib.Level(vcal_m, at_m[b], b) for b in range(low, high + 1)}
        picks = cl.picked_bands(search, vcal_m)
        wider = grown(low, high, picks)
        if wider is None:
            break
        low, high = wider
    print(f"bands counted at {env['SIGNOFF_TEMP']} C: {low} to {high}")
    print(f"bands picked at {env['SIGNOFF_TEMP']} C: {' '.join(str(b) for b in picks)}")
    cpu.mark("trim_search")
    levels = cl.grid_for(bias)
    ends = cl.tuning_table(env, os.path.join(work, "tuning_trim"), picks,
                           [bias["vcal_a"], bias["vcal_b"]], start=COUNT_START)
    table = {b: [ends[b][0], at_m[b], ends[b][1]] for b in picks}
    cpu.mark("trim_counts")
    values = {"f_ref": cl.F_REF, "n_div": cl.N_DIV, "vdd": float(env["SIGNOFF_VDD"]),
              "temp": float(env["SIGNOFF_TEMP"]),
              "vcal_a": bias["vcal_a"], "vcal_m": vcal_m, "vcal_b": bias["vcal_b"]}
    values.update(paramlib.table_values(levels, table))
    values.update(paramlib.mid_values({b: f for b, f in at_m.items()
                                       if low <= b <= high and b not in picks}))
    return values, picks


def span_grid(t_cal, t_end, step):
    """Grid temperatures from t_cal toward t_end in steps of step K, t_end last."""
    if step <= 0:
        raise cl.BenchError(f"XTEMP_STEP must be positive: {step:g}")
    sign = 1.0 if t_end > t_cal else -1.0
    count = int(np.ceil(abs(t_end - t_cal) / step - 1e-9))
    return [t_cal + sign * step * k for k in range(1, count)] + [t_end]


def locked_span(t_cal, t_end, step, bisections, locked):
    """The last temperature from t_cal toward t_end at which locked(T) holds.

    locked(T) answers for one temperature (a simulation that fails raises,
    and so fails the span). The grid is walked until lock is first lost,
    then that step is halved `bisections` times. Returns (last locked
    temperature, first unlocked temperature or None, the temperatures tried
    in order with their answers).
    """
    if bisections < 0:
        raise cl.BenchError(f"XTEMP_BISECT must not be negative: {bisections}")
    tried = []
    good, bad = t_cal, None
    for temp in span_grid(t_cal, t_end, step):
        answer = bool(locked(temp))
        tried.append((temp, answer))
        if not answer:
            bad = temp
            break
        good = temp
    if bad is not None:
        for _ in range(bisections):
            temp = (good + bad) / 2
            answer = bool(locked(temp))
            tried.append((temp, answer))
            if answer:
                good = temp
            else:
                bad = temp
    return good, bad, tried


def outside_range(rows, ends):
    """(below, above): how many rows' targets lie below their band's
    frequency at the range's low end, and above it at its high end.

    rows: the judged rows of the trim (target, band); ends: band -> (f at
    VTUNE_RANGE low, f at VTUNE_RANGE high) at the running temperature.
    """
    below = sum(1 for r in rows if r["target"] < ends[r["band"]][0])
    above = sum(1 for r in rows if r["target"] > ends[r["band"]][1])
    return below, above


def pump_point(trim_values, wide_levels, wide, k_target):
    """(OUT voltage, code) of the middle target: its code as trimmed, its
    lock VTUNE here on the band's wide curve, held to the pump's range."""
    search = looplib.search_bands(trim_values)
    rows = bandlib.judged(search, trim_values["vcal_a"], trim_values["vcal_m"],
                          trim_values["vcal_b"], trim_values["f_ref"], k_target)
    row = rows[len(rows) // 2]
    curve = bandlib.Curve(wide_levels, wide[row["band"]], row["band"])
    low, high = looplib.VTUNE_RANGE
    if curve.frequency(low) <= row["target"] <= curve.frequency(high):
        return curve.vtune_at(row["target"]), row["code"]
    return (low if row["target"] < curve.frequency(low) else high), row["code"]


def run_side(env, work, picks, trim_values, k_target, cpu):
    """The picked bands, filter and pump at env's temperature: the running parameter set.

    The pump is measured at the middle target's code and lock point, with
    FB's edge from the div16 bench at this temperature.
    """
    bias = cl.bias_levels(env, os.path.join(work, "bias"))
    wide_levels = wide_grid_for(bias)
    wide = cl.tuning_table(env, os.path.join(work, "tuning_wide"), picks, wide_levels,
                           start=COUNT_START)
    cpu.mark("run_counts")
    cv, r_feed, _ = cl.qvco_figures(env, os.path.join(work, "qvco"), picks, bias["vcal_m"],
                                    picks[len(picks) // 2])
    cpu.mark("run_c_vtune")
    filt = cl.filter_values(env, os.path.join(work, "filter"))
    fb_rise = cl.div16_figures(env, os.path.join(work, "div16"))["fb_rise"]
    v_out, code = pump_point(trim_values, wide_levels, wide, k_target)
    print(f"pump_v_out = {v_out:.4f}")
    print(f"fb_rise_ps = {fb_rise * 1e12:.2f}")
    pump = cl.pump_values(env, os.path.join(work, "pump"), v_out, standby=False, code=code,
                          fb_rise=fb_rise)
    cl.print_gain(pump)
    cpu.mark("run_pump")
    return cl.corner_params(env, bias, wide_levels, wide, filt, cv, r_feed, pump)


def judge(work, trim_values, run_values, k_target, trimmed, running, corner):
    """Both parameter sets written beside the run, and the rows judged (loop.py)."""
    trim_path = os.path.join(work, "params_trim.txt")
    paramlib.write(trim_path, trim_values, comments=[
        f"Posqua band search and trim at {trimmed:g} C, corner {corner} "
        "process and supply (benches/cross_temperature.py)",
        "the bands picked on the calibration levels, the others counted at V_CAL_M (fm_B)"])
    run_path = os.path.join(work, "params_run.txt")
    paramlib.write(run_path, run_values, comments=[
        f"Posqua loop at {running:g} C, corner {corner} process and supply "
        "(benches/cross_temperature.py)",
        f"the bands picked at {trimmed:g} C over the pump's range, their C_VTUNE, filter, pump"])
    required = ("f_ref", "n_div", "vcal_a", "vcal_m", "vcal_b")
    return looplib.cross_temperature(paramlib.read(trim_path, required),
                                     paramlib.read(run_path, paramlib.LOOP), k_target)


def env_at(env, temp):
    """env at temp, in a folder of its own named by the temperature."""
    base = {**env, "SIGNOFF_DIR": os.path.join(env["SIGNOFF_DIR"], f"t{temp:g}")}
    os.makedirs(base["SIGNOFF_DIR"], exist_ok=True)
    return cl.at_temperature(base, temp)


def span_bench(env, t_cal):
    """The span over which a loop calibrated at t_cal stays locked, toward SIGNOFF_TEMP."""
    work = env["SIGNOFF_DIR"]
    t_end = float(env["SIGNOFF_TEMP"])
    other_extreme(t_end)                            # an extreme, or the bench fails
    step = float(os.environ.get("XTEMP_STEP", "20"))
    bisections = int(os.environ.get("XTEMP_BISECT", "3"))
    k_target = bandlib.read_k_target(looplib.CONTROL)
    way = "warming" if t_end > t_cal else "cooling"
    print(f"K_TARGET = {k_target}")
    print(f"calibrated at {t_cal:g} C, {way} toward {t_end:g} C, grid {step:g} K, "
          f"{bisections} bisections")
    cpu = cl.CpuLedger()
    cal_env = env_at(env, t_cal)
    trim_values, picks = trim_side(cal_env, cal_env["SIGNOFF_DIR"], cpu)
    search = looplib.search_bands(trim_values)
    rows = bandlib.judged(search, trim_values["vcal_a"], trim_values["vcal_m"],
                          trim_values["vcal_b"], trim_values["f_ref"], k_target)
    low, high = looplib.VTUNE_RANGE

    def locked(temp):
        at = env_at(env, temp)
        ends = cl.tuning_table(at, os.path.join(at["SIGNOFF_DIR"], "tuning_ends"), picks,
                               [low, high], start=COUNT_START)
        below, above = outside_range(rows, ends)
        cpu.mark("span_counts")
        print(f"at {temp:g} C: {len(rows)} targets, {below} below {low:.2f} V, "
              f"{above} above {high:.2f} V")
        return below == 0 and above == 0

    good, bad, tried = locked_span(t_cal, t_end, step, bisections, locked)
    print("span grid: " + ", ".join(f"{t:g} C {'locked' if ok else 'lost'}" for t, ok in tried))
    span = abs(good - t_cal)
    if span == 0:
        print(f"no grid step from {t_cal:g} C keeps every lock point in the pump's range")
    else:
        end_env = env_at(env, good)
        run_values = run_side(end_env, os.path.join(end_env["SIGNOFF_DIR"], "run"), picks,
                              trim_values, k_target, cpu)
        judged_rows = judge(end_env["SIGNOFF_DIR"], trim_values, run_values, k_target,
                            t_cal, good, env["SIGNOFF_CORNER"])
        print(looplib.table(judged_rows))
        held = sum(1 for r in judged_rows if r["held"])
        if held != len(judged_rows):
            raise cl.BenchError(f"at {good:g} C the bands' wide curves hold {held} of "
                                f"{len(judged_rows)} lock points, the end counts all of them")
        cl.print_figure("bw_span_min_mhz", min(r["fc"] for r in judged_rows) / 1e6)
        cl.print_figure("bw_span_max_mhz", max(r["fc"] for r in judged_rows) / 1e6)
        cl.print_figure("pm_span_min_deg", min(r["pm"] for r in judged_rows))
    cl.print_figure("xtemp_from_c", t_cal)
    cl.print_figure("xtemp_span_k", span)
    cl.print_figure("xtemp_span_end_c", good)
    if bad is not None:
        cl.print_figure("xtemp_lost_at_c", bad)
    cpu.report()
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


def bench(env):
    if os.environ.get("XTEMP_FROM"):
        return span_bench(env, float(os.environ["XTEMP_FROM"]))
    work = env["SIGNOFF_DIR"]
    running = float(env["SIGNOFF_TEMP"])
    trimmed = other_extreme(running)
    k_target = bandlib.read_k_target(looplib.CONTROL)
    print(f"K_TARGET = {k_target}")
    print(f"trimmed at {trimmed:g} C, run at {running:g} C")
    cpu = cl.CpuLedger()

    trim_env = cl.at_temperature(env, trimmed)
    trim_values, picks = trim_side(trim_env, trim_env["SIGNOFF_DIR"], cpu)
    run_values = run_side(env, os.path.join(work, "run"), picks, trim_values, k_target, cpu)
    rows = judge(work, trim_values, run_values, k_target, trimmed, running,
                 env["SIGNOFF_CORNER"])
    print(looplib.table(rows))
    # a lock point outside the pump's range: the loop holds the band only
    # until VTUNE reaches the range's end, where its row is judged (an
    # estimate: the end's slope and this extreme's other parameters); past
    # it the count shows loss of lock and the logic calibrates again
    cl.print_figure("xtemp_targets", len(rows))
    cl.print_figure("xtemp_at_range_end", sum(1 for r in rows if not r["held"]))
    cl.print_figure("bw_xtemp_min_mhz", min(r["fc"] for r in rows) / 1e6)
    cl.print_figure("bw_xtemp_max_mhz", max(r["fc"] for r in rows) / 1e6)
    cl.print_figure("pm_xtemp_min_deg", min(r["pm"] for r in rows))
    cpu.report()
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(bench(cl.environment()))
    except (cl.BenchError, SpiceError, waves.MeasureError, paramlib.ParamsError,
            bandlib.BandError, ValueError, OSError) as problem:
        print(f"cross_temperature.py: {problem}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")     # CI counts a failed run's CPU too
        sys.exit(1)
