#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# quadrature.py : LO quadrature error from a wrong-mode start
# -----------------------------------------------------------------------------
"""Quadrature error at the four LO buffer outputs, one mismatch sample a run.

The qvco runs from the bias block at band 16 with VTUNE at vcal_m, with both
coils, four buffers on 30 fF wired as in the top level, div2 on the I tank,
its twin on the Q tank and the c2c buffer. Two charge kicks start it with Q
leading I (the wrong mode). After the run, the rising edges of LO_I, LO_Q,
LO_IB and LO_QB give four spacings a cycle; error_deg is the worst deviation
of their window means from 90 deg, and settle_ns the time from the kicks
after which every cycle stays within 90 +- 3 deg.

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and
SIGNOFF_TEMP. A sample that stays in the wrong mode, does not settle before
the window or stops oscillating prints error_deg = 180; a failed simulation
exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from spice import SpiceError, cpu_minutes, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
OUTPUTS = ("lo_i", "lo_q", "lo_ib", "lo_qb")

# run
KICK_AT = 1.0e-9
PERIOD = 1 / 3.95e9     # band 16 near vcal_m, sets the kick spacing
KICK = 2e-3             # 80 fC into each tank
TOLERANCE = 3.0
# 1.26 times the slowest wrong-mode exit of the extracted qvco's thirty
# sign-off samples (67.6 ns, .ci/run of 9143aa2); it sets the run's length
SETTLE_LIMIT = 85e-9
WINDOW = 8e-9           # measured at the end of the run
STEP = 5e-12            # 50 points a cycle
FAILED = 180.0

# The window starts only after the settling limit, so that a sample that
# leaves the wrong mode late but within the limit is still measured.
STOP = KICK_AT + SETTLE_LIMIT + WINDOW + 1e-9


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def cycle_spacings(edges):
    """Four spacings in degrees for each whole cycle of LO_I.

    edges maps lo_i, lo_q, lo_ib, lo_qb to their rising-edge times. Each cycle
    runs from one LO_I edge to the next; its spacings are LO_I to the first
    LO_Q edge after it, on to the first LO_IB edge, to the first LO_QB edge
    and back to the next LO_I edge, over the cycle's own period. Returns the
    cycle start times and an (n, 4) array. A Q that leads I puts LO_QB
    first after LO_I, so no cycle holds the order and MeasureError is raised.
    """
    for name in OUTPUTS:
        if name not in edges:
            raise waves.MeasureError(f"no edges of {name}")
    rise_i = np.asarray(edges["lo_i"], dtype=float)
    if rise_i.size < 2:
        raise waves.MeasureError("fewer than two rising edges of LO_I")
    others = [np.asarray(edges[name], dtype=float) for name in OUTPUTS[1:]]
    starts, rows = [], []
    for t0, t1 in zip(rise_i[:-1], rise_i[1:]):
        chain, ok = [t0], True
        for rise in others:
            later = rise[(rise > chain[-1]) & (rise <= t1)]
            if later.size == 0:
                ok = False
                break
            chain.append(later[0])
        if not ok:
            continue
        chain.append(t1)
        rows.append(360.0 * np.diff(chain) / (t1 - t0))
        starts.append(t0)
    if not rows:
        raise waves.MeasureError("the four outputs never rise in the order I, Q, IB, QB within a cycle")
    return np.array(starts), np.array(rows)


def quadrature_error(spacings):
    """Worst deviation from 90 deg of the four mean spacings, and its index."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.ndim != 2 or spacings.shape[1] != 4 or spacings.shape[0] == 0:
        raise waves.MeasureError("spacings must be an (n, 4) array with n > 0")
    deviation = np.mean(spacings, axis=0) - 90.0
    worst = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[worst])), worst


def settle_time(starts, spacings, tolerance=TOLERANCE):
    """First cycle start after which every cycle's spacings stay within 90 +- tolerance.

    None when the last cycle is still outside.
    """
    starts = np.asarray(starts, dtype=float)
    outside = np.nonzero(np.max(np.abs(np.asarray(spacings) - 90.0), axis=1) > tolerance)[0]
    if outside.size == 0:
        return float(starts[0])
    if outside[-1] == starts.size - 1:
        return None
    return float(starts[outside[-1] + 1])


def rising_edges(time, outputs, level, start):
    """Rising crossings of level after start for each named output."""
    edges = {}
    for name, value in outputs.items():
        rise = waves.crossings(time, value, level, rising=True)
        edges[name] = rise[rise >= start]
    return edges


