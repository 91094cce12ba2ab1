#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pump_crossings.py : the pump's settled phase error over supply, temperature
#                     and process
# -----------------------------------------------------------------------------
"""The detector and pump at every crossing of 1.71 and 1.89 V, -40 and 125 C
and tt, ss and ff transistors, and at tt, 1.8 V, 27 C.

A locked loop settles where the pump's net charge a REF cycle is zero, so its
static phase error is

    e_static = -q_offset / (k_pd * Icp(code))

with q_offset the net charge into the filter at zero phase error, k_pd the
pump's charge gain over the detector's errors and Icp the code's current,
all taken by pump.lock_figures (the model bench's own detector deck: bias
block outputs at the crossing, pfd and pump on transistors, the filter free
on OUT, FB rising as div16 drives it at the crossing). The RNM's relock ends
at the first of ten REF cycles within 5 ps, so e_static must stay inside
5 ps wherever the loop locks.

Each crossing is run at two points about the lock points and trimmed codes
that the model bench finds (0.826 to 0.972 V, codes 19 to 24, at tt, ss_hot,
ff_cold and the two crossings of the relock rows): OUT 0.78 V with code 24
and OUT 0.95 V with code 18, a low lock point with a high code and a high
one with a low code. R and C go with the process as the corners pair them
(ss high, ff low, tt typical).

Not a sign-off bench: one div16 run a crossing, whose FB rise serves both
its points, then 26 detector points (the detector decks' analysis alone took
98 CPU minutes in the run the datasheet gives; the whole bench took 54.7 CPU
minutes, 8.4 minutes of wall time with 8 jobs, in a later run with the same
figures), run by `make pump-crossings` (JOBS parallel ngspice runs, one
thread each); the datasheet records its result. Prints one line a point, then
crossings_error_max_ps, the largest |e_static|.
"""

import argparse
import re
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pump  # noqa: E402
from block_figures import div16_figures  # noqa: E402
from spice import SpiceError, cells, kit_header  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMIT_PS = 5.0
# the kit header of the named corner whose process and R/C each crossing takes
BASE = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
POINTS = ((0.78, 24), (0.95, 18))          # (OUT V, code)
CELLS = ["bias", "pfd", "cp", "lpf", "div16", "cap16"]


def crossings():
    """(name, process, vdd, temp): the twelve crossings and tt's nominal."""
    out = [("tt_1.80_27", "tt", 1.8, 27)]
    for process in ("tt", "ss", "ff"):
        for vdd in (1.71, 1.89):
            for temp in (-40, 125):
                out.append((f"{process}_{vdd:.2f}_{temp}", process, vdd, temp))
    return out


def header(process, vdd, temp):
    """The kit header of BASE[process] with the crossing's supply and temperature."""
    text = kit_header(BASE[process])
    for pattern, line in ((r"(?m)^\.temp .*$", f".temp {temp:g}"),
                          (r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}")):
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise SpiceError(f"kit header of {BASE[process]}: expected one line matching {pattern}")
    return text


def prepare(task):
    """A crossing's header, cells and FB rise: one div16 run serves both points."""
    work, name, process, vdd, temp = task
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, vdd, temp))
    (folder / "cells.spice").write_text(cells(CELLS))
    env = {"SIGNOFF_HEADER": str(folder / "header.spice"),
           "SIGNOFF_NETLIST": str(folder / "cells.spice"),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name,
           "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_TEMP": f"{temp:g}"}
    try:
        return {"name": name, "env": env, "fb_rise": div16_figures(env, folder / "div16")["fb_rise"]}
    except Exception as error:            # reported at both its points, and the run fails
        return {"name": name, "error": f"{type(error).__name__}: {error}"}


def one(task):
    """lock_figures at one point of one prepared crossing; its figures or its error."""
    crossing, v_out, code = task
    name = crossing["name"]
    if "error" in crossing:
        return {"name": name, "v_out": v_out, "code": code, "error": crossing["error"]}
    folder = Path(crossing["env"]["SIGNOFF_DIR"]) / f"{v_out:.2f}v_code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    env = {**crossing["env"], "SIGNOFF_DIR": str(folder)}
    fb_rise = crossing["fb_rise"]
    try:
        figures = pump.lock_figures(env, folder, v_out, code, fb_rise=fb_rise)
    except Exception as error:            # reported per point, and the run fails
        return {"name": name, "v_out": v_out, "code": code, "error": f"{type(error).__name__}: {error}"}
    icp = pump.code_current(figures, code)
    static = -figures["q_offset"] / (figures["k_pd"] * icp)
    return {"name": name, "v_out": v_out, "code": code, "fb_rise_ps": fb_rise * 1e12,
            "q_offset_fc": figures["q_offset"] * 1e15, "k_pd": figures["k_pd"],
            "icp_ma": icp * 1e3, "static_ps": static * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs (default 4)")
    parser.add_argument("--out", default=str(ROOT / "build" / "pump_crossings"),
                        help="work folder (default build/pump_crossings)")
    args = parser.parse_args(argv)
    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    with Pool(max(1, args.jobs)) as workers:
        prepared = workers.map(prepare, [(str(work), *c) for c in crossings()], chunksize=1)
        results = workers.map(one, [(c, v_out, code) for c in prepared for v_out, code in POINTS],
                              chunksize=1)
    print(f"{'crossing':14s} {'OUT V':>6s} {'code':>4s} {'FB rise ps':>10s} {'q_offset fC':>11s} "
          f"{'k_pd':>6s} {'Icp mA':>6s} {'static ps':>9s}")
    failed = [r for r in results if "error" in r]
    for r in results:
        if "error" in r:
            print(f"{r['name']:14s} {r['v_out']:6.2f} {r['code']:4d} failed: {r['error']}")
            continue
        print(f"{r['name']:14s} {r['v_out']:6.2f} {r['code']:4d} {r['fb_rise_ps']:10.1f} "
              f"{r['q_offset_fc']:+11.2f} {r['k_pd']:6.3f} {r['icp_ma']:6.3f} {r['static_ps']:+9.2f}")
    if failed:
        print(f"pump_crossings.py: {len(failed)} of {len(results)} points failed", file=sys.stderr)
        return 1
    worst = max(results, key=lambda r: abs(r["static_ps"]))
    print(f"worst: {worst['name']} at {worst['v_out']:.2f} V, code {worst['code']}")
    print(f"crossings_error_max_ps = {abs(worst['static_ps']):.2f}")
    print(f"crossings_q_offset_min_fc = {min(r['q_offset_fc'] for r in results):.2f}")
    print(f"crossings_q_offset_max_fc = {max(r['q_offset_fc'] for r in results):.2f}")
    if abs(worst["static_ps"]) >= LIMIT_PS:
        print(f"pump_crossings.py: the settled phase error reaches {abs(worst['static_ps']):.2f} ps, "
              f"not under {LIMIT_PS:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
