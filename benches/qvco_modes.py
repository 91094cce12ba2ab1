#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# qvco_modes.py : QVCO mode starts, coupling and detuning sensitivity
# -----------------------------------------------------------------------------
"""Starts the loaded QVCO in the wrong mode and from seeded random phases.

Each start is a pair of charge kicks, one into each tank; the time between
them sets the starting phase of Q against I. A start passes when Q settles
to lag I by 90 +- 3 degrees within 100 ns. Three more runs measure the
coupling: the QVCO as built, and the same bench with the Q tank held quiet
by a 0.1 ohm short, give the coupled frequency offset and m = 2 Q df / f
with the coil's Q; the built run also gives the lag phi of the well drive
behind the tank node that drives it. A last run adds 0.1 % of the node
capacitance to QP and QN and gives the sensitivity in degrees per percent.
"""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from spice import SpiceError, cells, kit_header, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("qvco", "coil", "buf", "div2")
SIGNALS = ("vi", "vq", "qp", "well")
STOP = 100e-9
SETTLE_LIMIT = 100e-9
TOLERANCE = 3.0
COIL_Q = 11.0
KICK_AT = 0.5e-9
PERIOD = 1 / 3.90e9     # band 16 at 0.85 V, sets the kick spacing
NODE_C = 1.33e-12       # a tank node's capacitance in band 16, from the frequency and the coil
DETUNE = 1e-3           # share of NODE_C added to QP and QN


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def q_lag(time, vi, vq):
    """Per-cycle lag of Q behind I in degrees, (-180, 180], at each I rising edge."""
    rise_i = waves.crossings(time, vi, 0.0, rising=True)
    rise_q = waves.crossings(time, vq, 0.0, rising=True)
    if rise_i.size < 3 or rise_q.size < 2:
        raise waves.MeasureError("too few rising crossings of I or Q")
    at, lag = [], []
    for t0, t1 in zip(rise_i[:-1], rise_i[1:]):
        later = rise_q[(rise_q >= t0) & (rise_q < t1)]
        if later.size != 1:
            continue
        degrees = 360.0 * (later[0] - t0) / (t1 - t0)
        at.append(t0)
        lag.append(degrees - 360.0 if degrees > 180.0 else degrees)
    if len(lag) < 2:
        raise waves.MeasureError("I and Q edges do not interleave")
    return np.array(at), np.array(lag)


def settle_time(at, lag, target=90.0, tolerance=TOLERANCE):
    """Time after which every cycle's lag stays within target +- tolerance.

    Returns None when the last cycle is still outside the band.
    """
    outside = np.nonzero(np.abs(lag - target) > tolerance)[0]
    if outside.size == 0:
        return at[0]
    if outside[-1] == lag.size - 1:
        return None
    return at[outside[-1] + 1]


