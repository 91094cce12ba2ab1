#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pump.py : charge pump and detector figures for the loop model
# -----------------------------------------------------------------------------
"""Pump and detector measurements at one corner, on transistors.

pump_figures(env, work, v_out, code) is what the model bench calls: env
holds the SIGNOFF_* variables (HEADER, NETLIST with every cell, VDD, TEMP,
CORNER), work is a folder of the caller's, v_out the OUT voltage and code
the pump code (the locked band's lock point and trimmed code). It returns
the parameter file's pump and detector entries:

    i_unit                      mean of UP and DN for one unit (A)
    icp_up_bit0..4, _dn_        each DAC bit alone at OUT = v_out (A)
    q_offset                    net charge into the filter a REF cycle at
                                zero phase error, pfd driving the pump at
                                code, the filter free on OUT from v_out (C)
    q_code                      that code
    ng, g_err_K, g_q_K          the detector's gain on the same filter: each
                                phase error (s, ascending; FB late is
                                positive, REF leads and UP is the wider
                                pulse) and the net charge of the last of
                                GAIN_DWELL cycles held at it (C)
    k_pd                        small-signal gain as a share of Icp: the
                                charge beyond q_offset over Icp x error,
                                central difference over the smallest error
                                of each sign; Icp is the code's bit sum
    t_reset, t_pfd              UP and DN overlap; REF edge to UP (s)
    i_leak                      VTUNE current in standby, positive up (A)
    t_wake                      PD release, after 100 us of standby, to
                                the first REF cycle from which every net
                                charge stays within 2 fC of q_offset (s)

lock_figures(env, work, v_out, code) gives all but i_leak and t_wake (the
loop bench). The zero-error cycles and the errors share one transient.

gain_at_points(env, work, points, fb_rise=...) gives g_pd, the small-signal
gain as k_pd defines it, at each (code, v_lock) of the bands judged: short
detector decks at the corners of their range, blended bilinearly.

As a command, `pump.py --corner NAME` runs the same at a kit_header corner
in build/pump/NAME (or --out) and prints the figures.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spice import SpiceError, run  # noqa: E402
import waves  # noqa: E402

T_REF = 8e-9
F_REF = 1.0 / T_REF
REF_FIRST = 2e-9
REF_EDGE = 50e-12          # the loop bench's REF source
FB_RISE_PS = 40.0          # command only: FB's 10 to 90 % rise where none is given (div16 bench, tt)
CODE = 16                  # the code at which q_offset is taken
DETECTOR_CYCLES = 10       # REF cycles; the last is measured, the one before checks it
# REF cycles after PD release: 288 ns, 1.5 times the longest wake measured
# (192 ns, ss_hot, model bench of aaf2fff; doc/failures.md, section 8); a wake that
# outlasts it leaves t_wake out, and with it the cold start and relock
WAKE_CYCLES = 36
STANDBY = 100e-6           # PD high before the wake
WAKE_RELEASE = 1e-9       # PD release in the wake deck
HELD = ("xcp.vbp", "xcp.x", "xcp.dump")   # pump nodes echoed at the end of standby
Q_WAKE = 2e-15             # net charge a cycle that counts as matched
Q_SETTLED = 1e-15          # last two detector cycles agree within this
# the detector's gain: errors in ps, each held for GAIN_DWELL REF cycles after
# GAIN_SETTLE cycles at zero error; the lock's static error is under 5 ps and a
# phase step of 50 ps is the loop bench's, so the smallest errors set k_pd
GAIN_ERRORS = (10e-12, -10e-12, 20e-12, -20e-12, 50e-12, -50e-12, 100e-12, -100e-12)
GAIN_SETTLE = 8
GAIN_DWELL = 2
# g_pd at the bands judged: one short detector deck at each corner of the
# (code, v_lock) range, the small-signal errors only, and a bilinear blend
POINT_ERRORS = (10e-12, -10e-12)
POINT_SETTLE = 4
KEYS = (["i_unit"] + [f"icp_up_bit{k}" for k in range(5)]
        + [f"icp_dn_bit{k}" for k in range(5)]
        + ["q_offset", "q_code", "k_pd", "t_reset", "t_pfd", "i_leak", "t_wake"])


def gain_keys(figures):
    """ng and the curve's names of a measurement that holds ng points."""
    count = int(figures["ng"])
    return ["ng"] + [f"g_err_{k}" for k in range(count)] + [f"g_q_{k}" for k in range(count)]


