#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop_bench.py : the whole loop on transistors, against the RNM
# -----------------------------------------------------------------------------
"""Command bench loop at one corner.

What the comparison presets (the locked band's curve and C_VTUNE, the pump
and pfd, the filter), measured at the corner (benches/block_figures.py),
then the two-run form of the specification, since the whole loop on
transistors until settled takes some 40 CPU minutes a corner (2360 s
projected at tt on this machine, against 30 minutes): ten REF cycles of the
whole top level on transistors, started in lock with a REF edge 50 ps
early, which must show 32 oscillator cycles a REF cycle and a correction of
the right sign; and the settling run, with the bias block's pump current and
levels at their operating point, the pfd, pump and filter on transistors and
the oscillator and dividers behavioural on the band's curve measured at the
corner, which must settle within 5 ps. The transistor run's first 118 ns are
its own pre-run: VTUNE held at the band curve's lock voltage while the top
level starts, its oscillator counted there, and the hold moved to the top
level's own lock voltage before it lets go. The RNM loop runs from each
run's start (the same first error and the same oscillator frequency on the
band's curve); agree_pct is the worse of its agreement with the transistor
run and with the settling run (both printed). The locked band is the one
nearest 4.000 GHz at V_CAL_M, found from three codes and a fit of the bank,
then counted with its neighbours.
"""

import json
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from block_figures import (  # noqa: E402
    F_REF, F_TARGET, MAX_STEP, N_DIV, ROOT, T_REF, BenchError, CpuLedger, bandlib, bias_levels,
    cpu_minutes, detector_cpu_s, echoed, filter_values, includes, paramlib, part, preflight,
    print_gain, pump_values, qvco_figures, rnm, run, run_bench, tuning_table, waves, window_mean)

REF_LEAD = 50e-12
LOCK_WINDOW = 10            # REF cycles judged at the end of the run
LOCK_TOLERANCE = 5e-12
CLOSED_CYCLES = 100         # settling run: 800 ns; at ff_cold the error still rises at 600 ns (+2.28 ps at 75 cycles, +2.92 at 100, +2.93 at its peak)
TRANSISTOR_CYCLES = 10      # the transistor run, started in lock
PRESET_CYCLES = 2           # REF cycles from the preset's move to the stop that places REF
ALIGN_CYCLES = 2            # FB edges from the last before that stop to the first compared one
BEHAVIOURAL_FIRST = 24e-9   # settling run: the first compared FB edge
BEHAVIOURAL_STEP = 10e-12   # settling run: no oscillator to resolve, only the pfd and pump
CURVE_POINTS = 121          # the band's spline, sampled for the behavioural oscillator
SEARCH_FIT_CODES = (0, 16, 31)   # the bank fit that predicts the locked band
FIRST_EDGE_MAX = 16e-9      # RSTB to the first FB edge: the next REF rise, then 16 CLK cycles
REF_EDGE = 50e-12
# REF starts once 98 ns of oscillator start and bias settling have passed
# (with REF running from 2 ns the pump's transient stopped at 14 ns on a
# time step too small, at tt), and RSTB arms the release 0.5 ns after its
# first falling edge, as posqua_ctrl arms it
REF_SOURCE_FIRST = 98e-9
T_SETTLE = REF_SOURCE_FIRST + T_REF / 2 + REF_EDGE / 2 + 0.5e-9
KICK_I = (1.05, 0.75)       # start the I tank with a differential kick
KICK_Q = (0.90, 0.90)
COUNT_SPAN = 6e-9          # the top level's oscillator counted over the hold's last 6 ns
COUNT_CYCLES = 20           # tank periods counted in that span (5 ns at 4 GHz)
HOLD_BEFORE_EN = 1e-9       # the preset's hold let go 1 ns before EN rises
PRESET_SPAN = 40e6          # the preset's table: the curve's VTUNE for counts within +-40 MHz of 4 GHz
PRESET_STEP = 0.25e6        # in 0.25 MHz steps (linear between them: under 1 uV from the curve)
PRESET_TOLERANCE = 0.05e-3  # largest gap allowed between the held VTUNE and the curve's (V)
FILTER_C1_NODE = "xtop.xlpf.n1"
GRID_MARGIN = 0.1           # the staircase beyond vcal_a and vcal_b


def supply_and_controls(vdd, pump, band=None):
    """Supply sources and each static control through 1 kohm to its rail.

    The band code's lines are left out when band is None (no qvco in the deck).
    """
    lines = ["* supply and static controls", f"Vdd  vdd 0 {vdd}", "Vss  vss 0 0"]
    static = {"pd_n": 1, "pd": 0, "cal": 0, "cs1": 0, "cs0": 0}
    for k in range(5):
        if band is not None:
            static[f"b{k}"] = (band >> k) & 1
        static[f"c{k}"] = (pump >> k) & 1
    for name, level in static.items():
        lines.append(f"R{name} {name} {'vdd' if level else 'vss'} 1k")
    return lines


