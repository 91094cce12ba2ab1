#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# rnm.py : RNM loop runner, cold start, relock and phase step
# -----------------------------------------------------------------------------
"""Runs the real-number model of Posqua closed around posqua_ctrl.

    rnm.py PARAMS --case coldstart
    rnm.py PARAMS --case relock
    rnm.py PARAMS --case step --band B --code C --vtune V --lead S --cycles N --out FILE

The models are compiled once, with Verilator, into build/rnm/; the build is
redone only when a source changes, under a lock, so that corners run side
by side share it.

The cold start prints coldstart_locked (1 or 0) and coldstart_us; a start
that does not lock, calibration failed or no settled lock within the
search's 400 us, is printed as coldstart_locked = 0 with coldstart_us the
search's end (a lower bound), not as a failed run. The relock case fails
when its own cold start does not lock.
"""

import argparse
import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rnm"
MODELS = ["rnm_pkg", "bias", "pfd", "cp", "lpf", "qvco", "div2", "buf", "div16",
          "cap16", "rnm_loop", "rnm_host"]
SOURCES = ([ROOT / "model" / "rnm" / "rnm_pkg.sv", ROOT / "rtl" / "posqua_ctrl.sv"] +
           [ROOT / "model" / "rnm" / f"{name}.sv" for name in MODELS[1:]])
