#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# spur.py : reference spur of the locked loop after trim
# -----------------------------------------------------------------------------
"""Reference spur at one corner, on transistors.

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
SIGNOFF_VDD and SIGNOFF_TEMP from the environment.

1. The loaded qvco (bias, coils, four buffers on 30 fF, div2, twin and c2c)
   with VTUNE forced: the band nearest 4.000 GHz at vcal_m, then a VTUNE
   staircase on it gives the lock voltage, Kvco there and C_VTUNE (the
   charge that VTUNE takes over the step across the lock point).
2. The pump code follows from Kvco as the calibration would set it.
3. pfd, cp and lpf with C_VTUNE as a kit MIM behind the qvco's two feed
   resistors, REF and FB from 50 ohm sources with 50 ps edges, VTUNE
   preset to the lock voltage. A first run gives the net charge a cycle
   at zero phase; FB is then moved so that the net charge is zero.
4. spur_dbc = 20 log10(Kvco V1 / (2 f_ref)), V1 the 125 MHz component of
   VTUNE over the last REF cycles.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import waves  # noqa: E402
from spice import SpiceError, cpu_minutes, run  # noqa: E402

F_REF = 125e6
T_REF = 1.0 / F_REF
I_UNIT = 60e-6              # nominal unit current, for the FB correction only
REF_FIRST = 2e-9
EDGE = 50e-12
CYCLES = 20                 # REF cycles a run
MEASURED = 8                # the last cycles, for V1
SETTLE_CYCLES = 4           # cycles skipped before the net charge is taken
MIM_DENSITY = 2e-15         # F/um^2, cap_mim_m3_1 nominal
F_TARGET = 4.000e9
FIRST_HOLD = 30e-9          # start-up, bias and well settling
BAND_HOLD = 16e-9           # the tank recovers from a bank switch
LEVEL_HOLD = 10e-9          # a VTUNE step through the feed resistors
COUNT_SPAN = 6e-9           # cycles counted at the end of each step
EDGE_OFFSET = 1.3e-12       # source corners off the time-step grid
TANK_STEP = 4e-12
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


class SpurError(RuntimeError):
    """A spur figure that could not be made."""


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def tone(time, value, freq, start, cycles, points=64):
    """Amplitude of the freq component of value over whole cycles from start.

    A linear trend (a residual net charge) is fitted with the tone, so it
    does not leak into the amplitude.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise SpurError("waveform empty, ragged or not finite")
    if cycles < 1:
        raise SpurError("at least one whole cycle is needed")
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1] + 1e-15:
        raise SpurError(f"{start:.3e} to {stop:.3e} s lies outside the record")
    grid = start + np.arange(cycles * points) / (points * freq)
    sample = np.interp(grid, time, value)
    phase = 2 * math.pi * freq * (grid - start)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid),
                             (grid - start) * freq])
    coef, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return float(math.hypot(coef[0], coef[1]))


def spur_dbc(kvco, v1, f_ref=F_REF):
    """Sideband of narrowband FM: beta / 2 with beta = Kvco V1 / f_ref."""
    if kvco <= 0 or v1 <= 0 or f_ref <= 0:
        raise SpurError("Kvco, V1 and f_ref must be positive")
    return 20 * math.log10(kvco * v1 / (2 * f_ref))


# -----------------------------------------------------------------------------
# Oscillator: band, lock voltage, Kvco, C_VTUNE
# -----------------------------------------------------------------------------
def bias_levels(env):
    """vcal_a, vcal_m, vcal_b of the bias block at the corner."""
    vdd = float(env["SIGNOFF_VDD"])
    text = "\n".join([
        f"* spur bench, bias levels, {env['SIGNOFF_CORNER']}",
        *includes(env, coil=False),
        f"Vdd  vdd 0 {vdd}",
        f"Vpdn pdn 0 {vdd}",
        "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
        "Xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3",
        ".control", "set num_threads=1", "op",
        "let vcal_a = v(vcala)", "let vcal_m = v(vcalm)", "let vcal_b = v(vcalb)",
        'echo "vcal_a = $&vcal_a"', 'echo "vcal_m = $&vcal_m"', 'echo "vcal_b = $&vcal_b"',
        ".endc", ".end"]) + "\n"
    result = run(Path(env["SIGNOFF_DIR"]) / "spur_bias", text)
    figures = result.figures()
    levels = {name: figures.get(name) for name in ("vcal_a", "vcal_m", "vcal_b")}
    if None in levels.values() or not levels["vcal_a"] < levels["vcal_m"] < levels["vcal_b"]:
        raise SpurError(f"calibration levels missing or out of order: {levels}")
    return levels


