#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# tuning.py : loaded QVCO tuning curves over all 32 bands
# -----------------------------------------------------------------------------
"""Every bank code in one transient, at both ends of the VTUNE range.

After one start-up the bank steps through all 32 codes in Gray order at
VTUNE = 0.40 V, VTUNE steps to 1.30 V, and the bank steps back through them
in reverse order. Each code change toggles one bit, and the hold after it
follows that bit's bias time constant and direction. Frequency is counted
from IP-IN at the end of each hold, and the count must show no drift between
its halves.

As a command it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP from the environment and prints
f_low_ghz, f_high_ghz and overlap_min; the curves go to
SIGNOFF_DIR/tuning_curves.csv and every count to SIGNOFF_DIR/settling.csv.
TUNING_WORKERS (default 1) splits the transient into that many chunks.

As a module, curves(env, work, codes, levels, workers) returns the loaded
qvco's frequency for any codes at any VTUNE levels.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from spice import SpiceError, cpu_minutes, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
MODEL_ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP", "SIGNOFF_CORNER")

# schedule
LEVELS = (0.40, 1.30)       # the ends of the VTUNE range
BANDS = 32
BITS = 5
START = 40e-9               # start-up from the DC point: amplitude, wells, bank bias nodes
RETUNE = 25e-9              # after a VTUNE step: varactor gates through 5k and 1.4 pF
# After a bank bit toggles, its switch nodes move through two 38k resistors
# (the largest bit's nodes carry about 0.6 pF). A switch turning on conducts
# only once its nodes fall from VDD to below VDD - Vth, and its resistance
# settles with them, so it takes about twice as long as one turning off.
# Sized at ss_hot, the slowest corner, for counts within about 0.03%.
SETTLE_ON = (6e-9, 10e-9, 18e-9, 36e-9, 70e-9)
SETTLE_OFF = (4e-9, 6e-9, 10e-9, 20e-9, 40e-9)
COUNT = 4e-9                # 13 cycles at 3.3 GHz
EDGE = 100e-12
STEP = 4e-12                # at least 55 points a cycle up to 4.5 GHz

# the qvco with every load it has in the top level
LOADED_QVCO = (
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
)

# measurement
MIN_CYCLES = 12
DRIFT = 2e-4                # largest change between the halves of a count
PROBES = ("i0a", "i1a", "i2a", "i3a", "i4a", "vgip", "vti")


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def frequency(time, diff, start, stop, min_cycles=MIN_CYCLES):
    """Mean frequency over an even number of whole cycles of diff in [start, stop].

    Cycles are taken between rising zero crossings. An even count cancels
    the divider's alternate-cycle load.
    """
    edges = waves.crossings(time, diff, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = (edges.size - 1) // 2 * 2
    if cycles < min_cycles:
        raise waves.MeasureError(
            f"{max(edges.size - 1, 0)} cycles in {start * 1e9:.2f}..{stop * 1e9:.2f} ns, "
            f"need {min_cycles}")
    return cycles / (edges[cycles] - edges[0])


def counted_frequency(time, diff, start, stop):
    """Frequency over [start, stop] and its relative change from the first half to the second."""
    middle = 0.5 * (start + stop)
    first = frequency(time, diff, start, middle, MIN_CYCLES // 3)
    second = frequency(time, diff, middle, stop, MIN_CYCLES // 3)
    return frequency(time, diff, start, stop), (second - first) / first


def unsettled(table, levels, drift=DRIFT):
    """Counts whose frequency moved by more than drift between their halves."""
    return [f"code {code} at {levels[index]:.2f} V moved {change * 100:+.4f}%"
            for (index, code), (_, change, _, _) in sorted(table.items())
            if not abs(change) <= drift]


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

    curves maps each code to its list of frequencies over the VTUNE levels.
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
# schedule
# -----------------------------------------------------------------------------
def gray_rank(code):
    """Position of code in the reflected Gray sequence."""
    rank = 0
    while code:
        rank ^= code
        code >>= 1
    return rank


def sweep(codes, levels):
    """(level index, code) in the order counted: codes in Gray order, reversed each level."""
    order = sorted(set(codes), key=gray_rank)
    points = []
    for index in range(len(levels)):
        points += [(index, code) for code in (order if index % 2 == 0 else order[::-1])]
    return points


def split(points, chunks):
    """points cut into at most chunks contiguous pieces of near-equal length."""
    chunks = max(1, min(chunks, len(points)))
    bounds = np.linspace(0, len(points), chunks + 1).round().astype(int)
    return [points[a:b] for a, b in zip(bounds[:-1], bounds[1:])]


def hold(previous, point, start=START):
    """Settling time before counting point after previous."""
    if previous is None:
        return start
    changed = previous[1] ^ point[1]
    wait = max([(SETTLE_ON if point[1] >> bit & 1 else SETTLE_OFF)[bit]
                for bit in range(BITS) if changed >> bit & 1], default=0.0)
    if previous[0] != point[0]:
        wait = max(wait, RETUNE)
    return wait


def timeline(points, first=START):
    """Count windows [(start, stop)], the change times of each point, and the stop time.

    first is the start-up before the first count.
    """
    windows, changes, t, previous = [], [], 0.0, None
    for point in points:
        changes.append(t)
        start = t + hold(previous, point, first)
        windows.append((start, start + COUNT))
        t, previous = start + COUNT, point
    return windows, changes, t


def pwl(changes, values):
    """PWL text of a waveform that steps to each value at its change time."""
    pairs = [(0.0, values[0])]
    for t, value in zip(changes[1:], values[1:]):
        if value != pairs[-1][1]:
            pairs += [(t, pairs[-1][1]), (t + EDGE, value)]
    return " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in pairs)


# -----------------------------------------------------------------------------
# simulation
# -----------------------------------------------------------------------------
def bias_sources(currents):
    """The bias block's outputs as the currents it delivers (bias_currents).

    The tuning decks carry no bias block: its 115 transistors took over a
    third of each time step, and with its outputs as ideal sources at its
    own operating-point currents the 32 counts of the model bench at tt on
    the sign-off netlists moved by 1.8 kHz at most (doc/failures.md).
    """
    return [f"Iivco vdd ivco {currents['ivco']:.6e}",
            f"Iicml vdd icml {currents['icml']:.6e}"]


def bias_deck(env):
    """Operating point of the bias block driving the loaded qvco, ammeters on its outputs."""
    vdd = float(env["SIGNOFF_VDD"])
    return "\n".join([
        "tuning, the bias block's output currents",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'coil.sp'}",
        f".temp {env['SIGNOFF_TEMP']}",
        "",
        "* supply and the bias block, its pump output into a diode like the pump's",
        f"Vdd   vdd 0 {vdd}",
        f"Vpdn  pdn 0 {vdd}",
        "Xbias vdd 0 pdn ivco_b icml_b icp ibuf vcala vcalm vcalb bias",
        "Xicp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Vmivco ivco_b ivco 0",
        "Vmicml icml_b icml 0",
        "Vpd   pd 0 0",
        *[f"Rb{bit}   b{bit} 0 1k" for bit in range(BITS)],
        "Vtune vtune 0 0.85",
        *LOADED_QVCO,
        ".control",
        "op",
        "let ivco = vmivco#branch",
        "let icml = vmicml#branch",
        'echo "ivco = $&ivco"',
        'echo "icml = $&icml"',
        ".endc",
        ".end",
    ]) + "\n"


def bias_currents(env, folder):
    """{ivco, icml}: the currents the bias block delivers into the loaded qvco (A)."""
    figures = run(folder, bias_deck(env)).figures()
    currents = {name: figures.get(name) for name in ("ivco", "icml")}
    bad = [name for name, value in currents.items() if value is None or not value > 0]
    if bad:
        raise SpiceError(f"{folder}: no positive bias current for {', '.join(bad)}: {currents}")
    return currents


def deck(env, points, levels, start=START, currents=None):
    """The loaded qvco deck that counts points [(level index, code)] in order.

    currents are the bias block's output currents (bias_currents).
    """
    if currents is None:
        raise SpiceError("tuning deck: no bias currents")
    windows, changes, stop = timeline(points, start)
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"tuning, {len(points)} counts",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'coil.sp'}",
        f".temp {env['SIGNOFF_TEMP']}",
        "",
        "* supply; the bias block's currents at this corner (bias_currents)",
        f"Vdd   vdd 0 {vdd}",
        *bias_sources(currents),
        "Vpd   pdsrc 0 0",
        "Rpd   pdsrc pd 1k",
        "",
        "* band code through the control logic's output resistance",
    ]
    for bit in range(BITS - 1, -1, -1):
        values = [vdd * (code >> bit & 1) for _, code in points]
        lines += [f"Vb{bit}   bsrc{bit} 0 PWL({pwl(changes, values)})",
                  f"Rb{bit}   bsrc{bit} b{bit} 1k"]
    volts = [levels[index] for index, _ in points]
    lines += [
        "",
        "* VTUNE through the filter's R3 and C3",
        f"Vtune tsrc 0 PWL({pwl(changes, volts)})",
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
        ".save v(ip) v(in) " + " ".join(f"v(xqvco.{node})" for node in PROBES),
        f".tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p",
        ".control",
        "set wr_singlescale",
        "run",
        "rusage time",
        "wrdata wave.txt v(ip)-v(in) " + " ".join(f"v(xqvco.{node})" for node in PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", windows


def read_wave(path, names):
    """Columns of a single-scale wrdata file: time, then one column a name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise waves.MeasureError(f"{path}: unreadable waveform file: {error}") from None
    if data.shape[1] != 1 + len(names):
        raise waves.MeasureError(f"{path}: {data.shape[1]} columns, expected {1 + len(names)}")
    if data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise waves.MeasureError(f"{path}: too few or non-finite samples")
    # ngspice repeats the time of a breakpoint; keep the later sample
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise waves.MeasureError(f"{path}: time runs backwards")
    data = data[np.append(step > 0, True)]
    return data[:, 0], {name: data[:, 1 + k] for k, name in enumerate(names)}


