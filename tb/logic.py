#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic.py : posqua_ctrl bench around the RNM and the reset test
# -----------------------------------------------------------------------------
"""Runs every case of tb/logic_tb.sv (Verilator, posqua_ctrl closed around
the real-number models) and the Icarus reset test with FB stopped, and
prints failures, cases and reset_x. It exits non-zero when a case, the
build or the reset test cannot run.

    logic.py [--cases DIR]

DIR holds the parameter sets logic_params_{tt,ss_hot,ff_cold}.txt and the
cap16 mismatch samples ckd_mismatch_tt.txt (tests/cases unless given).
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rnm  # noqa: E402

BUILD = ROOT / "build" / "logic"
CASES_DIR = ROOT / "tests" / "cases"
CKD_FILE = "ckd_mismatch_tt.txt"

# case, parameter set, bench knobs
CASES = [
    ("coldstart_tt",      "tt",      []),
    ("coldstart_ss_hot",  "ss_hot",  []),
    ("coldstart_ff_cold", "ff_cold", []),
    ("band_sweep",        "tt",      []),
    ("no_bracket",        "tt",      []),
    ("kvco_low",          "tt",      []),
    ("fb_stopped",        "tt",      []),
    ("standby_steps",     "tt",      []),
    ("relock",            "tt",      []),
    # LOCKWIN's first pulses land on the logic's clock edge 0.75 ns after REF
    ("slip_plus",         "tt",      ["+clock_delay_ps=750"]),
    ("slip_minus",        "tt",      ["+clock_delay_ps=750"]),
    ("trim_phases",       "tt",      []),
    ("lol_retry",         "tt",      []),
    ("count_sign",        "tt",      []),
    ("locked_sweep",      "tt",      []),
    ("registers",         "tt",      []),
    ("gate_walk",         "tt",      []),
    ("restart_after_fail", "tt",     []),
    ("wake_from_fail",    "tt",      []),
    ("failed_trim_near",  "tt",      []),
    ("failed_trim_wake",  "tt",      []),
    ("wake_phases_tt",    "tt",      []),
    ("wake_phases_ss_hot", "ss_hot", []),
    ("wake_phases_ff_cold", "ff_cold", []),
    # the nearest band at 4096.5 counts, either side of the search threshold
    # by one count of quantisation, eight start phases
    ("half_count_tt",     "tt",      []),
    ("half_count_ss_hot", "ss_hot",  []),
    ("half_count_ff_cold", "ff_cold", []),
]
# cases that take the cap16 mismatch samples as knobs
CKD_CASES = ("gate_walk",)

FIGURE = re.compile(r"^(case_failures|case_checks|reset_x|reset_samples)\s*=\s*(\d+)\s*$", re.M)


def read_ckd_samples(path):
    """[(seed, t_ckd_ps, t_first_ps, t_settled_ps)] of cap16 mismatch samples
    on transistors, one `seed t_ckd_ps t_first_ps t_settled_ps` line each
    ('#' starts a comment line): t_ckd is the copy's delay from CLK's edge
    (the capture sits at the falling edge plus t_ckd), t_first and
    t_settled the taps' first move and settling after the rising edge."""
    path = Path(path)
    if not path.is_file():
        raise rnm.ModelError(f"{path}: no such cap16 mismatch file")
    samples, seeds = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 4:
            raise rnm.ModelError(f"{where}: expected 'seed t_ckd_ps t_first_ps t_settled_ps', got {line!r}")
        if not fields[0].isdigit():
            raise rnm.ModelError(f"{where}: seed {fields[0]!r} is not a whole number")
        try:
            times = [float(text) for text in fields[1:]]
        except ValueError:
            raise rnm.ModelError(f"{where}: garbled time in {line!r}") from None
        if not all(math.isfinite(t) and t > 0 for t in times):
            raise rnm.ModelError(f"{where}: times must be finite and above zero: {line!r}")
        seed, (ckd, first, settled) = int(fields[0]), times
        if settled <= first:
            raise rnm.ModelError(f"{where}: taps settle at {settled:g} ps, not after their first move {first:g}")
        if seed in seeds:
            raise rnm.ModelError(f"{where}: seed {seed} given twice")
        seeds.add(seed)
        samples.append((seed, ckd, first, settled))
    if not samples:
        raise rnm.ModelError(f"{path}: no samples")
    return samples


