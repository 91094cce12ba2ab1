#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ckd_mismatch.py : cap16's capture edge against div16's taps, mismatch
# -----------------------------------------------------------------------------
"""Per mismatch seed at one corner (transistors, schematic): the delay of
cap16's ckd falling edge after CLK's falling edge, and the window in which
div16's state bits S3..S0 change after each CLK rising edge (first change,
last change), which the capture edge must stay clear of.

div16 runs from a 2 GHz clock through two inverters (as its bench drives it),
released early; cap16 sits on CLK and S3..S0 with its gate and REF idle.
Each seed is one run of the kit's mismatch models (MC_MM_SWITCH=1, .option
seed). Each delay is a phase within the cycle placed in (T/2, 3T/2], where
both lie at tt (cap16's header: ckd 520 ps, taps 397 to 503 ps). Writes tests/cases/ckd_mismatch_<corner>.txt (or --out): a header,
then one line a seed: seed t_ckd_ps t_first_ps t_settled_ps.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spice import SpiceError, cells, kit_header, run  # noqa: E402
import waves  # noqa: E402

T_CLK = 500e-12
SEEDS = tuple(range(1, 11))
T_STOP = 24e-9
MEASURE_FROM = 12e-9
NODES = ("clk", "xcap.ckd", "s0", "s1", "s2", "s3")

DECK = """ckd mismatch: div16 and cap16, seed {seed}
.include header.spice
.include cells.spice
Vdd    vdd 0 {{vdd}}
Vclk   clk_src 0 pulse(0 {{vdd}} 0.25n 40p 40p 210p 500p)
Rclk   clk_src clk_r 200
XD1p   clk_b clk_r vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XD1n   clk_b clk_r 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XD2p   clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XD2n   clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
Cclk   clk 0 10f
* RSTB high early, REL released early (as cap16 would after a wake)
Varm   arm_s 0 pwl(0 0 0.5n 0 0.55n {{vdd}})
Rarm   arm_s arm 1k
Vrel   rel_s 0 pwl(0 0 2.1n 0 2.15n {{vdd}})
Rrel   rel_s rel 1k
Rref   ref 0 1k
Rgate  gate 0 1k
Xdiv   vdd 0 clk arm rel s3 s2 s1 s0 fb div16
Xcap   vdd 0 clk gate ref arm s3 s2 s1 s0 gate2 k3 k2 k1 k0 relc cap16
Cfb    fb 0 15f
Crelc  relc 0 4f
Cg2    gate2 0 5f
Ck3    k3 0 3f
Ck2    k2 0 3f
Ck1    k1 0 3f
Ck0    k0 0 3f
.control
option method=trap
tran 5p {t_stop} 0 5p
wrdata waves.txt {vectors}
.endc
.end
"""


class MismatchError(RuntimeError):
    """A run whose edges give no delay or window."""


def unwrap(phases, t_clk=T_CLK):
    """Phases within a cycle, made contiguous around their circular mean and
    placed with that mean in (T/2, 3T/2]."""
    phases = np.asarray(phases, dtype=float) % t_clk
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases / t_clk)))
    centre = (angle / (2 * np.pi) * t_clk) % t_clk
    if centre <= t_clk / 2:
        centre += t_clk
    return centre + ((phases - centre + t_clk / 2) % t_clk) - t_clk / 2


def figures(t, v, vdd):
    """t_ckd, t_first, t_settled (s) from one run's waves at vdd."""
    level = vdd / 2
    keep = t > MEASURE_FROM
    clk_rise = waves.crossings(t, v["clk"], level)
    clk_fall = waves.crossings(t, v["clk"], level, rising=False)
    ckd_fall = waves.crossings(t, v["xcap.ckd"], level, rising=False)
    ckd_fall = ckd_fall[ckd_fall > MEASURE_FROM]
    if ckd_fall.size < 4 or clk_fall.size < 4:
        raise MismatchError("ckd or CLK is not running")
    # both delays pass T/2 and may pass T: each is taken as a phase within
    # the cycle, placed in (T/2, 3T/2] as cap16's header gives them at tt
    delays = unwrap([f - clk_fall[clk_fall < f][-1] for f in ckd_fall])
    changes = []
    for bit in ("s0", "s1", "s2", "s3"):
        for rising in (True, False):
            edges = waves.crossings(t[keep], v[bit][keep], level, rising)
            changes += [e - clk_rise[clk_rise < e][-1] for e in edges]
    if len(changes) < 8:
        raise MismatchError("the state bits do not move")
    changes = unwrap(changes)
    return float(np.median(delays)), float(np.min(changes)), float(np.max(changes))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ckd against div16's taps, mismatch seeds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else ROOT / "tests" / "cases" / f"ckd_mismatch_{args.corner}.txt"
    lines = []
    try:
        for seed in SEEDS:
            folder = ROOT / "build" / "ckd_mismatch" / args.corner / f"seed{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            header = kit_header(args.corner, str(seed))
            (folder / "header.spice").write_text(header)
            (folder / "cells.spice").write_text(cells(["div16", "cap16"]))
            vdd = float(header.split(".param vdd=")[1].split()[0])
            text = DECK.format(seed=seed, t_stop=f"{T_STOP:.3e}",
                               vectors=" ".join(f"v({n})" for n in NODES))
            run(folder, text, outputs=["waves.txt"])
            t, v = waves.read_wrdata(folder / "waves.txt", list(NODES))
            ckd, first, settled = figures(t, v, vdd)
            lines.append(f"{seed} {ckd * 1e12:.1f} {first * 1e12:.1f} {settled * 1e12:.1f}")
            print(lines[-1], flush=True)
    except (SpiceError, MismatchError, waves.MeasureError, OSError) as error:
        print(f"ckd_mismatch.py: {error}", file=sys.stderr)
        return 1
    out.write_text(
        f"# ckd against div16's taps under mismatch, {args.corner}, transistors, schematic\n"
        f"# generated by benches/ckd_mismatch.py --corner {args.corner} (make ckd-mismatch)\n"
        "# ckd falling edge after CLK's falling edge; the state bits' first and last\n"
        "# change after CLK's rising edge; one kit mismatch seed a line\n"
        "# seed t_ckd_ps t_first_ps t_settled_ps\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