def mean_frequency(time, value, start, stop, level=0.0):
    edges = waves.crossings(time, value, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 21:
        raise waves.MeasureError(f"only {edges.size} edges in the frequency window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def fundamental_lag(time, drive, driven, start, stop):
    """Lag (deg) and gain of driven behind drive at drive's own frequency.

    Both are projected on one complex exponential over whole cycles of drive.
    """
    level = float(np.mean(drive[(time >= start) & (time <= stop)]))
    frequency = mean_frequency(time, drive, start, stop, level)
    edges = waves.crossings(time, drive, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise waves.MeasureError("too few cycles for the lag")
    keep = (time >= edges[0]) & (time <= edges[-1])
    t = time[keep]
    phasor = np.exp(-2j * math.pi * frequency * t)
    weights = np.gradient(t)
    a = np.sum((drive[keep] - np.mean(drive[keep])) * phasor * weights)
    b = np.sum((driven[keep] - np.mean(driven[keep])) * phasor * weights)
    lag = math.degrees(np.angle(a / b))
    return (lag + 180.0) % 360.0 - 180.0, abs(b) / abs(a)


# -----------------------------------------------------------------------------
# simulation
# -----------------------------------------------------------------------------
def deck(name, q_phase_deg, i_kick, q_kick, quiet_q=False, detune=0.0, stop=STOP):
    """Bench at band 16, VTUNE 0.85 V, kicks placed for a Q lag of q_phase_deg."""
    t_q = KICK_AT + PERIOD * (q_phase_deg / 360.0)
    t_i = KICK_AT
    if t_q < 0.1e-9:
        t_i, t_q = t_i + PERIOD, t_q + PERIOD
    extra = "Rquiet qp qn 0.1\n" if quiet_q else ""
    if detune:
        extra += f"Cdetp qp 0 {detune:.4g}\nCdetn qn 0 {detune:.4g}\n"
    return f"""qvco_modes : {name}
.include header.spice
.include cells.spice

* supplies and bias currents
Vdd   vdd 0 {{vdd}}
Ivco  vdd ivco 100u
Icml  vdd icml 200u
Vpd   pdsrc 0 0
Rpd   pdsrc pd 1k

* band 16 and VTUNE 0.85 V through their source resistances
Vb4   bsrc4 0 {{vdd}}
Vb0   bsrc0 0 0
Rb4   bsrc4 b4 1k
Rb3   bsrc0 b3 1k
Rb2   bsrc0 b2 1k
Rb1   bsrc0 b1 1k
Rb0   bsrc0 b0 1k
Vtune tsrc 0 0.85
Rtune tsrc vtune 800
Ctune vtune 0 0.5p

* oscillator, coils, buffers, divider and twin
Xqvco vdd 0 ip in qp qn vtune b4 b3 b2 b1 b0 ivco pd qvco
Xli   ip in 0 coil
Xlq   qp qn 0 coil
Xbip  vdd 0 ip loip pd buf
Xbin  vdd 0 in loin pd buf
Xbqp  vdd 0 qp loqp pd buf
Xbqn  vdd 0 qn loqn pd buf
Cloip loip 0 30f
Cloin loin 0 30f
Cloqp loqp 0 30f
Cloqn loqn 0 30f
Xdiv  vdd 0 ip in d2ip d2in d2qp d2qn icml pd div2
Xtwin vdd 0 qp qn t2ip t2in t2qp t2qn icml pd div2
Xc2c  vdd 0 d2ip ck2g pd buf
Cck2g ck2g 0 15f
{extra}
* start state: one kick a tank
Iki   in ip PULSE(0 {i_kick:.4g} {t_i:.5g} 20p 20p 40p 1)
Ikq   qn qp PULSE(0 {q_kick:.4g} {t_q:.5g} 20p 20p 40p 1)

.options method=trap
.save v(ip) v(in) v(qp) v(qn) v(xqvco.wip)
.tran 4p {stop * 1e9:g}n 0 4p
.control
run
wrdata wave.txt v(ip)-v(in) v(qp)-v(qn) v(qp) v(xqvco.wip)
.endc
.end
"""


def simulate(folder, header, netlist, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    run(folder, text, outputs=["wave.txt"])
    time, signals = waves.read_wrdata(folder / "wave.txt", SIGNALS)
    return time, signals


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--starts", type=int, default=5, help="random starts besides the wrong mode")
    parser.add_argument("--seed", type=int, default=4001, help="seed of the start list")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--mismatch-seed", default=os.environ.get("SEED", ""),
                        help="mismatch sample of the kit (default: $SEED, none)")
    args = parser.parse_args()

    folder = ROOT / "build" / "bench" / "qvco_modes" / args.corner
    try:
        header = kit_header(args.corner, args.mismatch_seed)
        netlist = cells(CELLS)
    except SpiceError as error:
        print(f"qvco_modes.py: {error}", file=sys.stderr)
        return 1
    generator = np.random.default_rng(args.seed)
    starts = [("wrong", -90.0, 2e-3, 2e-3)]
    for k in range(args.starts):
        phase = float(generator.uniform(-180.0, 180.0))
        i_kick, q_kick = generator.uniform(0.5e-3, 3e-3, size=2)
        starts.append((f"start{k + 1}", phase, float(i_kick), float(q_kick)))

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        for name, phase, i_kick, q_kick in starts:
            jobs[name] = pool.submit(simulate, folder / name, header, netlist,
                                     deck(name, phase, i_kick, q_kick))
        for name, quiet, detune in (("coupled", False, 0.0), ("quiet_q", True, 0.0),
                                    ("detuned", False, DETUNE * NODE_C)):
            jobs[name] = pool.submit(simulate, folder / name, header, netlist,
                                     deck(name, 90.0, 2e-3, 0.0 if quiet else 2e-3,
                                          quiet_q=quiet, detune=detune, stop=70e-9))
        results = {}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (SpiceError, waves.MeasureError, OSError) as error:
                print(f"qvco_modes.py: {name}: {error}", file=sys.stderr)
                return 1

    failed = False
    worst_settle, worst_error = 0.0, 0.0
    try:
        for name, phase, i_kick, q_kick in starts:
            time, signals = results[name]
            at, lag = q_lag(time, signals["vi"], signals["vq"])
            settle = settle_time(at, lag)
            final = float(np.mean(lag[at > at[-1] - 10e-9]))
            start_lag = float(lag[at > 3e-9][0])
            print(f"{name}_start_lag_deg = {start_lag:.1f}")
            print(f"{name}_phase_deg = {final:.2f}")
            if settle is None or settle > SETTLE_LIMIT:
                failed = True
                print(f"{name}: not within 90 +- {TOLERANCE:g} deg by {STOP * 1e9:g} ns "
                      f"(kick phase {phase:.1f} deg, kicks {i_kick * 1e3:.2f}/{q_kick * 1e3:.2f} mA)",
                      file=sys.stderr)
                continue
            print(f"{name}_settle_ns = {settle * 1e9:.1f}")
            worst_settle = max(worst_settle, settle)
            worst_error = max(worst_error, abs(final - 90.0))

        # coupling strength and lag
        t_c, coupled = results["coupled"]
        t_q, quiet = results["quiet_q"]
        f_coupled = mean_frequency(t_c, coupled["vi"], 50e-9, 70e-9)
        f_free = mean_frequency(t_q, quiet["vi"], 50e-9, 70e-9)
        offset = (f_coupled - f_free) / f_free
        m = 2 * COIL_Q * offset
        phi, gain = fundamental_lag(t_c, coupled["qp"], coupled["well"], 50e-9, 70e-9)
        print(f"coupled_offset_mhz = {(f_coupled - f_free) / 1e6:.2f}")
        print(f"coupling_m = {m:.4f}")
        print(f"coupling_lag_deg = {phi:.1f}")
        print(f"well_swing_ratio = {gain:.3f}")
        print(f"lag_margin = {math.sin(math.radians(phi)) / (4 * abs(m)) if m else float('inf'):.2f}")

        # detuning sensitivity
        t_d, detuned = results["detuned"]
        at_c, lag_c = q_lag(t_c, coupled["vi"], coupled["vq"])
        at_d, lag_d = q_lag(t_d, detuned["vi"], detuned["vq"])
        nominal = float(np.mean(lag_c[at_c > at_c[-1] - 10e-9]))
        moved = float(np.mean(lag_d[at_d > at_d[-1] - 10e-9]))
        print(f"detune_error_deg = {moved - nominal:.3f}")
        print(f"detune_deg_per_pct = {(moved - nominal) / (DETUNE * 100):.2f}")
    except waves.MeasureError as error:
        print(f"qvco_modes.py: {error}", file=sys.stderr)
        return 1
    if failed:
        return 1
    print(f"settle_max_ns = {worst_settle * 1e9:.1f}")
    print(f"phase_error_max_deg = {worst_error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
