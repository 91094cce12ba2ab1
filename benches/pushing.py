#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pushing.py : supply pushing of the loaded QVCO on its bias block
# -----------------------------------------------------------------------------
"""Frequency against supply at one corner, on transistors.

The loaded qvco (coils, four buffers on 30 fF, div2, its twin and c2c) with
its tail current from the bias block, band 16, VTUNE held at 0.85 V through
the filter's R3 and C3. One transient a supply, at the corner's VDD and
50 mV either side of it; every block sits on that one supply. Each run
starts from its DC point and counts IP-IN over whole cycles from START to
START + COUNT.

The tank settles after its start with a time constant near 30 ns (wells,
varactor gates and the tail gate), and the pushing with it: the secant over
the count's second half must agree with the first half's within SETTLE.

pushing_mhz_per_v is the secant over the 100 mV; the two half secants are
printed beside it. supply_tone_*_mv is the supply tone that would give a
SPUR_DBC sideband at that offset with no help from the loop (narrowband FM,
sideband K_push A / (2 f_m) of the carrier).

As a command it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP from the environment; with
--corner NAME it runs at a kit_header corner instead, in build/pushing/NAME
or --out. PUSHING_WORKERS (default 1) runs that many transients at once.
"""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import waves  # noqa: E402
from spice import SpiceError, cpu_minutes, run  # noqa: E402
from tuning import LOADED_QVCO, frequency, read_wave  # noqa: E402

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
CELLS = ("qvco", "bias", "buf", "div2")

BAND = 16
VTUNE = 0.85
SPAN = 0.05                 # supply either side of the corner's VDD (V)
START = 80e-9               # start-up, tail gate, wells and bank bias nodes
COUNT = 16e-9               # about 64 cycles
STEP = 4e-12                # at least 55 points a cycle up to 4.5 GHz
SETTLE = 0.02               # pushing of the count's halves, relative difference
SPUR_DBC = -42.0
TONES = (125e6, 10e6)       # the reference, and an offset just outside the loop


class PushingError(RuntimeError):
    """A pushing figure that could not be made."""


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def supplies(vdd, span=SPAN):
    """The three supplies of a corner: VDD - span, VDD, VDD + span."""
    if not (math.isfinite(vdd) and vdd > 0 and 0 < span < vdd):
        raise PushingError(f"bad supply {vdd} or span {span}")
    return (vdd - span, vdd, vdd + span)