class PumpError(RuntimeError):
    """A pump measurement that could not be made."""


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def cycle_charges(time, current, starts, period):
    """Integral of current over [s, s + period) for each start s (C)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape or not np.all(np.isfinite(current)):
        raise PumpError("current record empty, ragged or not finite")
    if np.any(np.diff(time) <= 0):
        raise PumpError("time does not increase")
    charges = []
    for start in starts:
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise PumpError(f"cycle {start:.3e} to {stop:.3e} s lies outside the record")
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(charges)


def pulse_overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time that UP and DN are both high in one pulse pair (s)."""
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if min(up_fall - up_rise, dn_fall - dn_rise) <= 0:
        raise PumpError("a pulse falls before it rises")
    return max(overlap, 0.0)


def settle_time(charges, starts, origin, reference=0.0, limit=Q_WAKE):
    """From origin to the start of the first cycle after which every cycle's
    charge stays within limit of reference; None if the last cycle is still
    outside."""
    charges = np.asarray(charges, dtype=float)
    if charges.size == 0 or charges.size != len(starts):
        raise PumpError("no cycles to judge")
    if not np.all(np.isfinite(charges)):
        raise PumpError("cycle charges not finite")
    outside = np.nonzero(np.abs(charges - reference) > limit)[0]
    if outside.size == 0:
        return max(starts[0] - origin, 0.0)
    last = int(outside[-1])
    if last == charges.size - 1:
        return None
    return starts[last + 1] - origin


def gain_schedule(errors=GAIN_ERRORS, settle=GAIN_SETTLE, dwell=GAIN_DWELL):
    """FB's delay behind REF in each REF cycle of the gain deck (s)."""
    if settle < 2 or dwell < 1 or not errors:
        raise PumpError("the gain deck needs two settling cycles, a dwell and errors")
    if any(e == 0 or not math.isfinite(e) for e in errors):
        raise PumpError(f"gain errors must be finite and not zero: {errors}")
    schedule = [0.0] * settle
    for error in errors:
        schedule += [float(error)] * dwell
    return schedule