def judge(time, outputs, vdd, kick_at=KICK_AT, window=WINDOW, limit=SETTLE_LIMIT):
    """error_deg, settle_ns and a note; error_deg is FAILED for a failing sample."""
    stop = time[-1]
    window_start = stop - window
    edges = rising_edges(time, outputs, vdd / 2, kick_at)
    counts = [edges[name][edges[name] >= window_start].size for name in OUTPUTS]
    expected = window / PERIOD
    if min(counts) < 0.5 * expected:
        return FAILED, None, f"oscillation stopped: {min(counts)} edges in the last {window * 1e9:g} ns"
    try:
        starts, spacings = cycle_spacings(edges)
    except waves.MeasureError as error:
        return FAILED, None, str(error)
    settle = settle_time(starts, spacings)
    in_window = starts >= window_start
    if not np.any(in_window):
        return FAILED, None, "no whole cycle in the window"
    error, worst = quadrature_error(spacings[in_window])
    if settle is None or settle > window_start:
        return FAILED, None, f"not within 90 +- {TOLERANCE:g} deg before the window ({error:.1f} deg off)"
    if settle - kick_at > limit:
        return FAILED, settle - kick_at, f"settled after {limit * 1e9:g} ns"
    means = np.mean(spacings[in_window], axis=0)
    note = "spacings I-Q, Q-IB, IB-QB, QB-I " + ", ".join(f"{value:.2f}" for value in means) + " deg"
    return error, settle - kick_at, note


# -----------------------------------------------------------------------------
# simulation
# -----------------------------------------------------------------------------
def deck(env, stop=STOP):
    # Q kicked a quarter period before I: Q leads, the wrong mode
    t_q = KICK_AT
    t_i = KICK_AT + PERIOD / 4
    return f"""quadrature : wrong-mode start, band 16 at vcal_m
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT / 'spice' / 'coil.sp'}
.temp {env['SIGNOFF_TEMP']}

* supply and the bias block, its pump output into a diode like the pump's
Vdd   vdd  0 {env['SIGNOFF_VDD']}
Xbias vdd 0 vdd ivco icml icp ibuf vcala vcalm vcalb bias
Xicp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpd   pdsrc 0 0
Rpd   pdsrc pd 1k

* band 16 through the control logic's output resistance
Vb1   bsrc1 0 {env['SIGNOFF_VDD']}
Vb0   bsrc0 0 0
Rb4   bsrc1 b4 1k
Rb3   bsrc0 b3 1k
Rb2   bsrc0 b2 1k
Rb1   bsrc0 b1 1k
Rb0   bsrc0 b0 1k

* VTUNE from vcal_m through the filter's R3 and C3
Rtune vcalm vtune 500
Ctune vtune 0 0.5p

* oscillator and coils
Xqvco vdd 0 ip in qp qn vtune b4 b3 b2 b1 b0 ivco pd qvco
Xli   ip in 0 coil
Xlq   qp qn 0 coil

* LO buffers as in the top level, on the mixer-switch load
Xbi   vdd 0 in lo_i  pd buf
Xbib  vdd 0 ip lo_ib pd buf
Xbq   vdd 0 qn lo_q  pd buf
Xbqb  vdd 0 qp lo_qb pd buf
Cli   lo_i  0 30f
Clib  lo_ib 0 30f
Clq   lo_q  0 30f
Clqb  lo_qb 0 30f

* divider, its twin and the c2c buffer on div16's clock input
Xdiv  vdd 0 ip in d2ip d2in d2qp d2qn icml pd div2
Xtwin vdd 0 qp qn t2ip t2in t2qp t2qn icml pd div2
Xc2c  vdd 0 d2ip ck2g pd buf
Cck2g ck2g 0 15f

* top-level wire load on the tank nodes
Cwip  ip 0 8f
Cwin  in 0 8f
Cwqp  qp 0 8f
Cwqn  qn 0 8f

* wrong-mode start
Ikq   qn qp PULSE(0 {KICK:.4g} {t_q:.5g} 20p 20p 40p 1)
Iki   in ip PULSE(0 {KICK:.4g} {t_i:.5g} 20p 20p 40p 1)

.options method=trap
.save v(lo_i) v(lo_q) v(lo_ib) v(lo_qb)
.tran {STEP * 1e12:g}p {stop * 1e9:g}n 0 {STEP * 1e12:g}p
.control
run
wrdata wave.txt v(lo_i) v(lo_q) v(lo_ib) v(lo_qb)
.endc
.end
"""


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"quadrature.py: set {', '.join(missing)}", file=sys.stderr)
        return 2
    env = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            print(f"quadrature.py: {name}={env[name]} is not a file", file=sys.stderr)
            return 2
        env[name] = str(Path(env[name]).resolve())
    folder = Path(env["SIGNOFF_DIR"]).resolve() / "quadrature"
    vdd = float(env["SIGNOFF_VDD"])

    try:
        result = run(folder, deck(env), outputs=["wave.txt"])
        time, outputs = waves.read_wrdata(folder / "wave.txt", OUTPUTS)
    except (SpiceError, waves.MeasureError, OSError) as error:
        print(f"quadrature.py: {error}", file=sys.stderr)
        return 1
    if time[-1] < STOP * 0.999:
        print(f"quadrature.py: the run stopped at {time[-1] * 1e9:.2f} ns", file=sys.stderr)
        return 1

    error, settle, note = judge(time, outputs, vdd)
    print(f"quadrature: {note}")
    if result.analysis_s is not None:
        print(f"quadrature: ngspice analysis {result.analysis_s:.1f} s")
    print(f"error_deg = {error:.3f}")
    print(f"settle_ns = {settle * 1e9 if settle is not None else STOP * 1e9:.1f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