def node_drift(time, value, start, stop):
    """Change of a node's mean between the halves of [start, stop], in volts."""
    middle = 0.5 * (start + stop)
    first = value[(time >= start) & (time < middle)]
    second = value[(time >= middle) & (time < stop)]
    if first.size == 0 or second.size == 0:
        raise waves.MeasureError(f"no samples in {start * 1e9:.2f}..{stop * 1e9:.2f} ns")
    return second.mean() - first.mean()


def run_chunk(env, folder, points, levels, start=START, currents=None):
    """Counts of one chunk: [(level index, code, Hz, drift, worst node drift V, node)]."""
    text, windows = deck(env, points, levels, start, currents)
    result = run(folder, text, outputs=["wave.txt"])
    time, columns = read_wave(folder / "wave.txt", ("diff",) + PROBES)
    counts = []
    for (index, code), (start, stop) in zip(points, windows):
        try:
            f, change = counted_frequency(time, columns["diff"], start, stop)
        except waves.MeasureError as error:
            raise waves.MeasureError(f"code {code} at {levels[index]:.2f} V: {error}") from None
        drifts = {node: node_drift(time, columns[node], start, stop) for node in PROBES}
        worst = max(drifts, key=lambda node: abs(drifts[node]))
        counts.append((index, code, f, change, drifts[worst], worst))
    return counts, result