def gain_from_charges(charges, schedule, icp, settled=Q_SETTLED):
    """q_offset, the curve and k_pd from the cycle charges of the detector deck.

    charges[k] is the net charge of REF cycle k, schedule[k] its error.
    q_offset is the last zero-error cycle's charge, which must agree with the one
    before within settled; each error's charge is its last cycle's.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.size != len(schedule) or not np.all(np.isfinite(charges)):
        raise PumpError(f"{charges.size} cycle charges for {len(schedule)} cycles, or not finite")
    if not math.isfinite(icp) or icp <= 0:
        raise PumpError(f"pump current {icp} not positive")
    zeros = [k for k, e in enumerate(schedule) if e == 0]
    last_zero = max(zeros, default=-1)
    if len(zeros) < 2 or zeros[-2:] != [last_zero - 1, last_zero]:
        raise PumpError("the gain deck needs two zero-error cycles in a row before the errors")
    if abs(charges[last_zero] - charges[last_zero - 1]) > settled:
        raise PumpError(f"net charge at zero error still moving: {charges[last_zero - 1] * 1e15:.2f} "
                        f"then {charges[last_zero] * 1e15:.2f} fC")
    q_lock = float(charges[last_zero])
    held = {}
    for k, error in enumerate(schedule):
        if error != 0:
            held[error] = float(charges[k])
    errors = sorted(held)
    if not any(e > 0 for e in errors) or not any(e < 0 for e in errors):
        raise PumpError("the gain needs errors of both signs")
    e_up, e_dn = min(e for e in errors if e > 0), max(e for e in errors if e < 0)
    k_pd = (held[e_up] - held[e_dn]) / (icp * (e_up - e_dn))
    if not k_pd > 0:
        raise PumpError(f"the charge does not rise with the error: k_pd {k_pd:.3f}")
    out = {"q_offset": q_lock, "k_pd": float(k_pd), "ng": len(errors)}
    for k, error in enumerate(errors):
        out[f"g_err_{k}"] = error
        out[f"g_q_{k}"] = held[error]
    return out


def shares(figures, icp):
    """{error: charge beyond q_offset per Icp x error} of a gain measurement."""
    count = int(figures["ng"])
    return {figures[f"g_err_{k}"]: (figures[f"g_q_{k}"] - figures["q_offset"])
            / (icp * figures[f"g_err_{k}"]) for k in range(count)}


def gain_grid(points, middle_code=False):
    """(codes, levels) at whose crossings gain_at_points measures: the least
    and greatest code and lock voltage of points, each once if they agree;
    with middle_code, the code halfway between them alone."""
    points = [(int(code), float(level)) for code, level in points]
    if not points:
        raise PumpError("no (code, v_lock) points to measure g_pd at")
    for code, level in points:
        if not 1 <= code <= 31 or not math.isfinite(level):
            raise PumpError(f"point ({code}, {level}) is no pump code and lock voltage")
    codes = sorted({min(c for c, _ in points), max(c for c, _ in points)})
    levels = sorted({min(v for _, v in points), max(v for _, v in points)})
    if middle_code:
        codes = [int(math.floor(0.5 * (codes[0] + codes[-1]) + 0.5))]
    return codes, levels


def blend(grid, code, level):
    """Bilinear interpolation of {(code, level): g} measured at the crossings of
    gain_grid; a grid of one code or one level blends along the other alone."""
    codes = sorted({c for c, _ in grid})
    levels = sorted({v for _, v in grid})
    if any((c, v) not in grid for c in codes for v in levels):
        raise PumpError(f"g_pd grid incomplete: {sorted(grid)}")
    inside = len(codes) == 1 or codes[0] <= code <= codes[-1]
    if not (inside and levels[0] <= level <= levels[-1]):
        raise PumpError(f"({code}, {level:.4f} V) lies outside the measured grid")

    def share(axis, value):
        return 0.0 if len(axis) == 1 else (value - axis[0]) / (axis[-1] - axis[0])

    a, b = share(codes, code), share(levels, level)
    low = (1 - a) * grid[codes[0], levels[0]] + a * grid[codes[-1], levels[0]]
    high = (1 - a) * grid[codes[0], levels[-1]] + a * grid[codes[-1], levels[-1]]
    return (1 - b) * low + b * high


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def _head(env, title, point=None, qvco=False):
    """Deck head: supply and the bias block, or with point (bias_point) its outputs.

    With point, the pump's unit current and the three calibration levels are
    ideal sources at the values the bias block gives at this corner: its 115
    transistors took about a quarter of each time step, and the detector
    deck's cycle charges moved by 0.004 fC at most (loop bench at tt, code
    19, doc/failures.md).
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"* {title}, {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".temp {env['SIGNOFF_TEMP']}",
        "",
    ]
    if point is None:
        return lines + [
            "* supply, bias block, its pump current into the pump",
            f"Vdd   vdd 0 {vdd}",
            f"Vpdn  pdn 0 {vdd}",
            "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
        ]
    return lines + [
        "* supply; the bias block's pump current and levels at this corner (bias_point)",
        f"Vdd   vdd 0 {vdd}",
        f"Iicp  vdd icp {point['i_icp']:.6e}",
        *([f"Iivco vdd ivco {point['i_ivco']:.6e}"] if qvco else []),
        *(f"V{name} {name} 0 {point[name]:.6f}" for name in BIAS_LEVELS),
    ]


BIAS_LEVELS = ("vcala", "vcalm", "vcalb")