def ref_source(vdd, delay):
    """The 125 MHz reference source, 50 ps edges, first rising at delay."""
    return (f"Vref ref_s 0 PULSE(0 {vdd} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})")


def deck(env, *, band, pump, vtune, mode, t_stop, t_rstb=None, waves_file="waves.txt",
         probes=None, align=None):
    """One transient of the whole top level.

    mode "open":   VTUNE preset and floating on the filter, pump idle.
    mode "aligned": the pre-run and the transistor run in one transient.
    Until align["hold"] VTUNE and the filter's C1 node are held at vtune
    (the band curve's lock voltage) through 1 ohm, pump idle; there the run
    stops, counts the oscillator over the last COUNT_SPAN and moves the hold
    to the top level's own lock voltage (align["preset"]: the curve's VTUNE
    by F_TARGET less the count, x in Hz, as (x, v) pairs with v = vtune at
    x = 0, a pwl table in the deck), and measures REF's path delay. At
    align["place"], PRESET_CYCLES later, it stops again, takes FB's last
    edge, sets REF to lead the FB edge align["cycles"] later by REF_LEAD and
    EN to rise on the REF falling edge before it, lets the hold go
    HOLD_BEFORE_EN before EN rises, and resumes. Both stops fall where REF
    is low. It echoes F_TARGET less the count as x_osc_mhz, ref_path, that
    FB edge as fb_last, the first compared one as first_fb and the hold's
    end as hold_off.
    """
    if mode not in ("open", "aligned"):
        raise BenchError(f"deck: no mode {mode!r}")
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"Posqua loop bench, {env['SIGNOFF_CORNER']}, {mode}",
        *includes(env),
        f".include {ROOT}/spice/posqua_top.sp",
        "",
        *supply_and_controls(vdd, pump, band),
    ]

    lines.append("* enable and divider reset, real edges through 100 ohm")
    if mode == "aligned":
        lines.append(f"Ven  en_s 0 PULSE(0 {vdd} 1 100p 100p 1 2)")
    else:
        lines.append("Ven  en_s 0 0")
    lines.append("Ren  en_s en 100")
    if t_rstb is None:
        lines.append("Vrst rst_s 0 0")
    else:
        lines.append(f"Vrst rst_s 0 PULSE(0 {vdd} {t_rstb:.6e} 100p 100p 1 2)")
    lines.append("Rrst rst_s rstb 100")

    lines.append("* reference, 50 ps edges through 50 ohm")
    # running from the start, since cap16 releases div16 on a REF edge;
    # aligned: moved where the run stops, REF low then and EN still low
    lines.append(ref_source(vdd, REF_SOURCE_FIRST))
    lines.append("Rref ref_s ref 50")

    lines.append("* the synthesizer, mixer switch gates on its outputs")
    lines.append("Xtop vdd vss ref pd_n pd en rstb cal cs1 cs0 b4 b3 b2 b1 b0 c4 c3 c2 c1 c0")
    lines.append("+ lo_i lo_ib lo_q lo_qb fb lockwin s3 s2 s1 s0 vtune")
    lines.append("+ gate gate2 k3 k2 k1 k0 posqua_top")
    lines.append("* count gate idle low, as between counts")
    lines.append("Rgate gate vss 1k")
    for out in ("lo_i", "lo_ib", "lo_q", "lo_qb"):
        lines.append(f"Cmix_{out} {out} vss 30f")

    if mode == "aligned":
        lines += ["* the preset: VTUNE and the filter's C1 node held through 1 ohm (1 S from",
                  "* ghold) until released, at vpre, which moves once the oscillator is counted",
                  "Vxosc xosc 0 DC 0",
                  "Bpre  vpre 0 V = pwl(v(xosc), "
                  + ", ".join(f"{x / 1e6:.4f},{v:.7f}" for x, v in align["preset"]) + ")",
                  "Vghold ghold 0 PULSE(1 0 1 100p 100p 1 2)",
                  f"Bhold_vt vtune 0 I = v(ghold) * (v(vtune) - v(vpre))",
                  f"Bhold_c1 {FILTER_C1_NODE} 0 I = v(ghold) * (v({FILTER_C1_NODE}) - v(vpre))"]
    else:
        lines.append(f".ic v(vtune)={vtune:.5f}")
    lines.append(".ic v(xtop.ip)={0:.4f} v(xtop.in)={1:.4f}".format(*KICK_I))
    lines.append(".ic v(xtop.qp)={0:.4f} v(xtop.qn)={1:.4f}".format(*KICK_Q))

    vectors = probes or ["v(ref)", "v(fb)", "v(xtop.ip)-v(xtop.in)", "v(vtune)"]
    lines += ["", ".control", "option method=trap klu"]
    if mode == "aligned":
        hold = align["hold"]
        lead = REF_LEAD + REF_EDGE / 2
        lines += [f"stop when time > {hold:.6e}",
                  f"tran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}",
                  # the pre-run's count: COUNT_CYCLES periods of the tank from COUNT_SPAN before the hold
                  f"meas tran tank_a when v(xtop.ip)=v(xtop.in) rise=1 from={hold - COUNT_SPAN:.6e}",
                  f"meas tran tank_b when v(xtop.ip)=v(xtop.in) rise={COUNT_CYCLES + 1} "
                  f"from={hold - COUNT_SPAN:.6e}",
                  f"let f_osc = {COUNT_CYCLES} / (tank_b - tank_a)",
                  f"let x_osc_mhz = ({F_TARGET:.6e} - f_osc) / 1e6",
                  "echo x_osc_mhz = $&x_osc_mhz",
                  "alter vxosc dc = $&x_osc_mhz",
                  f"meas tran ref_first when v(ref)={vdd / 2:.4f} rise=1",
                  f"let ref_path = ref_first - {REF_SOURCE_FIRST + REF_EDGE / 2:.6e}",
                  "echo ref_path = $&ref_path",
                  "delete all",
                  f"stop when time > {align['place']:.6e}",
                  "resume",
                  # the oscillator settled at the new preset: place REF on FB's last edge
                  f"meas tran fb_last when v(fb)={vdd / 2:.4f} rise=1 from={align['place'] - T_REF:.6e}",
                  f"let first_fb = fb_last + {align['cycles']} * {T_REF:.6e}",
                  f"let ref_delay = first_fb - {lead:.6e} - ref_path - {T_REF:.6e}",
                  f"let en_delay = first_fb - {REF_LEAD:.6e} - {T_REF / 2:.6e}",
                  f"let hold_off = en_delay - {HOLD_BEFORE_EN:.6e}",
                  "echo fb_last = $&fb_last",
                  "echo first_fb = $&first_fb",
                  "echo hold_off = $&hold_off",
                  f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay {REF_EDGE:.3e} {REF_EDGE:.3e} "
                  f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e} ]",
                  f"alter @ven[pulse] = [ 0 {vdd} $&en_delay 100p 100p 1 2 ]",
                  "alter @vghold[pulse] = [ 1 0 $&hold_off 100p 100p 1 2 ]",
                  "delete all",
                  "resume"]
    else:
        lines.append(f"tran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}")
    lines += [f"wrdata {waves_file} " + " ".join(vectors),
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_timed(folder, text, outputs=("waves.txt",)):
    result = run(folder, text, outputs=list(outputs))
    if result.analysis_s is None:
        raise BenchError(f"no analysis time in {folder}/run.log")
    return result


def preset_table(curve, span=PRESET_SPAN, step=PRESET_STEP):
    """(x, v) pairs: v the curve's VTUNE for F_TARGET + x, x within +-span.

    The pre-run's rule: the top level runs offset from the band's curve by
    its count at the curve's lock voltage less F_TARGET, so its own lock
    voltage is where the curve reaches F_TARGET less that offset, that is
    F_TARGET + x with x = F_TARGET less the count. The transient reads the
    table linearly; start_of_run checks the VTUNE it held against the curve.
    """
    pairs = []
    for k in range(-int(round(span / step)), int(round(span / step)) + 1):
        x = k * step
        if curve.reaches(F_TARGET + x):
            pairs.append((x, curve.vtune_at(F_TARGET + x)))
    if len(pairs) < 3 or not any(x == 0 for x, _ in pairs):
        raise BenchError("the band's curve does not reach 4.000 GHz for the preset's table")
    return pairs


def start_of_run(figures, curve, v_lock, t, v, vdd, t_rstb, table):
    """The pre-run's figures from the transistor run's start, and its preset checked.

    figures are the run's echoed x_osc_mhz (F_TARGET less the count at
    v_lock), ref_path and hold_off; the preset is the VTUNE held just before
    hold_off, which must be the curve's for the top level's offset (within
    the table's reach). The FB rise is the first after the divider's
    release, as the pre-run measured it.
    """
    x = figures["x_osc_mhz"] * 1e6
    f_osc = F_TARGET - x
    if not np.isfinite(x) or not table[0][0] <= x <= table[-1][0]:
        raise BenchError(f"transistor run: the top level's count {f_osc / 1e9:.5f} GHz at v_lock "
                         "lies beyond the preset's table")
    offset_hz = f_osc - curve.frequency(v_lock)
    wanted = curve.vtune_at(F_TARGET - offset_hz)
    off = figures["hold_off"]
    v_top = window_mean(t, v["vtune"], off - 2.5e-9, off - 0.5e-9)
    if abs(v_top - wanted) > PRESET_TOLERANCE:
        raise BenchError(f"transistor run: VTUNE held at {v_top:.5f} V against the curve's {wanted:.5f} V "
                         f"for the top level's offset of {offset_hz / 1e6:.3f} MHz")
    fb = waves.crossings(t, v["fb"], vdd / 2)
    if not np.any(fb > t_rstb):
        raise BenchError(f"no FB edge within {FIRST_EDGE_MAX * 1e9:.0f} ns of the reset release")
    return {"f_osc": f_osc, "offset_hz": offset_hz, "v_top": v_top, "v_top_curve": wanted,
            "ref_path": figures["ref_path"],
            "fb_rise": waves.first_rise(t, v["fb"], 0.1 * vdd, 0.9 * vdd, t_rstb)}


def standby_power(env, band, pump, vdd):
    """Supply power with PD high, EN low and the divider in reset."""
    text = deck(env, band=band, pump=pump, vtune=0.85, mode="open", t_stop=3e-9,
                probes=["i(vdd)"])
    if text.count("Rpd pd vss 1k") != 1:
        raise BenchError("standby deck: PD control line not found")
    text = text.replace("Rpd pd vss 1k", "Rpd pd vdd 1k")
    folder = os.path.join(env["SIGNOFF_DIR"], "standby")
    run_timed(folder, text)
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"), ["idd"])
    return float(-np.mean(v["idd"][t >= 2e-9]) * vdd * 1e3)


def predicted_band(freqs, target=F_TARGET):
    """The code whose frequency a fit of the bank gives nearest target.

    freqs maps three or more codes to their frequency at one VTUNE. The bank
    adds capacitance nearly in proportion to the code, so 1/f^2 is fitted by
    a parabola in the code, which also takes the switches' share.
    """
    codes = sorted(freqs)
    if len(codes) < 3:
        raise BenchError(f"a bank fit needs three codes, got {codes}")
    f = np.array([freqs[c] for c in codes], dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BenchError(f"bank fit: frequencies not positive: {freqs}")
    fit = np.polyfit(np.array(codes, dtype=float), 1.0 / f ** 2, 2)
    grid = np.arange(32)
    return int(grid[np.argmin(np.abs(1.0 / np.sqrt(np.polyval(fit, grid)) - target))])


def nearest_band(env, work, vcal_m):
    """The band nearest 4.000 GHz at V_CAL_M, as the calibration's search ends.

    Three codes give a fit of the bank; the predicted code and its neighbours
    are counted, and the search walks on while the nearest is at an edge of
    the codes counted.
    """
    picks = tuning_table(env, os.path.join(work, "search_fit"), SEARCH_FIT_CODES, [vcal_m])
    guess = predicted_band({c: f[0] for c, f in picks.items()})
    todo = [c for c in range(max(0, guess - 1), min(31, guess + 1) + 1) if c not in picks]
    step = 0
    while todo:
        step += 1
        picks.update(tuning_table(env, os.path.join(work, f"search_{step}"), todo, [vcal_m]))
        band = min(sorted(picks), key=lambda b: abs(picks[b][0] - F_TARGET))
        todo = [c for c in (band - 1, band + 1) if 0 <= c <= 31 and c not in picks]
    band = min(sorted(picks), key=lambda b: abs(picks[b][0] - F_TARGET))
    return band, picks


def locked_band(env, work, bias, k_target):
    """The band the calibration picks for 4.000 GHz, its curve, lock VTUNE and code."""
    band, _ = nearest_band(env, work, bias["vcal_m"])
    m, a, b = bias["vcal_m"], bias["vcal_a"], bias["vcal_b"]
    levels = [a - GRID_MARGIN, a, (a + m) / 2, m, (m + b) / 2, b, b + GRID_MARGIN]
    table = tuning_table(env, os.path.join(work, "stair"), [band], levels)
    curve = bandlib.Curve(levels, table[band], band)
    code, dcount, secant = bandlib.trim(curve, a, b, F_REF, k_target)
    v_lock = curve.vtune_at(F_TARGET)
    return band, levels, table, curve, code, dcount, v_lock


def agreement(transistor, model):
    """Largest per-cycle difference over the compared cycles, % of the first error."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    compared = min(transistor.size, model.size)
    if compared < 2:
        raise BenchError(f"only {compared} cycles to compare")
    if transistor[0] == 0:
        raise BenchError("the first transistor error is zero: no step to compare")
    return float(100.0 * np.max(np.abs(model[:compared] - transistor[:compared]))
                 / abs(transistor[0])), compared


def worse_agreement(*parts):
    """The largest of the agreement figures (%); refuses none or a non-finite one."""
    parts = [float(p) for p in parts]
    if not parts or not all(np.isfinite(parts)) or min(parts) < 0:
        raise BenchError(f"agreement figures not finite and positive: {parts}")
    return max(parts)


def read_step(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 2:
                raise BenchError(f"{path}:{number}: not `cycle error_s`: {line!r}")
            try:
                rows.append((int(parts[0]), float(parts[1])))
            except ValueError:
                raise BenchError(f"{path}:{number}: unreadable: {line!r}") from None
    cycles = [c for c, _ in rows]
    if not rows or cycles != list(range(cycles[0], cycles[0] + len(rows))):
        raise BenchError(f"{path}: cycles missing or out of order")
    return [e for _, e in rows]


def bench_loop(env):
    work = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    started = time.process_time()
    report = {"corner": env["SIGNOFF_CORNER"]}
    cpu = CpuLedger()
    k_target = preflight(env["SIGNOFF_CORNER"], "loop")

    # what the comparison presets
    bias = bias_levels(env, os.path.join(work, "bias"))
    band, levels, table, curve, pump, dcount, v_lock = locked_band(env, work, bias, k_target)
    kvco = curve.slope(v_lock)
    cpu.mark("band")
    cv, r_feed, _ = qvco_figures(env, os.path.join(work, "qvco"), [band], v_lock, band)
    filt = filter_values(env, os.path.join(work, "filter"))
    cpu.mark("c_vtune")

    # run 1, transistors: ten REF cycles started in lock, its first 118 ns the
    # pre-run. VTUNE is held at the band curve's lock voltage, pump idle, and
    # the divider released once the oscillator has settled; where the run
    # stops, the top level's count there gives its offset from the tuning
    # bench, which moves the preset along the curve's own shape to the top
    # level's own lock voltage. PRESET_CYCLES later (the oscillator takes
    # some 10 ns to follow a VTUNE step of 50 mV), FB's last edge places REF
    # to lead the FB edge ALIGN_CYCLES later by 50 ps, with EN rising on the
    # REF falling edge before it and the hold let go 1 ns before that (the
    # FB phase follows the whole start, so no other run can place it). FB's
    # first edge after the release is the edge the pump decks and the
    # settling run give their behavioural FB
    t_rstb = T_SETTLE
    hold = t_rstb + FIRST_EDGE_MAX
    place = hold + PRESET_CYCLES * T_REF
    t_stop = place + (ALIGN_CYCLES + TRANSISTOR_CYCLES + 0.5) * T_REF
    probes = ["v(ref)", "v(fb)", "v(xtop.ip)-v(xtop.in)", "v(vtune)",
              "v(lo_i)", "v(lo_ib)", "v(lo_q)", "v(lo_qb)", "i(vdd)"]
    table_top = preset_table(curve)
    text = deck(env, band=band, pump=pump, vtune=v_lock, mode="aligned", t_stop=t_stop,
                t_rstb=t_rstb, probes=probes,
                align={"hold": hold, "place": place, "cycles": ALIGN_CYCLES, "preset": table_top})
    folder = os.path.join(work, "transistors")
    closed = run_timed(folder, text)
    figures = echoed(closed, ["first_fb", "x_osc_mhz", "ref_path", "hold_off", "fb_last"])
    first = figures["first_fb"]
    if not place + T_REF < first < t_stop - TRANSISTOR_CYCLES * T_REF:
        raise BenchError(f"transistor run: FB edge {first * 1e9:.3f} ns is not where the run can compare")
    if figures["fb_last"] < hold + T_REF:
        raise BenchError(f"transistor run: FB's edge at {figures['fb_last'] * 1e9:.3f} ns, which places REF, "
                         "is not a REF cycle after the preset moved")
    if first - T_REF - REF_LEAD - REF_EDGE / 2 - figures["ref_path"] <= place:
        raise BenchError(f"transistor run: REF's edge before the first compared one falls before "
                         f"the stop at {place * 1e9:.3f} ns that placed it")
    t_en = first - REF_LEAD - T_REF / 2
    t, v = waves.read_wrdata(os.path.join(folder, "waves.txt"),
                             ["ref", "fb", "tank", "vtune", "lo_i", "lo_ib", "lo_q",
                              "lo_qb", "idd"])
    pre = start_of_run(figures, curve, v_lock, t, v, vdd, t_rstb, table_top)
    v_top = pre["v_top"]
    report["prerun"] = {"v_lock": v_lock, "f_osc": pre["f_osc"], "offset_hz": pre["offset_hz"],
                        "ref_path": pre["ref_path"], "v_top_curve": pre["v_top_curve"]}
    report["v_lock_top"] = v_top
    ref = waves.crossings(t, v["ref"], vdd / 2)
    fb = waves.crossings(t, v["fb"], vdd / 2)
    vco = waves.crossings(t, v["tank"], 0.0)
    fb = fb[fb > t_en]
    ref_pair, fb_pair = waves.pair_edges(ref, fb, T_REF)
    error = fb_pair - ref_pair
    if error.size < TRANSISTOR_CYCLES:
        raise BenchError(f"transistor run: only {error.size} compared edges")
    counts = [waves.cycles_between(vco, a, b) for a, b in zip(fb_pair[:-1], fb_pair[1:])]
    right_count = int(all(c == N_DIV for c in counts))
    v_first = window_mean(t, v["vtune"], ref_pair[0] - T_REF / 2, ref_pair[0])
    v_last = window_mean(t, v["vtune"], ref_pair[-2], ref_pair[-1])
    right_sign = correction_right(error, v_last - v_first, kvco)
    window = (fb_pair[0], fb_pair[-1])
    mask = (t >= window[0]) & (t <= window[1])
    idd = -np.trapezoid(v["idd"][mask], t[mask]) / (window[1] - window[0])
    power = idd * vdd * 1e3
    duties = [waves.duty_cycle(t, v[o], vdd / 2, *window) for o in ("lo_i", "lo_ib", "lo_q", "lo_qb")]
    duty = waves.worst_from_half(duties)
    print(f"fb_rise_ps = {pre['fb_rise'] * 1e12:.2f}")
    print(f"prerun_f_osc_ghz = {pre['f_osc'] / 1e9:.5f}")
    print(f"prerun_offset_mhz = {pre['offset_hz'] / 1e6:.3f}")
    print(f"v_lock_top = {v_top:.5f}")
    cpu.mark("transistors")

    # the pump at the lock point and the trimmed code, as the loop runs it
    pump_figures = pump_values(env, os.path.join(work, "pump"), v_lock, standby=False, code=pump,
                               fb_rise=pre["fb_rise"])
    print_gain(pump_figures, detector_cpu_s(os.path.join(work, "pump")))
    cpu.mark("pump")
    loop_values = {"f_ref": F_REF, "n_div": N_DIV, "vdd": vdd, "temp": float(env["SIGNOFF_TEMP"])}
    loop_values.update({n: pump_figures[n] for n in paramlib.LOOP if n in pump_figures})
    loop_values.update(paramlib.gain_values(pump_figures))
    loop_values.update(filt)
    loop_values["r_feed"] = r_feed
    loop_values.update(paramlib.table_values(levels, table))
    loop_values[f"cv_{band}"] = cv[band]
    params_path = os.path.join(work, "params.txt")
    paramlib.write(params_path, loop_values, comments=[
        f"Posqua loop parameters of band {band}, corner {env['SIGNOFF_CORNER']}, measured by",
        "the loop bench (benches/loop_bench.py) on transistors, the qvco extracted, other blocks schematic"])
    paramlib.gain_curve(paramlib.read(params_path, paramlib.LOOP))
    up, dn = paramlib.bit_currents(loop_values)
    icp = bandlib.pump_current(pump, up, dn)
    report.update(vcal=bias, band=band, v_lock=v_lock, kvco_mhz_per_v=kvco / 1e6,
                  pump_code=pump, dcount=dcount, icp_ma=icp * 1e3, c_vtune_pf=cv[band] * 1e12)
    print(f"band = {band}")
    print(f"v_lock = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"pump_code = {pump}")
    print(f"icp_ma = {icp * 1e3:.4f}")
    print(f"c_vtune_pf = {cv[band] * 1e12:.4f}")
    standby = standby_power(env, band, pump, vdd)
    cpu.mark("standby")

    # run 2, the settling run: pfd, pump and filter on transistors, the
    # oscillator and dividers behavioural on the band's measured curve, from
    # the same lock voltage on that curve and a REF edge 50 ps early
    point = part("pump", "bias_point")(env, os.path.join(work, "settling_bias"), v_lock)
    text = settling_deck(env, curve=curve, pump=pump, vtune=v_lock, cv=cv[band], r_feed=r_feed,
                         cycles=CLOSED_CYCLES, fb_rise=pre["fb_rise"], point=point)
    folder = os.path.join(work, "settling")
    settling = run_timed(folder, text)
    ts, vs = waves.read_wrdata(os.path.join(folder, "waves.txt"), ["ref", "fb", "vtune"])
    s_ref = waves.crossings(ts, vs["ref"], vdd / 2)
    s_fb = waves.crossings(ts, vs["fb"], vdd / 2)
    s_fb = s_fb[s_fb > BEHAVIOURAL_FIRST - REF_LEAD - T_REF / 2]
    s_ref_pair, s_fb_pair = waves.pair_edges(s_ref, s_fb, T_REF)
    s_error = s_fb_pair - s_ref_pair
    if s_error.size < LOCK_WINDOW + 1:
        raise BenchError(f"settling run: only {s_error.size} compared edges")
    s_last = s_error[-LOCK_WINDOW:]
    settled = int(bool(np.all(np.abs(s_last) <= LOCK_TOLERANCE)))
    settle = settle_time(list(s_error), LOCK_TOLERANCE, LOCK_WINDOW)
    locked = int(settled and right_count and right_sign)
    cpu.mark("settling")

    # the RNM loop from each run's start: the same first error, the same
    # oscillator frequency on the band's curve
    model_err = rnm_step(work, params_path, band, pump, v_lock, float(error[0]), error.size,
                         "rnm_step.txt")
    agree_transistors, compared = agreement(error, model_err)
    model_settling = rnm_step(work, params_path, band, pump, v_lock, float(s_error[0]),
                              s_error.size, "rnm_step_settling.txt")
    agree_settling, _ = agreement(s_error, model_settling)
    # the row judges the worse of the two runs: the ten transistor cycles
    # show the proportional path only, the settling run the whole step
    agree = worse_agreement(agree_transistors, agree_settling)
    cpu.mark("rnm")

    report.update(error_ps=[e * 1e12 for e in error], counts=counts, right_count=right_count,
                  right_sign=right_sign, vtune_move_mv=(v_last - v_first) * 1e3,
                  settling_error_ps=[e * 1e12 for e in s_error], settled=settled,
                  agree_pct=agree, agree_transistors_pct=agree_transistors,
                  compared_cycles=compared,
                  model_error_ps=[e * 1e12 for e in model_err],
                  model_settling_error_ps=[e * 1e12 for e in model_settling],
                  agree_settling_pct=agree_settling, locked=locked,
                  settle_ns=None if settle is None else settle * 1e9,
                  power_mw=power, duty_pct=duties, standby_mw=standby,
                  transistor_cpu_s=closed.analysis_s, settling_cpu_s=settling.analysis_s,
                  t_en_ns=t_en * 1e9)
    with open(os.path.join(work, "loop.json"), "w") as handle:
        json.dump(report, handle, indent=1)
    plot(env, (ref_pair, error, model_err), (s_ref_pair, s_error, model_settling),
         (t, v["vtune"]), (ts, vs["vtune"]))

    print("loop_form = 2")
    print(f"first_error_ps = {error[0] * 1e12:.2f}")
    print(f"transistor_final_error_ps = {error[-1] * 1e12:.2f}")
    print(f"right_count = {right_count}")
    print(f"right_sign = {right_sign}")
    print(f"vtune_move_mv = {(v_last - v_first) * 1e3:.2f}")
    print(f"settling_final_error_ps = {s_last[-1] * 1e12:.2f}")
    print(f"settling_worst_last10_ps = {np.max(np.abs(s_last)) * 1e12:.2f}")
    print(f"settle_ns = {settle * 1e9:.1f}" if settle is not None else "settle: not settled")
    print(f"settled = {settled}")
    print(f"locked = {locked}")
    print(f"compared_cycles = {compared}")
    print(f"agree_transistors_pct = {agree_transistors:.1f}")
    print(f"agree_settling_pct = {agree_settling:.1f}")
    print(f"agree_pct = {agree:.1f}")
    print(f"power_mw = {power:.3f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"standby_mw = {standby:.4f}")
    print(f"transistor_run_cpu_min = {closed.analysis_s / 60:.2f}")
    print(f"settling_run_cpu_min = {settling.analysis_s / 60:.2f}")
    cpu.report()
    print(f"cpu_minutes = {cpu_minutes(started):.2f}")
    return 0


def correction_right(error, vtune_move, kvco):
    """1 when the pump moved VTUNE the way that closes the first error, and it closed.

    error is FB minus REF a cycle, positive when REF leads: the oscillator must
    then speed up, so VTUNE moves with the sign of error times Kvco.
    """
    error = np.asarray(error, dtype=float)
    if error.size < 2 or not np.all(np.isfinite(error)):
        raise BenchError(f"correction: {error.size} errors, or one not finite")
    if not (np.isfinite(vtune_move) and np.isfinite(kvco)) or kvco == 0 or error[0] == 0:
        raise BenchError("correction: no step, no Kvco or no VTUNE move to judge")
    toward = np.sign(vtune_move) == np.sign(error[0]) * np.sign(kvco)
    return int(bool(toward and abs(error[-1]) < abs(error[0])))


def rnm_step(work, params_path, band, pump, vtune, lead, cycles, name):
    """The RNM loop's per-cycle error from a preset VTUNE and a first error."""
    path = os.path.join(work, name)
    if os.path.exists(path):
        os.remove(path)
    rnm(params_path, "step", [], folder=work, extra=[
        "--band", str(band), "--code", str(pump), "--vtune", f"{vtune:.6f}",
        "--lead", f"{lead:.6e}", "--cycles", str(cycles), "--out", path])
    return read_step(path)


def curve_table(curve, points=CURVE_POINTS):
    """`v, f/N - f_ref` pairs of the band's spline, for the behavioural oscillator."""
    v = np.linspace(curve.v[0], curve.v[-1], points)
    return [(float(x), curve.frequency(float(x)) / N_DIV - F_REF) for x in v]


def settling_deck(env, *, curve, pump, vtune, cv, r_feed, cycles, fb_rise, point):
    """The settling run of the two-run form.

    The pfd, pump and filter are the transistor netlists, wired as posqua_top
    wires them with its wire-load estimates; the bias block's pump current and
    calibration levels are ideal sources at its operating point at the corner
    (pump.bias_point at the lock voltage; at ss_hot the 150 errors moved by
    0.18 ps at most against the bias block on transistors, doc/failures.md). The oscillator and the
    dividers are behavioural, fitted at this corner: C_VTUNE behind r_feed on
    VTUNE, and the FB phase in cycles integrated on a 1 nF node from the
    band's measured curve, FB = f_osc/32 less f_ref, so that the node holds
    the phase against REF's frequency, not a growing count. FB's edges are
    tanh(g sin) of that phase, rising in fb_rise from 10 to 90 % (the
    transistor FB of the pre-run), through 100 ohm; they rise when
    f_ref t + phase passes an integer, which puts FB's first compared edge at
    24 ns and REF's 50 ps before it.
    """
    vdd = float(env["SIGNOFF_VDD"])
    first = BEHAVIOURAL_FIRST
    t_stop = first + (cycles + 0.5) * T_REF
    ref_delay = first - REF_LEAD - REF_EDGE / 2 - 2 * T_REF
    t_en = first - REF_LEAD - T_REF / 2
    pairs = curve_table(curve)
    lines = [
        f"Posqua loop bench, {env['SIGNOFF_CORNER']}, settling run (behavioural oscillator and dividers)",
        *includes(env, coil=False),
        "",
        *supply_and_controls(vdd, pump),
        "* enable through 100 ohm; reference, 50 ps edges through 50 ohm",
        f"Ven  en_s 0 PULSE(0 {vdd} {t_en:.6e} 100p 100p 1 2)",
        "Ren  en_s en 100",
        ref_source(vdd, ref_delay),
        "Rref ref_s ref 50",
        "",
        "* detector, pump and filter on transistors, as posqua_top wires them; the bias",
        "* block's pump current and levels at its operating point (pump.bias_point)",
        f"Iicp  vdd icp {point['i_icp']:.6e}",
        *(f"V{name} {name} vss {point[name.replace('_', '')]:.6f}"
          for name in ("vcal_a", "vcal_m", "vcal_b")),
        "Xpfd  vdd vss ref fb en up upb dn dnb lockwin pfd",
        "Xcp   vdd vss up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp",
        "+     vcal_a vcal_m vcal_b cpout cp",
        "Xlpf  vss cpout vtune lpf",
        "* posqua_top's wire-load estimates on these nets",
        *(f"Cw_{n} {n} vss {c}" for n, c in (("up", "4f"), ("upb", "4f"), ("dn", "4f"),
                                              ("dnb", "4f"), ("cpout", "10f"), ("vtune", "15f"),
                                              ("icp", "10f"), ("vcal_a", "10f"), ("vcal_m", "10f"),
                                              ("vcal_b", "10f"), ("fb", "10f"), ("ref", "10f"))),
        "",
        "* behavioural oscillator and dividers: C_VTUNE behind the varactor feed,",
        "* the FB phase against f_ref in cycles, FB's edges from that phase",
        f"Rfeed vtune vvar {r_feed:.6g}",
        f"Cvar  vvar vss {cv:.6g}",
        "Bph   vss ph I = 1e-9 * pwl(v(vvar), " + ", ".join(f"{x:.6f},{y:.6f}" for x, y in pairs) + ")",
        "Cph   ph vss 1n",
        f"Bfb   fb_s vss V = {vdd / 2:.4f} * (1 + tanh({part('pump', 'edge_gain')(fb_rise):.6g} * sin(2 * pi * "
        f"({F_REF:.6e} * time + v(ph)))))",
        "Rfb   fb_s fb 100",
        f".ic v(vtune)={vtune:.5f} v(vvar)={vtune:.5f} v(ph)=0",
        "",
        ".control",
        "option method=trap klu",
        f"tran 1p {t_stop:.6e} 0 {BEHAVIOURAL_STEP:.3e}",
        "wrdata waves.txt v(ref) v(fb) v(vtune)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_time(errors, tolerance, hold_cycles=LOCK_WINDOW, t_ref=T_REF):
    """Time of the first REF cycle after which |error| stays within tolerance."""
    for k in range(len(errors)):
        tail = errors[k:]
        if len(tail) >= hold_cycles and all(abs(e) <= tolerance for e in tail):
            return k * t_ref
    return None


def plot(env, transistors, settling, vt_transistors, vt_settling):
    """VTUNE and the per-cycle error of both runs and the RNM from their starts."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error_import:
        raise BenchError(f"matplotlib missing: {error_import}") from None
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for (t, vt), label in ((vt_settling, "settling run (behavioural oscillator)"),
                           (vt_transistors, "transistors")):
        start = t >= 0
        ax1.plot((t[start]) * 1e9, vt[start], lw=0.8, label=label)
    ax1.set_ylabel("VTUNE (V)")
    ax1.legend(fontsize=7)
    ax1.grid(alpha=0.3)
    for (ref_pair, error, model), name in ((settling, "settling run"), (transistors, "transistors")):
        t0 = ref_pair - ref_pair[0]
        ax2.plot(t0 * 1e9, error * 1e12, "o-", ms=2.5, lw=0.8, label=name)
        model_t = np.arange(len(model)) * T_REF
        ax2.plot(model_t * 1e9, np.array(model) * 1e12, "--", lw=0.8,
                 label=f"RNM from the {name} start")
    ax2.axhspan(-5, 5, color="green", alpha=0.1)
    ax2.set_ylabel("FB - REF (ps)")
    ax2.set_xlabel("time from the first compared edge (ns); VTUNE: time in its run (ns)")
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.suptitle(f"Posqua lock transient, {env['SIGNOFF_CORNER']}, two-run form (transistors, qvco extracted)",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(env["SIGNOFF_DIR"], "lock_transient.png"), dpi=90)
    plt.close(fig)


if __name__ == "__main__":
    run_bench(bench_loop, "loop_bench.py")
