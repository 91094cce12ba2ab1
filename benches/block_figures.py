#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# block_figures.py : block measurements shared by the loop benches
# -----------------------------------------------------------------------------
"""The block measurements that the model, loop and cross-temperature
benches each make at their own corner (benches share no results): the bias
block's levels, the filter's elements, tuning tables of the loaded qvco, its
C_VTUNE, feed resistance and start time, div16's restart and taps, the
pump's figures at a code, the RNM runner and the CPU ledger.

A block parameter that is measured but simply bad raises BadValue, which
the model bench turns into a figure left out; every other problem raises
BenchError and stops the bench.
"""

import importlib
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import waves  # noqa: E402
from spice import SpiceError, run  # noqa: E402
import bands as bandlib  # noqa: E402
import loop as looplib  # noqa: E402
import params as paramlib  # noqa: E402
from tuning import LOADED_QVCO, START as TUNING_START  # noqa: E402

F_TARGET = 4.000e9
F_REF = 125e6
T_REF = 1.0 / F_REF
N_DIV = 32
MAX_STEP = 4e-12            # 62 points a 4 GHz cycle

# C_VTUNE deck: per band a settle, a VTUNE step up and one back down
CV_START = 24e-9
CV_SETTLE = 8e-9
CV_SETTLE_LONG = 16e-9
CV_HOLD = 7e-9
CV_STEP = 0.02
CV_RAMP = 0.2e-9
CV_SOURCE_OHM = 50.0
BASELINE_SPAN = 1.5e-9
PD_RELEASE = 1e-9
START_LIMIT = 30e-9         # start-up run length: 3.5 times the slowest start measured (8.6 ns, ss_hot)
RUN_KICK = "Ikick in ip PULSE(0 2m 0.2n 20p 20p 60p 1)"
START_NOISE = "Ikick in ip PULSE(0 0.1m 1.1n 20p 20p 60p 1n)"
MIN_SWING = 0.3             # a tank below this has not started



class BenchError(RuntimeError):
    pass


class BadValue(BenchError):
    """A block parameter measured by a simulation that ran, and found bad."""


class CpuLedger:
    """CPU minutes of each part: this process and every finished child."""

    def __init__(self):
        self.minutes = {}
        self.last = self.now()

    @staticmethod
    def now():
        t = os.times()
        return t.user + t.system + t.children_user + t.children_system

    def mark(self, name):
        now = self.now()
        self.minutes[name] = self.minutes.get(name, 0.0) + (now - self.last) / 60.0
        self.last = now

    def report(self):
        for name, minutes in self.minutes.items():
            print(f"cpu_{name}_min = {minutes:.2f}")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[n]):
            raise BenchError(f"{n} names no file: {env[n]}")
        env[n] = os.path.abspath(env[n])
    env["SIGNOFF_DIR"] = os.path.abspath(env["SIGNOFF_DIR"])
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    return env