def bias_point(env, folder, v_out):
    """The bias block's outputs into the pump at OUT = v_out, EN high, code 16:
    {i_icp, i_ivco (into the qvco's diode, for the leak deck), vcala, vcalm, vcalb}."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = _head(env, "pump, the bias block's outputs")
    lines[-1] = "Xbias vdd 0 pdn ivco_b icml icp_b ibuf vcala vcalm vcalb bias"
    lines += [
        "Vmicp  icp_b icp 0",
        "Vmivco ivco_b ivco 0",
        "Xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32",
        "Vup  up  0 0", f"Vupb upb 0 {vdd}", "Vdn  dn  0 0", f"Vdnb dnb 0 {vdd}",
    ]
    lines += _controls({**_code_levels(CODE), "en": 1, "pd": 0, "cal": 0, "cs1": 0, "cs0": 0},
                       vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb out cp",
        f"Vhold out 0 {v_out:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let i_icp = vmicp#branch",
        "let i_ivco = vmivco#branch",
        'echo "i_icp = $&i_icp"',
        'echo "i_ivco = $&i_ivco"',
        *(f'echo "{name} = $&v({name})"' for name in BIAS_LEVELS),
        ".endc",
        ".end",
    ]
    result = run(folder, "\n".join(lines) + "\n")
    point = {name: _figure(result, name) for name in ("i_icp", "i_ivco", *BIAS_LEVELS)}
    if not (point["i_icp"] > 0 and point["i_ivco"] > 0):
        raise PumpError(f"{result.folder}: bias currents not positive: {point}")
    return point


def _controls(levels, vdd):
    """Static logic inputs through 1 kohm, the control logic's drive."""
    return [f"R{name} {name} {'vdd' if high else '0'} 1k" for name, high in levels.items()]


def _code_levels(code):
    return {f"c{k}": (code >> k) & 1 for k in range(5)}


