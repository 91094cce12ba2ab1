#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic.py : posqua_ctrl bench around the RNM and the reset test
# -----------------------------------------------------------------------------
"""Runs every case of tb/logic_tb.sv (Verilator, posqua_ctrl closed around
the real-number models) and the Icarus reset test with FB stopped, and
prints failures, cases and reset_x. It exits non-zero when a case, the
build or the reset test cannot run.
"""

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
]

FIGURE = re.compile(r"^(case_failures|case_checks|reset_x|reset_samples)\s*=\s*(\d+)\s*$", re.M)


def run_case(binary, name, corner, knobs, logs):
    """(failures, ran) of one case; a crash counts as one failure and not run."""
    params = CASES_DIR / f"logic_params_{corner}.txt"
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


def main():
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
        case_failures, complete = run_case(binary, name, corner, knobs, logs)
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