VERILATOR = ["verilator", "--binary", "--timing", "--assert", "-O1", "--unroll-count", "8",
             "-CFLAGS", "-O1", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style"]
F_REF = 125e6     # the specification's reference, when a step set omits f_ref
RELOCK_WAKES = 8  # wakes of the relock case (rnm_run.sv), each printing its first edge's error
# div16's release (wake bench): whole CLK cycles from the edge whose ckd
# sample takes REF high to the edge that launches FB, the ckd delay, and
# the launching edge to FB's first rising edge
WAKE = ("n_wake", "t_wake_ckd", "t_wake_cko")

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class ModelError(RuntimeError):
    """A parameter set, build or simulation that gives no figure."""


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def read_params(path):
    """name -> value from a 'name value' file; '#' starts a comment line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line!r}")
        name, text = fields
        if not NUMBER.match(text) or not math.isfinite(float(text)):
            raise ModelError(f"{path}:{number}: garbled value {text!r} for {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        values[name] = float(text)
    return values


def required_names(case, params, band=None):
    """Names a case reads; a missing one is an error, never a default."""
    pump = ([f"icp_up_bit{k}" for k in range(5)] + [f"icp_dn_bit{k}" for k in range(5)] +
            ["q_offset"])
    pfd = ["t_reset", "t_pfd"]
    lpf = ["r1", "c1", "c2", "r3", "c3", "r_feed"]
    nv = int(params["nv"]) if "nv" in params else 0
    grid = ["nv"] + [f"v_{k}" for k in range(nv)]
    # the detector's measured gain and its curve
    count = int(params["ng"]) if "ng" in params else 0
    pump += ["ng", "q_code", "k_pd"] + [f"g_{kind}_{k}" for kind in ("err", "q")
                                        for k in range(count)]
    if case == "step":
        return pump + pfd + lpf + grid + [f"f_{band}_{k}" for k in range(nv)] + [f"cv_{band}"]
    # every band on the whole grid, or at V_CAL_M alone (fm_B, which the
    # band search reads there); C_VTUNE of the band picked at V_CAL_M for
    # f_ref * n_div; the run itself fails if the calibration locks in another
    # band without one
    bands = [name for b in range(32) for name in band_names(params, b, nv)]
    picked = target_band(params, nv)
    if picked is not None:
        bands.append(f"cv_{picked}")
    return (["f_ref", "n_div", "vdd", "vcal_a", "vcal_m", "vcal_b", "i_unit", *WAKE,
             "t_tap_delay", "t_taps", "t_start", "i_leak", "t_wake"] + pump + pfd + lpf + grid + bands)


def band_names(params, band, nv):
    """A band's names: fm_B where the set gives the band at V_CAL_M alone
    (no f_B_0), as the qvco model reads it."""
    if f"fm_{band}" in params and f"f_{band}_0" not in params:
        return [f"fm_{band}"]
    return [f"f_{band}_{k}" for k in range(nv)]


def target_band(params, nv):
    """The band whose frequency at V_CAL_M lies nearest f_ref * n_div, or None.

    None when the names it needs are missing, which the check then reports.
    """
    needed = ["f_ref", "n_div", "vcal_m"] + [f"v_{k}" for k in range(nv)]
    needed += [name for b in range(32) for name in band_names(params, b, nv)]
    if nv < 2 or any(name not in params for name in needed):
        return None
    grid = [params[f"v_{k}"] for k in range(nv)]
    target = params["f_ref"] * params["n_div"]

    def at_mid(band):
        if band_names(params, band, nv) == [f"fm_{band}"]:
            return params[f"fm_{band}"]
        # linear in the table, flat beyond its ends, as the qvco model reads it
        f = [params[f"f_{band}_{k}"] for k in range(nv)]
        v = min(max(params["vcal_m"], grid[0]), grid[-1])
        k = max(i for i in range(nv - 1) if grid[i] <= v)
        return f[k] + (f[k + 1] - f[k]) * (v - grid[k]) / (grid[k + 1] - grid[k])

    return min(range(32), key=lambda band: (abs(at_mid(band) - target), band))


def check_params(case, params, band=None):
    missing = [name for name in required_names(case, params, band) if name not in params]
    if missing:
        raise ModelError(f"parameter set lacks {', '.join(missing[:8])}"
                         + (" ..." if len(missing) > 8 else ""))
    grid = [params[f"v_{k}"] for k in range(int(params["nv"]))]
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise ModelError(f"VTUNE grid not ascending: {grid}")
    if case != "step" and (params["f_ref"] <= 0 or params["n_div"] != 32):
        raise ModelError(f"f_ref {params['f_ref']} and n_div {params['n_div']} do not fit the logic")
    if case != "step":
        check_wake(params)


def check_wake(params):
    """The release's figures: n_wake whole, both delays at least zero, and
    the release flop's sample back before the launching edge."""
    cycles = params["n_wake"]
    if cycles != int(cycles) or cycles < 2:
        raise ModelError(f"n_wake {cycles:g} is not a whole number of 2 or more")
    for name in ("t_wake_ckd", "t_wake_cko"):
        if params[name] < 0:
            raise ModelError(f"{name} {params[name]:g} s is below zero")
    t_clk = 2.0 / (params["f_ref"] * params["n_div"])
    if cycles * t_clk <= params["t_wake_ckd"]:
        raise ModelError(f"n_wake {cycles:g} cycles of {t_clk * 1e12:.0f} ps end before "
                         f"the release flop's {params['t_wake_ckd'] * 1e12:.0f} ps")


# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------
def build(top, sources, folder):
    """Verilator executable of top in folder, rebuilt when a source changes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256()
    for source in sources:
        if not Path(source).is_file():
            raise ModelError(f"missing source {source}")
        digest.update(Path(source).read_bytes())
    digest.update(" ".join(VERILATOR).encode())
    stamp = folder / "stamp"
    binary = folder / "obj" / f"V{top}"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
            return binary
        command = VERILATOR + ["--top-module", top, "-Mdir", str(folder / "obj")]
        command += [str(source) for source in sources]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "build.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not binary.is_file():
            raise ModelError(f"verilator failed for {top}, see {folder / 'build.log'}")
        stamp.write_text(digest.hexdigest())
    return binary


def simulate(binary, plusargs):
    """Run the model; any fatal, assertion or non-zero exit is a failure."""
    result = subprocess.run([str(binary)] + plusargs, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "%Fatal" in log or "%Error" in log:
        reason = [line for line in log.splitlines() if "rnm:" in line or "Fatal" in line]
        raise ModelError("simulation failed: " + ("; ".join(reason[:3]) or log[-400:]))
    return log


def figures(log, names):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"simulation printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_case(args):
    params = read_params(args.params)
    if args.case == "step":
        if None in (args.band, args.code, args.vtune, args.lead, args.cycles, args.out):
            raise ModelError("step needs --band --code --vtune --lead --cycles --out")
        if not 0 <= args.band <= 31 or not 1 <= args.code <= 31 or args.cycles < 1:
            raise ModelError(f"band {args.band}, code {args.code} or cycles {args.cycles} out of range")
    check_params(args.case, params, args.band)
    binary = build("rnm_run", SOURCES + [ROOT / "model" / "rnm" / "rnm_run.sv"], BUILD)
    plusargs = [f"+params={Path(args.params).resolve()}", f"+case={args.case}",
                f"+ref_hz={params.get('f_ref', F_REF)}"]
    if args.case == "step":
        out = Path(args.out).resolve()
        plusargs += ["+step_only", f"+band={args.band}", f"+code={args.code}",
                     f"+vtune={args.vtune}", f"+lead={args.lead}", f"+cycles={args.cycles}",
                     f"+out={out}"]
        log = simulate(binary, plusargs)
        rows = [line.split() for line in out.read_text().splitlines() if line.strip()]
        if len(rows) != args.cycles:
            raise ModelError(f"{out}: {len(rows)} cycles written, {args.cycles} asked")
        return {}
    log = simulate(binary, plusargs)
    names = {"coldstart": ["coldstart_locked", "coldstart_us"],
             "relock": ["relock_us", "relock_lol",
                        *(f"relock_phase{k}_first_ps" for k in range(RELOCK_WAKES))]}[args.case]
    return figures(log, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params")
    parser.add_argument("--case", required=True, choices=["coldstart", "relock", "step"])
    parser.add_argument("--band", type=int)
    parser.add_argument("--code", type=int)
    parser.add_argument("--vtune", type=float)
    parser.add_argument("--lead", type=float)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        results = run_case(args)
    except ModelError as error:
        print(f"rnm: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