def ckd_knobs(samples):
    """Plusargs that hand the samples to gate_walk."""
    knobs = [f"+ckd_count={len(samples)}"]
    for k, (_, ckd, first, settled) in enumerate(samples):
        knobs += [f"+ckd_{k}={ckd}", f"+first_{k}={first}", f"+settled_{k}={settled}"]
    return knobs


def run_case(binary, name, corner, knobs, logs, cases_dir=CASES_DIR):
    """(failures, ran) of one case; a crash counts as one failure and not run."""
    params = Path(cases_dir) / f"logic_params_{corner}.txt"
    values = rnm.read_params(params)
    rnm.check_params("coldstart", values)
    result = subprocess.run([str(binary), f"+params={params}", f"+case={name}",
                             f"+ref_hz={values['f_ref']}"] + knobs,
                            cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (logs / f"{name}.log").write_text(log)
    found = dict(FIGURE.findall(log))
    for line in log.splitlines():
        if line.startswith("FAIL") or "ASSERTION" in line:
            print(line)
    if result.returncode != 0 or "case_failures" not in found or "%Fatal" in log:
        print(f"logic: case {name} did not run to its end (exit {result.returncode})",
              file=sys.stderr)
        return 1, False
    return int(found["case_failures"]), True


def reset_test(logs):
    """Unknown output bits after reset in Icarus, FB stopped."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise rnm.ModelError(f"{tool} is not on PATH")
    image = BUILD / "reset.vvp"
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "reset_tb.sv"),
         str(ROOT / "rtl" / "posqua_ctrl.sv")], cwd=ROOT, capture_output=True, text=True)
    (logs / "reset_build.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise rnm.ModelError("iverilog could not compile the reset test")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (logs / "reset.log").write_text(log)
    found = dict(FIGURE.findall(log))
    if result.returncode != 0 or "reset_x" not in found or int(found.get("reset_samples", 0)) == 0:
        raise rnm.ModelError("the reset test printed no reset_x")
    return int(found["reset_x"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", default=str(CASES_DIR),
                        help="folder of the parameter sets and cap16 samples")
    args = parser.parse_args(argv)
    cases_dir = Path(args.cases)
    BUILD.mkdir(parents=True, exist_ok=True)
    logs = Path(os.environ.get("SIGNOFF_DIR", BUILD))
    logs.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    try:
        binary = rnm.build("logic_tb", rnm.SOURCES + [ROOT / "tb" / "logic_tb.sv"], BUILD)
        unknown = reset_test(logs)
    except rnm.ModelError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures, ran = 0, 0
    for name, corner, knobs in CASES:
        try:
            if name in CKD_CASES:
                knobs = knobs + ckd_knobs(read_ckd_samples(cases_dir / CKD_FILE))
            case_failures, complete = run_case(binary, name, corner, knobs, logs, cases_dir)
        except rnm.ModelError as error:
            print(f"logic: case {name} cannot run: {error}", file=sys.stderr)
            case_failures, complete = 1, False
        failures += case_failures
        ran += complete
    children = os.times()
    print(f"failures = {failures}")
    print(f"cases = {ran}")
    print(f"reset_x = {unknown}")
    cpu_s = time.process_time() - start + children.children_user + children.children_system
    print(f"logic: {cpu_s:.0f} s of CPU with the build")
    print(f"cpu_minutes = {cpu_s / 60:.2f}")
    return 0 if ran == len(CASES) else 1


if __name__ == "__main__":
    sys.exit(main())
