#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# tuning.py : loaded QVCO tuning curves over all 32 bands
# -----------------------------------------------------------------------------
"""One transient a band, VTUNE stepped 0.40 to 1.30 V, frequency from IP-IN.

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
SIGNOFF_VDD and SIGNOFF_TEMP from the environment and prints f_low_ghz,
f_high_ghz and overlap_min. The curves go to SIGNOFF_DIR/tuning_curves.csv.
"""

import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# staircase
LEVELS = (0.40, 0.58, 0.76, 0.94, 1.12, 1.30)
FIRST_HOLD = 24e-9      # start-up, well and varactor-gate bias settling
HOLD = 17e-9            # each later level
COUNT = 12.5e-9         # counted at the end of each level: 43 cycles at 3.5 GHz
MIN_CYCLES = 40
STEP = 4e-12            # at least 55 points a cycle up to 4.5 GHz
RAMP = 100e-12
BANDS = 32


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def frequency(time, diff, start, stop, min_cycles=MIN_CYCLES):
    """Mean frequency from the rising zero crossings of diff in [start, stop]."""
    edges = waves.crossings(time, diff, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < min_cycles + 1:
        raise waves.MeasureError(
            f"{edges.size} rising crossings in {start * 1e9:.1f}..{stop * 1e9:.1f} ns, "
            f"need {min_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_overlap(low_band, high_band):
    """Overlap of two (f_min, f_max) ranges as a share of the narrower one.

    Negative when the ranges leave a gap.
    """
    (a_lo, a_hi), (b_lo, b_hi) = low_band, high_band
    widths = (a_hi - a_lo, b_hi - b_lo)
    if not all(np.isfinite((a_lo, a_hi, b_lo, b_hi))) or min(widths) <= 0:
        raise waves.MeasureError(f"band without a positive width: {low_band}, {high_band}")
    return (min(a_hi, b_hi) - max(a_lo, b_lo)) / min(widths)


def tuning_figures(curves, bands=BANDS):
    """f_low, f_high (Hz) and the least overlap of adjacent codes' ranges.

    curves maps each code to its list of frequencies over the staircase.
    """
    missing = [code for code in range(bands) if code not in curves]
    if missing:
        raise waves.MeasureError(f"no curve for codes {missing}")
    ranges = {}
    for code in range(bands):
        f = np.asarray(curves[code], dtype=float)
        if f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise waves.MeasureError(f"code {code}: bad curve {curves[code]}")
        ranges[code] = (f.min(), f.max())
    f_low = min(lo for lo, _ in ranges.values())
    f_high = max(hi for _, hi in ranges.values())
    overlap = min(band_overlap(ranges[code], ranges[code + 1]) for code in range(bands - 1))
    return f_low, f_high, overlap


# -----------------------------------------------------------------------------
# simulation
# -----------------------------------------------------------------------------
def level_windows():
    """(start, stop) of each level's counting window."""
    windows, end = [], 0.0
    for k, _ in enumerate(LEVELS):
        end += FIRST_HOLD if k == 0 else HOLD
        windows.append((end - COUNT, end))
    return windows


def staircase():
    points, t = [(0.0, LEVELS[0])], FIRST_HOLD
    for level in LEVELS[1:]:
        points += [(t, points[-1][1]), (t + RAMP, level)]
        t += HOLD
    return " ".join(f"{time * 1e9:.3f}n {volts:.3f}" for time, volts in points), t


def deck(code, env):
    pwl, stop = staircase()
    bits = [(code >> bit) & 1 for bit in range(5)]
    lines = [
        f"tuning, band {code}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'coil.sp'}",
        f".temp {env['SIGNOFF_TEMP']}",
        "",
        "* supply and the bias block, its pump output into a diode like the pump's",
        f"Vdd   vdd 0 {env['SIGNOFF_VDD']}",
        "Vpdn  pdn 0 {0}".format(env['SIGNOFF_VDD']),
        "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
        "Xicp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Vpd   pdsrc 0 0",
        "Rpd   pdsrc pd 1k",
        "",
        "* band code through the control logic's output resistance",
    ]
    for bit in range(4, -1, -1):
        level = env["SIGNOFF_VDD"] if bits[bit] else "0"
        lines += [f"Vb{bit}   bsrc{bit} 0 {level}", f"Rb{bit}   bsrc{bit} b{bit} 1k"]
    lines += [
        "",
        "* VTUNE staircase through the filter's R3 and C3",
        f"Vtune tsrc 0 PWL({pwl})",
        "Rtune tsrc vtune 500",
        "Ctune vtune 0 0.5p",
        "",
        "* oscillator, coils, buffers on 30 fF, divider and its twin",
        "Xqvco vdd 0 ip in qp qn vtune b4 b3 b2 b1 b0 ivco pd qvco",
        "Xli   ip in 0 coil",
        "Xlq   qp qn 0 coil",
        "Xbip  vdd 0 ip loip pd buf",
        "Xbin  vdd 0 in loin pd buf",
        "Xbqp  vdd 0 qp loqp pd buf",
        "Xbqn  vdd 0 qn loqn pd buf",
        "Cloip loip 0 30f",
        "Cloin loin 0 30f",
        "Cloqp loqp 0 30f",
        "Cloqn loqn 0 30f",
        "Xdiv  vdd 0 ip in d2ip d2in d2qp d2qn icml pd div2",
        "Xtwin vdd 0 qp qn t2ip t2in t2qp t2qn icml pd div2",
        "Xc2c  vdd 0 d2ip ck2g pd buf",
        "Cck2g ck2g 0 15f",
        "",
        "* start kick into the I tank",
        "Ikick in ip PULSE(0 2m 0.2n 20p 20p 60p 1)",
        "",
        ".options method=trap",
        ".save v(ip) v(in)",
        f".tran {STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {STEP * 1e12:g}p",
        ".control",
        "set wr_singlescale",
        "run",
        "let diff = v(ip) - v(in)",
        "wrdata wave.txt diff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_band(code, env, work):
    folder = work / f"band{code:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck(code, env))
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "Timestep too small" in text or "aborted" in text:
        raise RuntimeError(f"band {code}: ngspice failed, see {folder / 'run.log'}")
    data = np.loadtxt(wave, ndmin=2) if wave.exists() else None
    if data is None or data.shape[1] != 2:
        raise RuntimeError(f"band {code}: no waveform in {wave}")
    time, diff = data[:, 0], data[:, 1]
    try:
        return [frequency(time, diff, start, stop) for start, stop in level_windows()]
    except waves.MeasureError as error:
        raise RuntimeError(f"band {code}: {error}") from None


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"tuning.py: set {', '.join(missing)} (see the file's docstring)", file=sys.stderr)
        return 2
    env = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            print(f"tuning.py: {name}={env[name]} is not a file", file=sys.stderr)
            return 2
        env[name] = str(Path(env[name]).resolve())
    work = Path(env["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    workers = int(os.environ.get("TUNING_WORKERS", "3"))

    curves, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(run_band, code, env, work): code for code in range(BANDS)}
        for job in concurrent.futures.as_completed(jobs):
            code = jobs[job]
            try:
                curves[code] = job.result()
            except (RuntimeError, OSError, ValueError) as error:
                failures.append(str(error))
    if failures:
        print("tuning.py: " + "\n  ".join(sorted(failures)), file=sys.stderr)
        return 1

    with open(work / "tuning_curves.csv", "w") as csv:
        csv.write("code,vtune_v,f_ghz\n")
        for code in range(BANDS):
            for level, f in zip(LEVELS, curves[code]):
                csv.write(f"{code},{level:.2f},{f / 1e9:.5f}\n")

    try:
        f_low, f_high, overlap = tuning_figures(curves)
    except waves.MeasureError as error:
        print(f"tuning.py: {error}", file=sys.stderr)
        return 1
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min = {overlap:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