def curves(env, work, codes, levels, workers=1, start=START):
    """{code: [Hz at each level]} of the loaded qvco at env's corner.

    env holds SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP and
    SIGNOFF_CORNER; work is a folder of the caller's. The sweep is cut into
    `workers` transients run at once, each counting its first point start
    after the DC point. Raises SpiceError when a simulation fails and
    waves.MeasureError when a count is short or unsettled.
    """
    table, _ = sweep_counts(env, work, codes, levels, workers, start)
    moved = unsettled(table, levels)
    if moved:
        raise waves.MeasureError("counts not settled: " + "; ".join(moved))
    return {code: [table[index, code][0] for index in range(len(levels))]
            for code in sorted(set(codes))}


def sweep_counts(env, work, codes, levels, workers=1, start=START):
    """Every count of the sweep by (level index, code), and the CPU seconds."""
    missing = [name for name in MODEL_ENVIRONMENT if not env.get(name)]
    if missing:
        raise SpiceError(f"tuning: no {', '.join(missing)} in env")
    if not codes or not levels:
        raise SpiceError("tuning: no codes or no levels to count")
    work = Path(work)
    currents = bias_currents(env, work / "bias_op")
    chunks = split(sweep(codes, levels), workers)
    table, cpu = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        jobs = [pool.submit(run_chunk, env, work / f"chunk{k:02d}", chunk, levels, start,
                            currents)
                for k, chunk in enumerate(chunks)]
        for job in jobs:
            counts, result = job.result()
            cpu += result.analysis_s or float("nan")
            for index, code, f, change, drift, node in counts:
                table[index, code] = (f, change, drift, node)
    return table, cpu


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
    workers = int(os.environ.get("TUNING_WORKERS", "1"))

    try:
        table, cpu = sweep_counts(env, work, range(BANDS), LEVELS, workers)
    except (SpiceError, waves.MeasureError, OSError) as error:
        print(f"tuning.py: {error}", file=sys.stderr)
        return 1
    curves_hz = {code: [table[index, code][0] for index in range(len(LEVELS))]
                 for code in range(BANDS)}

    with open(work / "tuning_curves.csv", "w") as csv:
        csv.write("code,vtune_v,f_ghz\n")
        for code in range(BANDS):
            for level, f in zip(LEVELS, curves_hz[code]):
                csv.write(f"{code},{level:.2f},{f / 1e9:.5f}\n")
    with open(work / "settling.csv", "w") as csv:
        csv.write("code,vtune_v,f_ghz,f_change_ppm,node_change_mv,node\n")
        for (index, code), (f, change, drift, node) in sorted(table.items()):
            csv.write(f"{code},{LEVELS[index]:.2f},{f / 1e9:.5f},{change * 1e6:.1f},"
                      f"{drift * 1e3:.2f},{node}\n")

    try:
        f_low, f_high, overlap = tuning_figures(curves_hz)
    except waves.MeasureError as error:
        print(f"tuning.py: {error}", file=sys.stderr)
        return 1
    print(f"tuning.py: ngspice analysis {cpu:.0f} s in "
          f"{len(split(sweep(range(BANDS), LEVELS), workers))} transient(s)", file=sys.stderr)
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min = {overlap:.4f}")
    # A count that has not settled is a figure of its own, judged by the
    # configuration's tuning_settled row, so that the band figures of a design
    # too slow to settle are still shown and still judged.
    moved = unsettled(table, LEVELS)
    if moved:
        print(f"tuning.py: {len(moved)} counts not settled (more than {DRIFT * 100:.3f}% "
              "between the halves of a count):\n  " + "\n  ".join(moved), file=sys.stderr)
    print(f"unsettled_counts = {len(moved)}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