def at_temperature(env, temp):
    """A copy of env whose header sets another junction temperature."""
    with open(env["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    pattern = re.compile(r"(?im)^\s*\.temp\s+\S+\s*$")
    if len(pattern.findall(text)) != 1:
        raise BenchError("header: expected exactly one .temp line")
    name = "cold" if temp < 0 else "hot"
    path = os.path.join(env["SIGNOFF_DIR"], f"header_{name}.spice")
    with open(path, "w") as handle:
        handle.write(pattern.sub(f".temp {temp:g}", text))
    return {**env, "SIGNOFF_HEADER": path, "SIGNOFF_TEMP": f"{temp:g}",
            "SIGNOFF_DIR": os.path.join(env["SIGNOFF_DIR"], name)}


def part(module, function):
    """A function from another part of the project; a missing one fails the bench."""
    try:
        found = getattr(importlib.import_module(module), function)
    except (ImportError, AttributeError) as error:
        raise BenchError(f"{module}.{function} is not available: {error}") from None
    return found


def includes(env, coil=True):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if coil:
        lines.append(f".include {ROOT}/spice/coil.sp")
    lines.append(f".temp {env['SIGNOFF_TEMP']}")
    return lines


def echoed(result, names):
    figures = result.figures()
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{result.folder}: no {', '.join(missing)} in the log")
    return {n: figures[n] for n in names}


# -----------------------------------------------------------------------------
# Bias block
# -----------------------------------------------------------------------------
def bias_levels(env, folder):
    """vcal_a, vcal_m, vcal_b and the pump's bias current, operating point."""
    vdd = env["SIGNOFF_VDD"]
    text = "\n".join([
        f"bias levels, {env['SIGNOFF_CORNER']} at {env['SIGNOFF_TEMP']} C",
        *includes(env, coil=False),
        f"Vdd   vdd 0 {vdd}",
        f"Vpdn  pdn 0 {vdd}",
        "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
        "* the pump's unit diode on icp, the qvco and dividers' inputs as diodes",
        "Vicp  icp icpd 0",
        "Xicp  icpd icpd 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3",
        "Xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=42.6 ps=42.6",
        "Xicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=42.6 ps=42.6",
        "Xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6",
        "Cla vcala 0 1p",
        "Clm vcalm 0 1p",
        "Clb vcalb 0 1p",
        ".control",
        "op",
        "let va = v(vcala)",
        "let vm = v(vcalm)",
        "let vb = v(vcalb)",
        "let ib = i(Vicp)",
        'echo "vcal_a = $&va"',
        'echo "vcal_m = $&vm"',
        'echo "vcal_b = $&vb"',
        'echo "i_bias_cp = $&ib"',
        ".endc",
        ".end",
    ]) + "\n"
    result = run(folder, text)
    levels = echoed(result, ["vcal_a", "vcal_m", "vcal_b", "i_bias_cp"])
    if not 0 < levels["vcal_a"] < levels["vcal_m"] < levels["vcal_b"] < float(vdd):
        raise BenchError(f"calibration levels out of order: {levels}")
    if levels["i_bias_cp"] <= 0:
        raise BenchError(f"no current from the bias block's icp output: {levels['i_bias_cp']}")
    return levels


def grid_for(levels):
    """The tuning grid of every band: the three calibration levels.

    The band search counts at V_CAL_M and the trim at V_CAL_A and V_CAL_B,
    so both read measured points; the bands judged lock within half a band
    step of their V_CAL_M frequency, inside this grid.
    """
    return [levels[name] for name in ("vcal_a", "vcal_m", "vcal_b")]


def fine_grid_for(levels):
    """The finer grid of the bands judged: the calibration levels and their midpoints."""
    a, m, b = grid_for(levels)
    return [a, (a + m) / 2, m, (m + b) / 2, b]


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------
def filter_values(env, folder):
    """r1, c1, c2, r3, c3 of the lpf cell from its two-port admittances.

    Y21 gives R3 and Y22 + Y12 gives C3. Y11 + Y21 is the R1-C1 branch and
    C2: at 1 GHz C1 is a short beside R1 and leaves R1 and C2; at 10 kHz R1
    is negligible beside C1. One correction pass takes the other element out.
    """
    text = "\n".join([
        f"filter admittances, {env['SIGNOFF_CORNER']} at {env['SIGNOFF_TEMP']} C",
        *includes(env, coil=False),
        "V1 cp 0 dc 0.85 ac 1",
        "V2 vt 0 dc 0.85 ac 0",
        "Xlpf 0 cp vt lpf",
        ".control",
        "ac dec 1 10k 1g",
        "let a = -i(V1) - i(V2)",
        "let ylo_r = real(a[0])",
        "let ylo_i = imag(a[0])",
        "let yhi_r = real(a[5])",
        "let yhi_i = imag(a[5])",
        "let g3 = real(i(V2)[3])",
        'echo "ylo_r = $&ylo_r"',
        'echo "ylo_i = $&ylo_i"',
        'echo "yhi_r = $&yhi_r"',
        'echo "yhi_i = $&yhi_i"',
        'echo "g3 = $&g3"',
        "alter V1 ac = 0",
        "alter V2 ac = 1",
        "ac dec 1 10k 1g",
        "let b = -i(V2) - i(V1)",
        "let b3 = imag(b[3])",
        'echo "b3 = $&b3"',
        ".endc",
        ".end",
    ]) + "\n"
    result = run(folder, text)
    return filter_from_admittances(echoed(result, ["ylo_r", "ylo_i", "yhi_r", "yhi_i", "g3", "b3"]))


def filter_from_admittances(y):
    """r1, c1, c2, r3, c3 from Y11 + Y21 at 10 kHz and 1 GHz, -Y21 and Y22 + Y12 at 10 MHz."""
    w_lo, w_mid, w_hi = 2 * np.pi * 10e3, 2 * np.pi * 10e6, 2 * np.pi * 1e9
    if y["g3"] <= 0 or y["b3"] <= 0 or y["yhi_r"] <= 0 or y["ylo_i"] <= 0:
        raise BenchError(f"filter admittances of the wrong sign: {y}")
    r3, c3 = 1.0 / y["g3"], y["b3"] / w_mid
    y_lo, y_hi = complex(y["ylo_r"], y["ylo_i"]), complex(y["yhi_r"], y["yhi_i"])
    c2 = 0.0
    for _ in range(4):
        z_hi = 1.0 / (y_hi - 1j * w_hi * c2)
        z_lo = 1.0 / (y_lo - 1j * w_lo * c2)
        r1, c1 = z_hi.real, -1.0 / (w_lo * z_lo.imag)
        c2 = (y_hi - 1.0 / (r1 + 1.0 / (1j * w_hi * c1))).imag / w_hi
    values = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    if not all(np.isfinite(v) and v > 0 for v in values.values()):
        raise BenchError(f"filter values not positive: {values}")
    return values


# -----------------------------------------------------------------------------
# Loaded qvco: C_VTUNE, feed resistance and start time
# -----------------------------------------------------------------------------
def off_grid(t):
    """t moved a third of a step off the time-step grid.

    A source corner that lands exactly on a multiple of the maximum step
    stopped a run with "timestep too small" at the second band's step.
    """
    return (round(t / MAX_STEP) + 1 / 3) * MAX_STEP


def gray_order(bands):
    """bands in the order of a Gray count, so that most switches toggle one low bit."""
    rank = {code ^ (code >> 1): k for k, code in enumerate(range(32))}
    return sorted(bands, key=lambda band: rank[band])


def cv_schedule(bands):
    """(band, t_band, t_up, t_down) for each band, and the stop time.

    A switch of the two upper bank bits moves the tank amplitude for about
    15 ns, so it gets the long settle.
    """
    plan, t, previous = [], CV_START, None
    for band in bands:
        toggled = 0 if previous is None else band ^ previous
        large = toggled & 0b11000 or bin(toggled).count("1") > 1
        t_up = t + (CV_SETTLE_LONG if large else CV_SETTLE)
        t_down = t_up + CV_HOLD
        plan.append((band, off_grid(t), off_grid(t_up), off_grid(t_down)))
        t = t_down + CV_HOLD
        previous = band
    return plan, t


def qvco_deck(env, bands, vtune, start=False, *, currents):
    """The loaded qvco stepped through bands, VTUNE stepped in each.

    With start, the deck is the start-up run instead: one band, PD falling at
    PD_RELEASE, small kicks every nanosecond standing in for the noise that
    starts the tank, START_LIMIT long. currents are the bias block's output
    currents at the corner (tuning.bias_currents), driven as ideal sources as
    in the tuning decks.
    """
    vdd = float(env["SIGNOFF_VDD"])
    plan, stop = cv_schedule(bands)
    if start:
        plan, stop = [(bands[0], 0.0, START_LIMIT, START_LIMIT)], START_LIMIT
    lines = [
        f"qvco C_VTUNE, {env['SIGNOFF_CORNER']} at {env['SIGNOFF_TEMP']} C",
        *includes(env),
        f"Vdd   vdd 0 {vdd}",
        "* the bias block's currents at this corner (tuning.bias_currents)",
        *part("tuning", "bias_sources")(currents),
        "* PD through the logic's 1k",
        (f"Vpd   pdsrc 0 PWL(0 {vdd} {PD_RELEASE:.4e} {vdd} {PD_RELEASE + 50e-12:.4e} 0)"
         if start else "Vpd   pdsrc 0 0"),
        "Rpd   pdsrc pd 1k",
        "* band code through the logic's 1k, one band after another",
    ]
    for bit in range(5):
        points = []
        for k, (band, t_band, _, _) in enumerate(plan):
            level = vdd if (band >> bit) & 1 else 0.0
            if k == 0:
                points.append((0.0, level))
            else:
                points += [(t_band, points[-1][1]), (t_band + 50e-12, level)]
        pwl = " ".join(f"{a:.5e} {b:.3f}" for a, b in points)
        lines += [f"Vb{bit} bsrc{bit} 0 PWL({pwl})", f"Rb{bit} bsrc{bit} b{bit} 1k"]
    # smooth VTUNE edges centred CV_RAMP after each window start: a PWL
    # corner here stopped runs with "timestep too small"
    width = CV_RAMP / 4
    terms = []
    for _, _, t_up, t_down in ([] if start else plan):
        terms.append(f"+tanh((time-{t_up + CV_RAMP:.6e})/{width:.3e})")
        terms.append(f"-tanh((time-{t_down + CV_RAMP:.6e})/{width:.3e})")
    lines += [
        "* VTUNE from a stiff source, ammeter at the pin",
        f"Bvt   tsrc 0 V = {vtune:.4f} + {CV_STEP / 2:.4f}*(0",
        *[f"+ {term}" for term in terms],
        "+ )",
        f"Rtune tsrc vtsrc {CV_SOURCE_OHM:g}",
        "Vcv   vtsrc vtune 0",
        *LOADED_QVCO,
        START_NOISE if start else RUN_KICK,
        ".options method=trap",
        ".save v(ip) v(in) i(Vcv)",
        f".tran {MAX_STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p",
        ".control",
        "run",
        "let diff = v(ip) - v(in)",
        "wrdata wave.txt diff i(Vcv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


def charge(time, current, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise waves.MeasureError(f"too few samples in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return np.cumsum(np.concatenate([[0.0], np.diff(time[mask]) * 0.5
                                     * (current[mask][1:] + current[mask][:-1])])), time[mask]


def window_mean(time, current, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise waves.MeasureError(f"too few samples in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return float(np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def step_response(time, current, t_step, hold):
    """Charge into the pin over one VTUNE step and its time constant.

    The pin also carries a slow drift (the tank's common mode still settles
    and moves the varactors' gates), taken off as a straight line between
    the current before the step and at the end of the window. The time
    constant is the area between the settled charge and the charge curve
    over the settled charge, less the delay of the source edge's centre.
    """
    before = window_mean(time, current, t_step - BASELINE_SPAN, t_step)
    after = window_mean(time, current, t_step + hold - BASELINE_SPAN, t_step + hold)
    slope = (after - before) / hold
    drift = before + slope * (time - t_step + BASELINE_SPAN / 2)
    q, t = charge(time, current - drift, t_step, t_step + hold)
    settled = q[-1]
    if settled == 0:
        raise waves.MeasureError(f"no charge into VTUNE at {t_step * 1e9:.2f} ns")
    area = np.sum(np.diff(t) * 0.5 * ((1 - q[1:] / settled) + (1 - q[:-1] / settled)))
    return settled, area - CV_RAMP


def cv_figures(time, current, plan):
    """C_VTUNE (F) and the feed time constant (s) of each band of the plan."""
    result = {}
    for band, _, t_up, t_down in plan:
        q_up, tau_up = step_response(time, current, t_up, CV_HOLD)
        q_down, tau_down = step_response(time, current, t_down, CV_HOLD)
        # the ammeter reads current into the pin, so a rising VTUNE draws positive charge
        c = (q_up - q_down) / (2 * CV_STEP)
        if not c > 0:
            raise waves.MeasureError(f"band {band}: C_VTUNE {c:.3e} F not positive")
        result[band] = (c, 0.5 * (tau_up + tau_down))
    return result


def read_wave(folder, columns):
    data = np.loadtxt(os.path.join(folder, "wave.txt"), ndmin=2)
    if data.shape[1] != 2 * columns:
        raise BenchError(f"{folder}/wave.txt: {data.shape[1]} columns, expected {2 * columns}")
    step = np.diff(data[:, 0])
    return data[np.append(step > 0, True)]


def qvco_figures(env, folder, bands, vtune, first):
    """C_VTUNE and r_feed of each band from one transient, the tank running from t = 0.

    The tank starts in band first and then walks the other bands in a Gray count.
    """
    if first not in bands:
        raise BenchError(f"start band {first} is not among the bands {list(bands)}")
    order = [first] + gray_order([b for b in bands if b != first])
    currents = part("tuning", "bias_currents")(env, os.path.join(folder, "bias_op"))
    text, plan = qvco_deck(env, order, vtune, currents=currents)
    run(folder, text, outputs=["wave.txt"])
    data = read_wave(folder, 2)
    time, diff, current = data[:, 0], data[:, 1], data[:, 3]
    per_band = cv_figures(time, current, plan)
    swings = {}
    for band, _, t_up, _ in plan:
        swings[band] = float(np.max(np.abs(diff[(time > t_up - 2e-9) & (time < t_up)])))
        if swings[band] < MIN_SWING:
            raise BenchError(f"band {band}: tank swing {swings[band]:.3f} V before its VTUNE step")
    feeds = [tau / c - CV_SOURCE_OHM for c, tau in per_band.values()]
    if not all(r > 0 for r in feeds):
        raise BenchError(f"feed resistance not positive: {feeds}")
    return ({band: c for band, (c, _) in per_band.items()}, float(np.median(feeds)),
            swings[first])


def start_figure(env, folder, band, vtune, settled):
    """PD falling to 90% of the settled swing, from noise-sized kicks."""
    currents = part("tuning", "bias_currents")(env, os.path.join(folder, "bias_op"))
    text, _ = qvco_deck(env, [band], vtune, start=True, currents=currents)
    run(folder, text, outputs=["wave.txt"])
    data = read_wave(folder, 2)
    reached = first_cycle_reaching(data[:, 0], data[:, 1], 0.9 * settled)
    if reached is None:
        raise BadValue(f"band {band}: the tank did not reach 90% of its {settled:.3f} V swing "
                       f"within {START_LIMIT * 1e9:.0f} ns of PD falling")
    return reached - (PD_RELEASE + 25e-12)


def first_cycle_reaching(time, diff, level):
    """End of the first cycle whose peak |diff| reaches level, or None."""
    edges = waves.crossings(time, diff, 0.0)
    for a, b in zip(edges[:-1], edges[1:]):
        mask = (time >= a) & (time <= b)
        if np.any(mask) and np.max(np.abs(diff[mask])) >= level:
            return float(b)
    return None


# -----------------------------------------------------------------------------
# div16 restart
# -----------------------------------------------------------------------------
PHASE_SWEEP = "* reset release phase at 2.0 GHz"


def div16_deck(env):
    """div16_tb.sp's run at 2.0 GHz on the corner's header and netlist.

    The block bench's reset-phase sweep (fifteen more transients, about
    four fifths of its CPU) gives no figure that these benches read, so
    the deck ends before it.
    """
    with open(os.path.join(ROOT, "benches", "div16_tb.sp")) as handle:
        text = handle.read()
    swaps = [(".include header.spice", "\n".join(includes(env, coil=False))),
             (".include cells.spice", ""),
             ("foreach fmhz 2000 500 3000", "foreach fmhz 2000")]
    for old, new in swaps:
        if text.count(old) != 1:
            raise BenchError(f"div16_tb.sp: expected one `{old}`")
        text = text.replace(old, new)
    head, found, tail = text.partition(PHASE_SWEEP)
    if not found or tail.count(PHASE_SWEEP) or tail.count("\n.endc") != 1:
        raise BenchError(f"div16_tb.sp: expected one `{PHASE_SWEEP}` before its .endc")
    return head + tail[tail.index("\n.endc") + 1:]


def fb_edge(figures):
    """FB's 10 to 90 % rise (s) from the div16 bench's figures at 2.0 GHz."""
    if "fb_rise_ps_2000" not in figures:
        raise BenchError("div16_tb.sp gave no fb_rise_ps_2000")
    rise = float(figures["fb_rise_ps_2000"]) * 1e-12
    if not 1e-12 < rise < 500e-12:
        raise BenchError(f"div16_tb.sp: FB rise {rise * 1e12:g} ps is no edge")
    return rise


def div16_figures(env, folder):
    """The taps' delay and window and FB's rise, from one run of div16_tb.sp.

    The release's latency is the wake bench's (benches/wake.py): div16 now
    starts from cap16's REL, decided in its own clock."""
    figures = run(folder, div16_deck(env)).figures()
    return {**tap_window(figures), "fb_rise": fb_edge(figures)}


TAP_FIGURES = ("state_first_change_ps_2000", "state_settled_ps_2000", "wrong_states_2000")


def tap_window(figures, t_clk=1.0 / (N_DIV * F_REF / 2)):
    """t_tap_delay (CLK rising edge to the first state-bit change) and t_taps
    (first to last change) from the div16 bench's figures at 2.0 GHz."""
    missing = [n for n in TAP_FIGURES if n not in figures]
    if missing:
        raise BenchError(f"div16_tb.sp gave no {', '.join(missing)}")
    first, settled, wrong = (float(figures[n]) for n in TAP_FIGURES)
    if not all(np.isfinite([first, settled, wrong])):
        raise BenchError(f"div16_tb.sp: taps not finite: {first}, {settled}, {wrong}")
    if wrong != 0:
        raise BadValue(f"div16 read {wrong:g} wrong states, so its taps' window is bad")
    if not 0.0 < first <= settled or (settled - first) * 1e-12 >= t_clk:
        raise BenchError(f"div16_tb.sp: taps from {first} to {settled} ps are no window "
                         f"within a {t_clk * 1e12:.0f} ps cycle")
    return {"t_tap_delay": first * 1e-12, "t_taps": (settled - first) * 1e-12}


# -----------------------------------------------------------------------------
# Tuning table and the bands judged
# -----------------------------------------------------------------------------
def tuning_table(env, folder, codes, levels, start=TUNING_START):
    curves = part("tuning", "curves")
    os.makedirs(folder, exist_ok=True)
    table = curves({**env, "SIGNOFF_DIR": folder}, folder, list(codes), list(levels), 1, start)
    missing = [c for c in codes if c not in table]
    if missing:
        raise BenchError(f"tuning curves missing codes {missing}")
    for code in codes:
        if len(table[code]) != len(levels):
            raise BenchError(f"code {code}: {len(table[code])} frequencies for {len(levels)} levels")
    return {code: [float(f) for f in table[code]] for code in codes}


PUMP_NAMES = ("i_unit", *(f"icp_up_bit{k}" for k in range(5)),
              *(f"icp_dn_bit{k}" for k in range(5)), "q_offset", "t_reset", "t_pfd",
              "q_code", "k_pd", "ng")
PUMP_CODE = 16              # the pump code where no lock point is known


def pump_values(env, folder, v_out, standby=True, code=PUMP_CODE, *, fb_rise):
    """The pump's figures at one code, with i_leak and t_wake when standby is
    asked for, and the detector's gain (k_pd and its curve), FB's edge rising
    in fb_rise from 10 to 90 %.

    t_wake is None when the pump is not matched within its wake window.
    """
    measure = part("pump", "pump_figures" if standby else "lock_figures")
    figures = measure(env, folder, v_out, code, fb_rise=fb_rise)
    names = PUMP_NAMES + (("i_leak", "t_wake") if standby else ())
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"the pump bench gave no {', '.join(missing)}")
    curve = [f"g_{kind}_{k}" for kind in ("err", "q") for k in range(int(figures["ng"]))]
    missing = [n for n in curve if figures.get(n) is None]
    if missing:
        raise BenchError(f"the pump bench gave no {', '.join(missing)}")
    values = {n: None if figures[n] is None else float(figures[n]) for n in names + tuple(curve)}
    values["q_code"], values["ng"] = int(figures["q_code"]), int(figures["ng"])
    return values


def print_gain(pump, cpu_s=None):
    """k_pd and the charge beyond q_offset as a share of Icp at each error."""
    icp = bandlib.pump_current(pump["q_code"], *paramlib.bit_currents(pump))
    print(f"pump_gain_code = {pump['q_code']}")
    print(f"k_pd = {pump['k_pd']:.4f}")
    for k in range(pump["ng"]):
        error = pump[f"g_err_{k}"]
        share = (pump[f"g_q_{k}"] - pump["q_offset"]) / (icp * error)
        print(f"pump_share_{'p' if error > 0 else 'm'}{abs(error) * 1e12:.0f}ps = {share:.4f}")
    if cpu_s is not None:
        print(f"cpu_pump_detector_min = {cpu_s / 60:.2f}")


def detector_cpu_s(folder):
    """ngspice's analysis time of the pump's detector deck (zero error and gain), s."""
    path = os.path.join(folder, "pump_detector", "run.log")
    try:
        with open(path, errors="replace") as handle:
            found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", handle.read())
    except OSError as error:
        raise BenchError(f"detector deck: {error}") from None
    if not found:
        raise BenchError(f"{path}: no analysis time")
    return float(found[-1])


def lock_point(curve, bias, k_target, target=F_TARGET):
    """(VTUNE, code) where the calibration locks a band's curve at target."""
    code, _, _ = bandlib.trim(curve, bias["vcal_a"], bias["vcal_b"], F_REF, k_target)
    return curve.vtune_at(target), code


# -----------------------------------------------------------------------------
# RNM runner
# -----------------------------------------------------------------------------
def rnm(params_path, case, names, extra=(), folder=None):
    script = os.path.join(ROOT, "model", "rnm.py")
    if not os.path.isfile(script):
        raise BenchError("model/rnm.py is missing")
    command = [sys.executable, script, params_path, "--case", case, *extra]
    # bounded by simulated time in rnm_run.sv (the search's 400 us, two count
    # windows a wake), never by the clock
    proc = subprocess.run(command, capture_output=True, text=True, cwd=folder or ROOT)
    if proc.returncode != 0:
        raise BenchError(f"rnm.py --case {case} exited {proc.returncode}: {proc.stderr.strip()[-400:]}")
    found = dict(re.findall(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", proc.stdout))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"rnm.py --case {case} printed no {', '.join(missing)}")
    return {n: float(found[n]) for n in names}


# -----------------------------------------------------------------------------
# Parameter set and printing
# -----------------------------------------------------------------------------
def preflight(corner, bench):
    """Every part that the bench calls, before any simulation is spent."""
    k_target = bandlib.read_k_target(looplib.CONTROL)
    part("tuning", "curves")
    part("pump", "pump_figures" if bench == "model" else "lock_figures")
    if not os.path.isfile(os.path.join(ROOT, "model", "rnm.py")):
        raise BenchError("model/rnm.py is missing")
    if bench == "model" and corner == "tt":
        part("noise", "rj_estimate")
    return k_target


def corner_params(env, bias, levels, table, filt, cv, r_feed, pump):
    values = {"f_ref": F_REF, "n_div": N_DIV, "vdd": float(env["SIGNOFF_VDD"]),
              "temp": float(env["SIGNOFF_TEMP"]),
              "vcal_a": bias["vcal_a"], "vcal_m": bias["vcal_m"], "vcal_b": bias["vcal_b"]}
    values.update(pump)
    values.update(filt)
    values["r_feed"] = r_feed
    values.update(paramlib.table_values(levels, table))
    values.update({f"cv_{b}": c for b, c in sorted(cv.items())})
    return values


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")


def picked_bands(search, vcal_m):
    """The bands that the band search picks for the targets, from V_CAL_M.

    search maps each band counted to a Curve or a Level (bands.py).
    """
    points, _ = bandlib.targets(search, vcal_m)
    return sorted({bandlib.pick_band(search, vcal_m, t) for t in points})


def cpu_minutes(started):
    """CPU of this process and every finished child (ngspice, the RNM)."""
    children = os.times()
    return (time.process_time() - started + children.children_user
            + children.children_system) / 60.0


ERRORS = (BenchError, SpiceError, waves.MeasureError, paramlib.ParamsError,
          bandlib.BandError, ValueError, OSError)


def run_bench(bench, name):
    """Run bench(environment()) as a script: an error exits 1 after the
    CPU spent so far, since CI counts a failed run's CPU too."""
    try:
        sys.exit(bench(environment()))
    except ERRORS as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes(0.0):.2f}")
        sys.exit(1)