def currents_deck(env, v_out, point=None):
    """DC: each bit alone, UP alone and DN alone, OUT held at v_out."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = _head(env, "pump bit currents", point)
    lines += [
        "* logic levels as sources, so that the sweep can alter them",
        "Vup  up  0 0", "Vupb upb 0 0", "Vdn  dn  0 0", "Vdnb dnb 0 0",
    ] + [f"Vc{k} c{k} 0 0" for k in range(5)]
    lines += _controls({"en": 1, "pd": 0, "cal": 0, "cs1": 0, "cs0": 0}, vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb out cp",
        f"Vhold out 0 {v_out:.4f}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for k in range(5):
        for k2 in range(5):
            lines.append(f"alter vc{k2} dc = {vdd if k2 == k else 0}")
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += [
                f"alter vup dc = {vdd * up}", f"alter vupb dc = {vdd * (1 - up)}",
                f"alter vdn dc = {vdd * dn}", f"alter vdnb dc = {vdd * (1 - dn)}",
                "op",
                f"let i_{side} = {'1' if side == 'up' else '-1'}*vhold#branch",
                f"echo \"icp_{side}_bit{k} = $&i_{side}\"",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_source(start, delays):
    """FB's delay behind REF in REF cycles, a PWL that steps while FB is low.

    Each cycle's delay takes hold a quarter cycle before its edge, where the
    behavioural FB sits at its low rail, over a 100 ps ramp.
    """
    points = [f"0 {F_REF * delays[0]:.9e}"]
    for k in range(1, len(delays)):
        t = start + k * T_REF - T_REF / 4
        points += [f"{t:.9e} {F_REF * delays[k - 1]:.9e}",
                   f"{t + 100e-12:.9e} {F_REF * delays[k]:.9e}"]
    lines = [f"Vdly dly 0 PWL({points[0]}"]
    lines += [f"+ {' '.join(points[k:k + 4])}" for k in range(1, len(points), 4)]
    lines[-1] += ")"
    return lines


def edge_gain(fb_rise):
    """Gain g of the behavioural FB, tanh(g sin) of the phase, whose 10 to 90 % rise is fb_rise.

    Near the edge tanh(g 2 pi f t) runs from -0.8 to 0.8 in 2 atanh(0.8) / (g 2 pi f).
    """
    if not 0 < fb_rise < T_REF / 20:
        raise PumpError(f"FB rise {fb_rise} s is no edge of a {T_REF * 1e9:g} ns cycle")
    return 2 * math.atanh(0.8) / (2 * math.pi * F_REF * fb_rise)


def detector_deck(env, v_out, code=CODE, held=None, delays=None, *, fb_rise, point=None):
    """The pfd driving the pump at zero phase error, the filter on OUT from v_out.

    With held (node voltages at the end of standby), the pump starts in
    standby from those voltages, PD falls at 1 ns and EN and the clocks
    start with it: the wake. FB's edge rises in fb_rise from 10 to 90 %.
    """
    vdd = float(env["SIGNOFF_VDD"])
    gain = edge_gain(fb_rise)
    lines = _head(env, "pump and detector" + (", wake" if held else ""), point)
    if held:
        start = WAKE_RELEASE + REF_FIRST
        stop = start + WAKE_CYCLES * T_REF
        ic = [f"v({node})={value:.6g}" for node, value in held.items()
              if node not in ("vdd", "pdn", "nhold", "ref_s", "fb_s", "pd_s", "en_s",
                              "out", "vtune", "xlpf.n1", *BIAS_LEVELS)]
        lines += [
            "* PD released at 1 ns, EN with it; every node starts where standby left it",
            f"Vpd  pd_s 0 PWL(0 {vdd} {WAKE_RELEASE:.3e} {vdd} {WAKE_RELEASE + 100e-12:.4e} 0)",
            f"Ven  en_s 0 PWL(0 0 {WAKE_RELEASE:.3e} 0 {WAKE_RELEASE + 100e-12:.4e} {vdd})",
        ] + [".ic " + " ".join(ic[k:k + 6]) for k in range(0, len(ic), 6)]
    else:
        start = REF_FIRST
        cycles = DETECTOR_CYCLES if delays is None else len(delays)
        # the last cycle's window closes 3/4 of a REF cycle after its edge
        stop = start + (cycles - 0.25 + 0.1) * T_REF
        lines += ["Vpd  pd_s 0 0", f"Ven  en_s 0 {vdd}"]
    if delays is None:
        delays = [0.0] * (WAKE_CYCLES if held else DETECTOR_CYCLES)
    lines += [
        "Rpd  pd_s pd 200",
        "Ren  en_s en 200",
        "* REF as the loop bench drives it, 50 ps edges through 50 ohm; FB as its",
        f"* settling run's behavioural FB, tanh({gain:.4g} sin) of the phase through 100 ohm",
        f"* ({fb_rise * 1e12:.1f} ps from 10 to 90 %, FB as div16 drives it at this corner):",
        "* the net charge at zero error moves with the edges' shapes (doc/failures.md)",
        f"Vref ref_s 0 PULSE(0 {vdd} {start - REF_EDGE / 2:.6e} {REF_EDGE:.0e} {REF_EDGE:.0e} "
        f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.0e})",
        "Rref ref_s ref 50",
        *delay_source(start, delays),
        f"Bfb  fb_s 0 V = {vdd / 2:.4f} * (1 + tanh({gain:.6g} * sin(2 * pi * "
        f"({F_REF:.6e} * (time - {start:.6e}) - v(dly)))))",
        "Rfb  fb_s fb 100",
        "Xpfd vdd 0 ref fb en up upb dn dnb lockwin pfd",
        "Clw  lockwin 0 3f",
        "* posqua_top's wire-load estimates on the detector's nets",
        *(f"Cw_{n} {n} 0 {c}" for n, c in (("up", "4f"), ("upb", "4f"), ("dn", "4f"),
                                            ("dnb", "4f"), ("ref", "10f"), ("fb", "10f"))),
    ]
    lines += _controls({**_code_levels(code), "cal": 0, "cs1": 0, "cs0": 0}, vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb out cp",
        "* the filter on OUT, free from v_out: the charge into it a REF cycle is",
        "* the integral of i(vprobe), as the loop's filter takes it",
        "Vprobe out cpout 0",
        "Xlpf 0 cpout vtune lpf",
        f".ic v(out)={v_out:.4f} v(cpout)={v_out:.4f} v(vtune)={v_out:.4f} v(xlpf.n1)={v_out:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1p {stop:.6e} 0 5p",
        "wrdata pump.txt v(ref) v(up) v(dn) i(vprobe) v(upb) v(dnb)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start


def standby_deck(env, v_out, code=CODE, point=None):
    """STANDBY of PD high from a settled start, no clocks.

    Every node voltage at its end goes to standby.raw, from which the wake
    deck starts: the floating nodes (vbp and the array sources) keep their
    charge only if the whole state carries over.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = _head(env, "pump standby", point)
    lines += [
        f"Vpd  pd_s 0 PWL(0 0 2n 0 2.1n {vdd})",
        f"Ven  en_s 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
        "Rpd  pd_s pd 200",
        "Ren  en_s en 200",
        "Vref ref_s 0 0",
        "Rref ref_s ref 200",
        "Vfb  fb_s 0 0",
        "Rfb  fb_s fb 200",
        "Xpfd vdd 0 ref fb en up upb dn dnb lockwin pfd",
        "Clw  lockwin 0 3f",
    ]
    lines += _controls({**_code_levels(code), "cal": 0, "cs1": 0, "cs0": 0}, vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb out cp",
        "Xlpf 0 out vtune lpf",
        f"Vhold nhold 0 {v_out:.4f}",
        "Rhold out nhold 1",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "option method=trap",
        f"tran 1n {STANDBY:.6e} 0 {STANDBY / 200:.3e}",
        "write standby.raw",
    ]
    for node in HELD:
        name = node.replace("xcp.", "held_")
        lines += [f"let {name} = v({node})[length(v({node})) - 1]",
                  f"echo \"{name} = $&{name}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def final_state(path):
    """Node voltages at the last point of an ascii raw file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PumpError(f"{path}: {error}") from None
    head, _, body = text.partition("Values:\n")
    names = []
    for line in head.split("Variables:\n", 1)[-1].splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            names.append((fields[1], fields[2]))
    numbers = body.split()
    width = len(names) + 1          # each point: its index, then the values
    if not names or len(numbers) < width or len(numbers) % width:
        raise PumpError(f"{path}: no whole point of {len(names)} variables")
    last = numbers[-width:]
    state = {}
    for (name, kind), value in zip(names, last[1:]):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            state[name[2:-1]] = float(value.split(",")[0])
    if not state:
        raise PumpError(f"{path}: no node voltages")
    return state


def leak_deck(env, v_out, point=None):
    """Standby: pump PD high and EN low, qvco in power-down, VTUNE held."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = _head(env, "standby leakage", point, qvco=True)
    lines += [f".include {ROOT / 'spice' / 'coil.sp'}"]
    lines += _controls({**_code_levels(31), "en": 0, "pd": 1, "cal": 0, "cs1": 0, "cs0": 0,
                        "up": 0, "upb": 1, "dn": 0, "dnb": 1,
                        "b4": 1, "b3": 0, "b2": 0, "b1": 0, "b0": 0}, vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb cpout cp",
        "Xlpf 0 cpout vtune lpf",
        "Xqvco vdd 0 ip in qp qn vtune b4 b3 b2 b1 b0 ivco pd qvco",
        "Xcoili ip in 0 coil",
        "Xcoilq qp qn 0 coil",
        f"Vhold vtune 0 {v_out:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let i_leak = -vhold#branch",
        "echo \"i_leak = $&i_leak\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def _figure(result, name):
    figures = result.figures()
    if name not in figures or not math.isfinite(figures[name]):
        raise PumpError(f"{result.folder}: no {name} in the log")
    return figures[name]


def _check(env, v_out):
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                           "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not env.get(k)]
    if missing:
        raise PumpError("missing environment: " + ", ".join(missing))
    if not 0.2 < v_out < float(env["SIGNOFF_VDD"]) - 0.2:
        raise PumpError(f"OUT voltage {v_out} V outside the pump's range")


def lock_figures(env, work, v_out, code=CODE, *, fb_rise, point=None):
    """The pump and detector entries that a locked loop needs at one code:
    bit currents, i_unit, q_offset, t_reset, t_pfd and the detector's gain.

    One transient: FB at zero phase error for DETECTOR_CYCLES (q_offset from
    the last, which must agree with the one before; t_reset and t_pfd from
    its edges), then at each error of GAIN_ERRORS for GAIN_DWELL cycles.
    """
    _check(env, v_out)
    work = Path(work)
    vdd = float(env["SIGNOFF_VDD"])
    out = {}
    if point is None:
        point = bias_point(env, work / "pump_bias", v_out)

    # bit currents
    out.update(bit_currents(env, work, v_out, point))
    out["i_unit"] = 0.5 * (out["icp_up_bit0"] + out["icp_dn_bit0"])

    # detector: zero phase error, then the errors of the gain
    schedule = gain_schedule(settle=DETECTOR_CYCLES)
    result, t, v, starts = detector_run(env, work, v_out, code, schedule, fb_rise, point)
    ref = waves.crossings(t, v["ref"], vdd / 2)
    up_r, up_f = waves.crossings(t, v["up"], vdd / 2), waves.crossings(t, v["up"], vdd / 2, False)
    dn_r, dn_f = waves.crossings(t, v["dn"], vdd / 2), waves.crossings(t, v["dn"], vdd / 2, False)
    if min(ref.size, up_r.size, up_f.size, dn_r.size, dn_f.size) < len(schedule):
        raise PumpError(f"{result.folder}: missing REF, UP or DN edges")
    out.update(_run_gain(result, cycle_charges(t, v["i"], starts, T_REF), schedule,
                             code_current(out, code)))
    out["q_code"] = int(code)
    last = DETECTOR_CYCLES - 1
    out["t_reset"] = pulse_overlap(up_r[last], up_f[last], dn_r[last], dn_f[last])
    out["t_pfd"] = float(up_r[last] - ref[last])
    out["detector_cpu_s"] = result.analysis_s
    return out


def bit_currents(env, work, v_out, point):
    """Each pump bit's UP and DN current with OUT at v_out (work/pump_currents)."""
    result = run(work / "pump_currents", currents_deck(env, v_out, point))
    return {f"icp_{side}_bit{k}": _figure(result, f"icp_{side}_bit{k}")
            for k in range(5) for side in ("up", "dn")}


def detector_run(env, work, v_out, code, schedule, fb_rise, point):
    """The detector deck over schedule (work/pump_detector): its result, the
    record's time and signals, and the start of each scheduled cycle."""
    text, start = detector_deck(env, v_out, code=code, delays=schedule, fb_rise=fb_rise,
                                point=point)
    result = run(work / "pump_detector", text, outputs=["pump.txt"])
    t, v = waves.read_wrdata(result.folder / "pump.txt", ["ref", "up", "dn", "i", "upb", "dnb"])
    return result, t, v, [start + k * T_REF - T_REF / 4 for k in range(len(schedule))]


def _run_gain(result, charges, schedule, icp):
    """gain_from_charges, its error naming the run's folder."""
    try:
        return gain_from_charges(charges, schedule, icp)
    except PumpError as error:
        raise PumpError(f"{result.folder}: {error}") from None


def code_current(figures, code):
    """Icp of a code from the bit currents, mean of UP and DN (A)."""
    if not 1 <= code <= 31:
        raise PumpError(f"code {code} outside 1 to 31")
    bits = [k for k in range(5) if (code >> k) & 1]
    return 0.5 * sum(figures[f"icp_up_bit{k}"] + figures[f"icp_dn_bit{k}"] for k in bits)


def point_gain(env, work, v_out, code, *, fb_rise, point):
    """g_pd of one code at one lock voltage: POINT_SETTLE cycles at zero
    error, then FB held at each of POINT_ERRORS for GAIN_DWELL cycles."""
    bits = bit_currents(env, work, v_out, point)
    schedule = gain_schedule(POINT_ERRORS, settle=POINT_SETTLE)
    result, t, v, starts = detector_run(env, work, v_out, code, schedule, fb_rise, point)
    return _run_gain(result, cycle_charges(t, v["i"], starts, T_REF), schedule,
                         code_current(bits, code))["k_pd"]


def gain_at_points(env, work, points, *, fb_rise, point=None, middle_code=False):
    """g_pd, the pump's small-signal charge gain (as k_pd), at each (code,
    v_lock) of points, FB rising in fb_rise.

    The detector is run at the crossings of the least and greatest code and
    lock voltage of points (gain_grid: four short decks at most, about half
    a CPU minute each) and each point takes the bilinear blend of those.
    Returns ({point: g_pd}, {grid crossing: g_pd measured}).
    """
    codes, levels = gain_grid(points, middle_code)
    for level in levels:
        _check(env, level)
    work = Path(work)
    if point is None:
        point = bias_point(env, work / "gain_bias", 0.5 * (levels[0] + levels[-1]))
    grid = {}
    for code in codes:
        for level in levels:
            folder = work / f"gain_{code}_{level:.4f}"
            grid[code, level] = point_gain(env, folder, level, code, fb_rise=fb_rise, point=point)
    return {(int(c), float(v)): blend(grid, int(c), float(v)) for c, v in points}, grid


def pump_figures(env, work, v_out, code=CODE, *, fb_rise):
    """Every pump and detector entry of the parameter file at env's corner.

    t_wake is None when the pump is not matched within its wake window: a
    measured result, which the model reports; a failed run still raises.
    """
    _check(env, v_out)
    work = Path(work)
    point = bias_point(env, work / "pump_bias", v_out)
    out = lock_figures(env, work, v_out, code, fb_rise=fb_rise, point=point)

    # standby leakage on VTUNE
    result = run(work / "pump_leak", leak_deck(env, v_out, point))
    out["i_leak"] = _figure(result, "i_leak")

    # standby for STANDBY, then the wake from the state it left
    result = run(work / "pump_standby", standby_deck(env, v_out, code, point),
                 outputs=["standby.raw"])
    held = final_state(result.folder / "standby.raw")
    text, start = detector_deck(env, v_out, code=code, held=held, fb_rise=fb_rise, point=point)
    result = run(work / "pump_wake", text, outputs=["pump.txt"])
    t, v = waves.read_wrdata(result.folder / "pump.txt", ["ref", "up", "dn", "i", "upb", "dnb"])
    starts = [start + k * T_REF - T_REF / 4 for k in range(WAKE_CYCLES)]
    charges = cycle_charges(t, v["i"], starts, T_REF)
    wake = settle_time(charges, starts, WAKE_RELEASE, reference=out["q_offset"])
    if wake is None:
        outside = np.abs(charges - out["q_offset"]) > Q_WAKE
        print(f"pump: not matched within {WAKE_CYCLES} REF cycles of wake: "
              f"{int(outside.sum())} cycles off by more than {Q_WAKE * 1e15:.0f} fC, "
              f"last cycle {(charges[-1] - out['q_offset']) * 1e15:+.2f} fC from q_offset",
              file=sys.stderr)
    out["t_wake"] = wake
    return {name: out[name] for name in KEYS + gain_keys(out) + ["detector_cpu_s"]}


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="pump figures at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vout", type=float, default=None,
                        help="OUT voltage (default 0.9 V)")
    parser.add_argument("--code", type=int, default=CODE, help=f"pump code (default {CODE})")
    parser.add_argument("--lock", action="store_true",
                        help="the locked loop's figures only: no standby, leak or wake")
    parser.add_argument("--out", default=None, help="work folder (default build/pump/CORNER)")
    parser.add_argument("--fb-rise-ps", type=float, default=FB_RISE_PS,
                        help=f"FB's 10 to 90 %% rise (default {FB_RISE_PS:g} ps)")
    args = parser.parse_args(argv)
    from spice import cells, kit_header
    work = Path(args.out).resolve() if args.out else ROOT / "build" / "pump" / args.corner
    work.mkdir(parents=True, exist_ok=True)
    header = kit_header(args.corner)
    (work / "header.spice").write_text(header)
    (work / "cells.spice").write_text(cells(["bias", "pfd", "cp", "lpf", "qvco"]))
    vdd = float(header.split(".param vdd=")[1].split()[0])
    temp = float(header.split(".temp")[1].split()[0])
    env = {"SIGNOFF_HEADER": str(work / "header.spice"),
           "SIGNOFF_NETLIST": str(work / "cells.spice"),
           "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
           "SIGNOFF_CORNER": args.corner}
    v_out = args.vout if args.vout is not None else 0.9
    try:
        if args.lock:
            figures = lock_figures(env, work, v_out, args.code, fb_rise=args.fb_rise_ps * 1e-12)
        else:
            figures = pump_figures(env, work, v_out, args.code, fb_rise=args.fb_rise_ps * 1e-12)
    except (PumpError, SpiceError, waves.MeasureError) as error:
        print(f"pump.py: {error}", file=sys.stderr)
        return 1
    icp = code_current(figures, args.code)
    for error, share in shares(figures, icp).items():
        print(f"share_{'p' if error > 0 else 'm'}{abs(error) * 1e12:.0f}ps = {share:.4f}")
    for name, value in figures.items():
        if value is None:
            print(f"pump.py: no {name} (see above)", file=sys.stderr)
        else:
            print(f"{name} = {value:.6e}")
    return 0 if args.lock or figures["t_wake"] is not None else 1


if __name__ == "__main__":
    sys.exit(main())