def pushing(volts, hertz):
    """Secant and half secants of frequency against supply (Hz/V).

    volts and hertz are equal-length sequences of three, volts rising.
    Returns (whole, low half, high half).
    """
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.shape != (3,) or hertz.shape != (3,):
        raise PushingError(f"three supplies and three frequencies needed, got "
                           f"{volts.size} and {hertz.size}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz)) and np.all(hertz > 0)):
        raise PushingError(f"non-finite or non-positive input: {volts}, {hertz}")
    if not np.all(np.diff(volts) > 0):
        raise PushingError(f"supplies must rise: {volts}")
    slopes = np.diff(hertz) / np.diff(volts)
    whole = (hertz[2] - hertz[0]) / (volts[2] - volts[0])
    return float(whole), float(slopes[0]), float(slopes[1])


def tone_limit(push_hz_per_v, f_mod, dbc=SPUR_DBC):
    """Supply tone amplitude (V) at f_mod whose FM sideband is dbc below the carrier.

    A tone A sin(2 pi f_m t) moves the frequency by K A, a modulation index
    beta = K A / f_m, and each first sideband is beta / 2 of the carrier.
    """
    if not (math.isfinite(push_hz_per_v) and push_hz_per_v != 0 and f_mod > 0
            and math.isfinite(dbc)):
        raise PushingError(f"bad pushing {push_hz_per_v} or offset {f_mod}")
    return 2.0 * f_mod * 10 ** (dbc / 20.0) / abs(push_hz_per_v)


def noise_limit(push_hz_per_v, f_carrier, jitter_s, f_loop, f_low, f_high):
    """White supply noise density (V/sqrt(Hz)) that gives jitter_s rms from f_low to f_high.

    The supply noise S_v becomes frequency noise K^2 S_v and phase noise
    K^2 S_v / f^2 (one-sided); the loop removes it below f_loop as a
    first-order high pass, f^2 / (f^2 + f_loop^2). Integrated:
    sigma_phi^2 = K^2 S_v (atan(f_high/f_loop) - atan(f_low/f_loop)) / f_loop,
    and jitter = sigma_phi / (2 pi f_carrier).
    """
    values = (push_hz_per_v, f_carrier, jitter_s, f_loop, f_low, f_high)
    if not all(math.isfinite(v) for v in values) or push_hz_per_v == 0 \
            or min(f_carrier, jitter_s, f_loop, f_low) <= 0 or f_high <= f_low:
        raise PushingError(f"bad noise-limit input {values}")
    phase = 2 * math.pi * f_carrier * jitter_s
    band = (math.atan(f_high / f_loop) - math.atan(f_low / f_loop)) / f_loop
    return math.sqrt(phase ** 2 / (push_hz_per_v ** 2 * band))


def counted(time, diff, start=START, stop=START + COUNT):
    """Frequency over [start, stop] and over its first and second halves."""
    middle = 0.5 * (start + stop)
    whole = frequency(time, diff, start, stop)
    first = frequency(time, diff, start, middle, 4)
    second = frequency(time, diff, middle, stop, 4)
    return whole, first, second


def settled(first, second, limit=SETTLE):
    """Relative difference of the halves' pushing; raises past limit."""
    if not (math.isfinite(first) and math.isfinite(second) and first != 0):
        raise PushingError(f"bad half pushing {first}, {second}")
    change = (second - first) / first
    if not abs(change) <= limit:
        raise PushingError(f"pushing not settled: {first / 1e6:.2f} then "
                           f"{second / 1e6:.2f} MHz/V over the halves of the count")
    return change


# -----------------------------------------------------------------------------
# simulation
# -----------------------------------------------------------------------------
def deck(env, supply):
    """The loaded qvco on the bias block at one supply."""
    stop = START + COUNT + 0.5e-9
    lines = [
        f"pushing, {env['SIGNOFF_CORNER']} at {env['SIGNOFF_TEMP']} C, VDD {supply:.4f} V",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'coil.sp'}",
        f".temp {env['SIGNOFF_TEMP']}",
        "",
        "* one supply for every block, and the bias block, its pump output into a diode",
        f"Vdd   vdd 0 {supply:.4f}",
        f"Vpdn  pdn 0 {supply:.4f}",
        "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
        "Xicp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Vpd   pdsrc 0 0",
        "Rpd   pdsrc pd 1k",
        "",
        "* band code through the control logic's output resistance",
    ]
    for bit in range(4, -1, -1):
        level = supply if BAND >> bit & 1 else 0.0
        lines += [f"Vb{bit}   bsrc{bit} 0 {level:.4f}", f"Rb{bit}   bsrc{bit} b{bit} 1k"]
    lines += [
        "",
        "* VTUNE through the filter's R3 and C3",
        f"Vtune tsrc 0 {VTUNE:.4f}",
        "Rtune tsrc vtune 500",
        "Ctune vtune 0 0.5p",
        "",
        "* oscillator, coils, buffers on 30 fF, divider and its twin",
        *LOADED_QVCO,
        "",
        "* start kick into the I tank",
        "Ikick in ip PULSE(0 2m 0.2n 20p 20p 60p 1)",
        "",
        ".options method=trap",
        ".save v(ip) v(in)",
        f".tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p",
        ".control",
        "set wr_singlescale",
        "run",
        "rusage time",
        "wrdata wave.txt v(ip)-v(in)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_supply(env, folder, supply):
    """(Hz, Hz of the first half, Hz of the second, ngspice analysis s) at one supply."""
    result = run(folder, deck(env, supply), outputs=["wave.txt"])
    time, columns = read_wave(folder / "wave.txt", ("diff",))
    try:
        counts = counted(time, columns["diff"])
    except waves.MeasureError as error:
        raise PushingError(f"VDD {supply:.3f} V: {error}") from None
    return (*counts, result.analysis_s)


def measure(env, work, workers=1):
    """Supplies, frequencies (whole count, first half, second half) and CPU seconds."""
    missing = [name for name in ENVIRONMENT if name != "SIGNOFF_DIR" and not env.get(name)]
    if missing:
        raise PushingError(f"no {', '.join(missing)} in env")
    volts = supplies(float(env["SIGNOFF_VDD"]))
    work = Path(work)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = [pool.submit(run_supply, env, work / f"vdd{k}", v) for k, v in enumerate(volts)]
        counts = [job.result() for job in jobs]
    hertz = tuple([c[k] for c in counts] for k in range(3))
    cpu = sum(c[3] if c[3] is not None else float("nan") for c in counts)
    return volts, hertz, cpu


def corner_env(corner, work):
    """A SIGNOFF-like environment for a kit_header corner, written into work."""
    from spice import cells, kit_header
    work.mkdir(parents=True, exist_ok=True)
    header = kit_header(corner)
    (work / "header.spice").write_text(header)
    (work / "cells.spice").write_text(cells(CELLS))
    vdd = float(header.split(".param vdd=")[1].split()[0])
    temp = float(header.split(".temp")[1].split()[0])
    return {"SIGNOFF_HEADER": str(work / "header.spice"),
            "SIGNOFF_NETLIST": str(work / "cells.spice"),
            "SIGNOFF_DIR": str(work), "SIGNOFF_CORNER": corner,
            "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply pushing at one corner")
    parser.add_argument("--corner", help="kit_header corner (default: the SIGNOFF_* environment)")
    parser.add_argument("--out", help="work folder with --corner (default build/pushing/CORNER)")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            work = Path(args.out) if args.out else ROOT / "build" / "pushing" / args.corner
            env = corner_env(args.corner, work.resolve())
        else:
            missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
            if missing:
                print(f"pushing.py: set {', '.join(missing)} or give --corner", file=sys.stderr)
                return 2
            env = {name: os.environ[name] for name in ENVIRONMENT}
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                if not Path(env[name]).is_file():
                    print(f"pushing.py: {name}={env[name]} is not a file", file=sys.stderr)
                    return 2
                env[name] = str(Path(env[name]).resolve())
            work = Path(env["SIGNOFF_DIR"]).resolve()
            work.mkdir(parents=True, exist_ok=True)
        workers = int(os.environ.get("PUSHING_WORKERS", "1"))
        volts, (hertz, first, second), cpu = measure(env, work, workers)
        whole, low, high = pushing(volts, hertz)
        change = settled(pushing(volts, first)[0], pushing(volts, second)[0])
        tones = [tone_limit(whole, f_m) for f_m in TONES]
    except (PushingError, SpiceError, waves.MeasureError, OSError, ValueError) as error:
        print(f"pushing.py: {error}", file=sys.stderr)
        return 1
    print(f"pushing.py: {env['SIGNOFF_CORNER']}, band {BAND}, VTUNE {VTUNE} V, "
          f"ngspice analysis {cpu:.0f} s in 3 transients", file=sys.stderr)
    for k, (v, f, a, b) in enumerate(zip(volts, hertz, first, second)):
        print(f"vdd{k}_v = {v:.4f}")
        print(f"f{k}_ghz = {f / 1e9:.5f}")
        print(f"f{k}_change_ppm = {(b - a) / a * 1e6:.1f}")
    print(f"pushing_mhz_per_v = {whole / 1e6:.2f}")
    print(f"pushing_low_mhz_per_v = {low / 1e6:.2f}")
    print(f"pushing_high_mhz_per_v = {high / 1e6:.2f}")
    print(f"pushing_halves_change = {change:.4f}")
    for f_m, volts_tone in zip(TONES, tones):
        print(f"supply_tone_{f_m / 1e6:.0f}mhz_mv = {volts_tone * 1e3:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