def includes(env, coil=True):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if coil:
        lines.append(f".include {ROOT / 'spice' / 'coil.sp'}")
    return lines + [f".temp {env['SIGNOFF_TEMP']}"]


def schedule(steps):
    """(band, vtune, t_end) for each (band, vtune) step, and the stop time."""
    plan, t = [], 0.0
    for k, (band, vtune) in enumerate(steps):
        t += FIRST_HOLD if k == 0 else (BAND_HOLD if band != steps[k - 1][0] else LEVEL_HOLD)
        plan.append((band, vtune, t))
    return plan, t


def tank_deck(env, steps):
    """The qvco with its bias and every load it has in the top level.

    steps is a list of (band, vtune), each held until its counting window
    has passed; band codes come through the logic's 1k, VTUNE from a stiff
    source whose current is recorded.
    """
    vdd = float(env["SIGNOFF_VDD"])
    plan, stop = schedule(steps)
    lines = [
        f"* spur bench, loaded qvco, {env['SIGNOFF_CORNER']}",
        *includes(env),
        f"Vdd  vdd 0 {vdd}",
        f"Vpdn pdn 0 {vdd}",
        "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
        "Xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3",
        "Vpd  pds 0 0",
        "Rpd  pds pd 1k",
    ]
    for bit in range(5):
        points, last = [], None
        for k, (band, _, t_end) in enumerate(plan):
            level = vdd if (band >> bit) & 1 else 0.0
            t_start = 0.0 if k == 0 else plan[k - 1][2]
            if last is None:
                points.append((0.0, level))
            elif level != last:
                edge = t_start + EDGE_OFFSET
                points += [(edge, last), (edge + 200e-12, level)]
            last = level
        pwl = " ".join(f"{a:.5e} {b:.3f}" for a, b in points)
        lines += [f"Vb{bit} bs{bit} 0 PWL({pwl})", f"Rb{bit} bs{bit} b{bit} 1k"]
    points, last = [], None
    for k, (_, vtune, _) in enumerate(plan):
        t_start = 0.0 if k == 0 else plan[k - 1][2]
        if last is None:
            points.append((0.0, vtune))
        elif vtune != last:
            points += [(t_start + EDGE_OFFSET, last), (t_start + EDGE_OFFSET + 200e-12, vtune)]
        last = vtune
    pwl = " ".join(f"{a:.5e} {b:.4f}" for a, b in points)
    lines += [
        f"Vtune vts 0 PWL({pwl})",
        "Rtune vts vtm 10",
        "Vcv   vtm vtune 0",
        "Xqvco vdd 0 ip in qp qn vtune b4 b3 b2 b1 b0 ivco pd qvco",
        "Xli ip in 0 coil",
        "Xlq qp qn 0 coil",
        "Xbi  vdd 0 ip lo_i  pd buf",
        "Xbib vdd 0 in lo_ib pd buf",
        "Xbq  vdd 0 qp lo_q  pd buf",
        "Xbqb vdd 0 qn lo_qb pd buf",
        "Cli  lo_i  0 30f",
        "Clib lo_ib 0 30f",
        "Clq  lo_q  0 30f",
        "Clqb lo_qb 0 30f",
        "Xd2  vdd 0 ip in d2ip d2in d2qp d2qn icml pd div2",
        "Xd2t vdd 0 qp qn t2ip t2in t2qp t2qn icml pd div2",
        "Xc2c vdd 0 d2ip ck2g pd buf",
        "Cck  ck2g 0 15f",
        "Cwip ip 0 8f",
        "Cwin in 0 8f",
        "Cwqp qp 0 8f",
        "Cwqn qn 0 8f",
        ".ic v(ip)=1.05 v(in)=0.75 v(qp)=0.90 v(qn)=0.90",
        ".control",
        "set num_threads=1",
        "option method=trap klu",
        f"tran 1p {stop:.6e} 0 {TANK_STEP:.1e}",
        "wrdata tank.txt v(ip)-v(in) i(vcv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


def run_tank(env, name, steps):
    """Frequency at the end of each step and the VTUNE charge of each step."""
    text, plan = tank_deck(env, steps)
    result = run(Path(env["SIGNOFF_DIR"]) / name, text, outputs=["tank.txt"])
    t, v = waves.read_wrdata(result.folder / "tank.txt", ["tank", "ivtune"])
    edges = waves.crossings(t, v["tank"], 0.0)
    freqs, charges = [], []
    for k, (_, _, t_end) in enumerate(plan):
        e = edges[(edges >= t_end - COUNT_SPAN) & (edges <= t_end)]
        if e.size < 20:
            raise SpurError(f"{result.folder}: oscillator not running before {t_end * 1e9:.1f} ns")
        freqs.append((e.size - 1) / (e[-1] - e[0]))
        t_start = 0.0 if k == 0 else plan[k - 1][2]
        charges.append(step_charge(t, v["ivtune"], t_start, t_end))
    return freqs, charges


def step_charge(time, current, t0, t1):
    """Charge through the VTUNE source over [t0, t1] (C)."""
    mask = (time >= t0) & (time <= t1)
    if mask.sum() < 3:
        raise SpurError("too few samples across the step")
    return float(np.trapezoid(current[mask], time[mask]))


def oscillator(env, levels, k_target):
    """Band, trim code, lock voltage, Kvco (Hz/V) and C_VTUNE (F) at the corner.

    Five bands at vcal_m, one transient each; 1/f^2 is near linear in the
    code, which gives the pair around 4.000 GHz. Each of the pair is then
    stepped over the tuning grid; bands.py picks the band, its lock VTUNE,
    its slope there and the code the trim sets, as the calibration does.
    One band a transient: a bank switch inside a run stopped it with
    "timestep too small" at ss_hot.
    """
    import bands as bandlib
    vm = levels["vcal_m"]
    probe = [0, 8, 16, 24, 31]
    freqs = [run_tank(env, f"spur_band{b:02d}", [(b, vm)])[0][0] for b in probe]
    inverse = np.array(freqs) ** -2.0
    if np.any(np.diff(inverse) <= 0):
        raise SpurError(f"bank not monotone at vcal_m: {freqs}")
    guess = float(np.interp(F_TARGET ** -2.0, inverse, probe))
    low = int(min(max(math.floor(guess), 0), 30))
    grid = [round(v, 4) for v in (min(0.40, levels["vcal_a"] - 0.1), levels["vcal_a"], vm,
                                  levels["vcal_b"], max(1.30, levels["vcal_b"] + 0.1))]
    freqs, charges = [], []
    for band in (low, low + 1):
        f, q = run_tank(env, f"spur_stair{band:02d}", [(band, v) for v in grid])
        freqs += f
        charges += q
    curves = {band: bandlib.Curve(grid, freqs[k * len(grid):(k + 1) * len(grid)], band)
              for k, band in enumerate((low, low + 1))}
    band = bandlib.pick_band(curves, vm, F_TARGET)
    curve = curves[band]
    if not curve.reaches(F_TARGET):
        raise SpurError(f"band {band} does not reach 4.000 GHz: {curve.f}")
    code, dcount, secant = bandlib.trim(curve, levels["vcal_a"], levels["vcal_b"], F_REF, k_target)
    v_lock = curve.vtune_at(F_TARGET)
    kvco = curve.slope(v_lock)
    # C_VTUNE from the steps vcal_a to vcal_m and vcal_m to vcal_b of that band
    offset = (low, low + 1).index(band) * len(grid)
    c_vtune = (charges[offset + 2] + charges[offset + 3]) / (grid[3] - grid[1])
    if not c_vtune > 0:
        raise SpurError(f"C_VTUNE {c_vtune:.3e} F not positive")
    return {"band": band, "code": code, "dcount": dcount, "secant": secant,
            "v_lock": v_lock, "kvco": kvco, "c_vtune": float(c_vtune),
            "grid": grid, "curve": list(curve.f)}


# -----------------------------------------------------------------------------
# Locked detector, pump and filter
# -----------------------------------------------------------------------------
def mim_side(capacitance):
    """Side in um of a square cap_mim_m3_1 of the given value."""
    if capacitance <= 0:
        raise SpurError("C_VTUNE must be positive")
    return math.sqrt(capacitance / MIM_DENSITY)


def loop_deck(env, code, v_lock, c_vtune, fb_delay):
    vdd = float(env["SIGNOFF_VDD"])
    start = REF_FIRST
    stop = start + CYCLES * T_REF
    side = mim_side(c_vtune)
    lines = [
        f"* spur bench, locked pump and filter, {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".temp {env['SIGNOFF_TEMP']}",
        f"Vdd  vdd 0 {vdd}",
        f"Vpdn pdn 0 {vdd}",
        "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
        "* REF and FB, 50 ps edges through 50 ohm; FB moved for zero net charge",
        f"Vref ref_s 0 PULSE(0 {vdd} {start:.6e} {EDGE:.0e} {EDGE:.0e} {T_REF / 2 - EDGE:.6e} {T_REF:.0e})",
        "Rref ref_s ref 50",
        f"Vfb  fb_s 0 PULSE(0 {vdd} {start + fb_delay:.6e} {EDGE:.0e} {EDGE:.0e} {T_REF / 2 - EDGE:.6e} {T_REF:.0e})",
        "Rfb  fb_s fb 50",
        "Xpfd vdd 0 ref fb en up upb dn dnb lockwin pfd",
        "Clw  lockwin 0 3f",
    ]
    levels = {f"c{k}": (code >> k) & 1 for k in range(5)}
    levels.update({"en": 1, "pd": 0, "cal": 0, "cs1": 0, "cs0": 0})
    lines += [f"R{name} {name} {'vdd' if high else '0'} 1k" for name, high in levels.items()]
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb cpout_p cp",
        "Vsense cpout_p cpout 0",
        "Xlpf 0 cpout vtune lpf",
        "* the qvco's VTUNE load: its two feed resistors and C_VTUNE",
        "XRTI vtune vv 0 sky130_fd_pr__res_high_po w=0.35 l=1.4",
        "XRTQ vtune vv 0 sky130_fd_pr__res_high_po w=0.35 l=1.4",
        f"XCV  vv 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
        "Cw_vtune vtune 0 25f",
        f".ic v(vtune)={v_lock:.5f} v(cpout)={v_lock:.5f} v(vv)={v_lock:.5f}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1p {stop:.6e} 0 5p",
        "wrdata loop.txt v(vtune) i(vsense)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start


def locked_run(env, name, code, v_lock, c_vtune, fb_delay):
    text, start = loop_deck(env, code, v_lock, c_vtune, fb_delay)
    result = run(Path(env["SIGNOFF_DIR"]) / name, text, outputs=["loop.txt"])
    t, v = waves.read_wrdata(result.folder / "loop.txt", ["vtune", "icp"])
    first = start + SETTLE_CYCLES * T_REF - T_REF / 4
    count = CYCLES - SETTLE_CYCLES - 1
    grid = first + np.arange(count) * T_REF
    charges = np.array([np.trapezoid(v["icp"][(t >= a) & (t < a + T_REF)],
                                     t[(t >= a) & (t < a + T_REF)]) for a in grid])
    if charges.size == 0 or not np.all(np.isfinite(charges)):
        raise SpurError(f"{result.folder}: no cycle charges")
    measured_start = start + (CYCLES - MEASURED - 1) * T_REF
    v1 = tone(t, v["vtune"], F_REF, measured_start, MEASURED)
    return float(np.mean(charges[-MEASURED:])), v1, t, v


def main():
    missing = [n for n in ENVIRONMENT if not os.environ.get(n)]
    if missing:
        print(f"spur.py: set {', '.join(missing)}", file=sys.stderr)
        return 2
    env = {n: os.environ[n] for n in ENVIRONMENT}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[n]):
            print(f"spur.py: {n}={env[n]} is not a file", file=sys.stderr)
            return 2
    Path(env["SIGNOFF_DIR"]).mkdir(parents=True, exist_ok=True)
    try:
        import bands as bandlib
        k_target = bandlib.read_k_target(ROOT / "rtl" / "posqua_ctrl.sv")
        levels = bias_levels(env)
        osc = oscillator(env, levels, k_target)
        code = osc["code"]
        icp = code * I_UNIT

        # zero phase, then FB moved by the measured net charge
        q0, _, _, _ = locked_run(env, "spur_lock0", code, osc["v_lock"], osc["c_vtune"], 0.0)
        delay = -q0 / icp
        q1, v1, t, v = locked_run(env, "spur_lock1", code, osc["v_lock"], osc["c_vtune"], delay)
        spur = spur_dbc(osc["kvco"], v1)
    except (SpurError, SpiceError, waves.MeasureError, ValueError) as error:
        print(f"spur.py: {error}", file=sys.stderr)
        return 1

    report = {**osc, **levels, "pump_code": code, "q_zero_phase_fc": q0 * 1e15,
              "fb_delay_ps": delay * 1e12, "q_locked_fc": q1 * 1e15, "v1_mv": v1 * 1e3,
              "spur_dbc": spur}
    with open(Path(env["SIGNOFF_DIR"]) / "spur.json", "w") as handle:
        json.dump(report, handle, indent=1)
    print(f"band = {osc['band']}")
    print(f"v_lock = {osc['v_lock']:.4f}")
    print(f"kvco_mhz_per_v = {osc['kvco'] / 1e6:.1f}")
    print(f"c_vtune_pf = {osc['c_vtune'] * 1e12:.3f}")
    print(f"pump_code = {code}")
    print(f"q_zero_phase_fc = {q0 * 1e15:.3f}")
    print(f"fb_delay_ps = {delay * 1e12:.3f}")
    print(f"q_locked_fc = {q1 * 1e15:.3f}")
    print(f"v1_uv = {v1 * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
