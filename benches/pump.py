#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pump.py : charge pump and detector figures for the loop model
# -----------------------------------------------------------------------------
"""Pump and detector measurements at one corner, on transistors.

pump_figures(env, work, v_out) is what the model bench calls: env holds the
SIGNOFF_* variables (HEADER, NETLIST with every cell, VDD, TEMP, CORNER),
work is a folder of the caller's, v_out the OUT voltage (vcal_m). It returns
the parameter file's pump and detector entries:

    i_unit                      mean of UP and DN for one unit (A)
    icp_up_bit0..4, _dn_        each DAC bit alone at OUT = v_out (A)
    q_offset                    net charge into the filter a REF cycle at
                                zero phase error, pfd driving the pump,
                                the filter free on OUT from v_out (C)
    t_reset, t_pfd              UP and DN overlap; REF edge to UP (s)
    i_leak                      VTUNE current in standby, positive up (A)
    t_wake                      PD release, after 100 us of standby, to
                                the first REF cycle from which every net
                                charge stays within 2 fC of q_offset (s)

As a command, `pump.py --corner NAME` runs the same at a kit_header corner
in build/pump/NAME and prints the figures.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spice import SpiceError, run  # noqa: E402
import waves  # noqa: E402

T_REF = 8e-9
REF_FIRST = 2e-9
EDGE = 40e-12
CODE = 16                  # the code at which q_offset is taken
DETECTOR_CYCLES = 10       # REF cycles; the last is measured, the one before checks it
WAKE_CYCLES = 44           # REF cycles after PD release: 352 ns, 1.5 times the longest wake measured (232 ns, ss_hot)
STANDBY = 100e-6           # PD high before the wake
WAKE_RELEASE = 1e-9       # PD release in the wake deck
HELD = ("xcp.vbp", "xcp.x", "xcp.dump")   # pump nodes echoed at the end of standby
Q_WAKE = 2e-15             # net charge a cycle that counts as matched
Q_SETTLED = 1e-15          # last two detector cycles agree within this
KEYS = (["i_unit"] + [f"icp_up_bit{k}" for k in range(5)]
        + [f"icp_dn_bit{k}" for k in range(5)]
        + ["q_offset", "t_reset", "t_pfd", "i_leak", "t_wake"])


class PumpError(RuntimeError):
    """A pump measurement that could not be made."""


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def cycle_charges(time, current, starts, period):
    """Integral of current over [s, s + period) for each start s (C)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape or not np.all(np.isfinite(current)):
        raise PumpError("current record empty, ragged or not finite")
    if np.any(np.diff(time) <= 0):
        raise PumpError("time does not increase")
    charges = []
    for start in starts:
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise PumpError(f"cycle {start:.3e} to {stop:.3e} s lies outside the record")
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(charges)


def pulse_overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time that UP and DN are both high in one pulse pair (s)."""
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if min(up_fall - up_rise, dn_fall - dn_rise) <= 0:
        raise PumpError("a pulse falls before it rises")
    return max(overlap, 0.0)


def settle_time(charges, starts, origin, reference=0.0, limit=Q_WAKE):
    """From origin to the start of the first cycle after which every cycle's
    charge stays within limit of reference; None if the last cycle is still
    outside."""
    charges = np.asarray(charges, dtype=float)
    if charges.size == 0 or charges.size != len(starts):
        raise PumpError("no cycles to judge")
    if not np.all(np.isfinite(charges)):
        raise PumpError("cycle charges not finite")
    outside = np.nonzero(np.abs(charges - reference) > limit)[0]
    if outside.size == 0:
        return max(starts[0] - origin, 0.0)
    last = int(outside[-1])
    if last == charges.size - 1:
        return None
    return starts[last + 1] - origin


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def _head(env, title):
    vdd = float(env["SIGNOFF_VDD"])
    return [
        f"* {title}, {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".temp {env['SIGNOFF_TEMP']}",
        "",
        "* supply, bias block, its pump current into the pump",
        f"Vdd   vdd 0 {vdd}",
        f"Vpdn  pdn 0 {vdd}",
        "Xbias vdd 0 pdn ivco icml icp ibuf vcala vcalm vcalb bias",
    ]


def _controls(levels, vdd):
    """Static logic inputs through 1 kohm, the control logic's drive."""
    return [f"R{name} {name} {'vdd' if high else '0'} 1k" for name, high in levels.items()]


def _code_levels(code):
    return {f"c{k}": (code >> k) & 1 for k in range(5)}


def currents_deck(env, v_out):
    """DC: each bit alone, UP alone and DN alone, OUT held at v_out."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = _head(env, "pump bit currents")
    lines += [
        "* logic levels as sources, so that the sweep can alter them",
        "Vup  up  0 0", "Vupb upb 0 0", "Vdn  dn  0 0", "Vdnb dnb 0 0",
    ] + [f"Vc{k} c{k} 0 0" for k in range(5)]
    lines += _controls({"en": 1, "pd": 0, "cal": 0, "cs1": 0, "cs0": 0}, vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb out cp",
        f"Vhold out 0 {v_out:.4f}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for k in range(5):
        for k2 in range(5):
            lines.append(f"alter vc{k2} dc = {vdd if k2 == k else 0}")
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += [
                f"alter vup dc = {vdd * up}", f"alter vupb dc = {vdd * (1 - up)}",
                f"alter vdn dc = {vdd * dn}", f"alter vdnb dc = {vdd * (1 - dn)}",
                "op",
                f"let i_{side} = {'1' if side == 'up' else '-1'}*vhold#branch",
                f"echo \"icp_{side}_bit{k} = $&i_{side}\"",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_deck(env, v_out, code=CODE, held=None):
    """The pfd driving the pump at zero phase error, the filter on OUT from v_out.

    With held (node voltages at the end of standby), the pump starts in
    standby from those voltages, PD falls at 1 ns and EN and the clocks
    start with it: the wake.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = _head(env, "pump and detector" + (", wake" if held else ""))
    if held:
        start = WAKE_RELEASE + REF_FIRST
        stop = start + WAKE_CYCLES * T_REF
        ic = [f"v({node})={value:.6g}" for node, value in held.items()
              if node not in ("vdd", "pdn", "nhold", "ref_s", "fb_s", "pd_s", "en_s",
                              "out", "vtune", "xlpf.n1")]
        lines += [
            "* PD released at 1 ns, EN with it; every node starts where standby left it",
            f"Vpd  pd_s 0 PWL(0 {vdd} {WAKE_RELEASE:.3e} {vdd} {WAKE_RELEASE + 100e-12:.4e} 0)",
            f"Ven  en_s 0 PWL(0 0 {WAKE_RELEASE:.3e} 0 {WAKE_RELEASE + 100e-12:.4e} {vdd})",
        ] + [".ic " + " ".join(ic[k:k + 6]) for k in range(0, len(ic), 6)]
    else:
        start = REF_FIRST
        stop = start + DETECTOR_CYCLES * T_REF
        lines += ["Vpd  pd_s 0 0", f"Ven  en_s 0 {vdd}"]
    lines += [
        "Rpd  pd_s pd 200",
        "Ren  en_s en 200",
        "* REF and FB: equal edges through 200 ohm, zero phase error",
        f"Vref ref_s 0 PULSE(0 {vdd} {start:.6e} {EDGE:.0e} {EDGE:.0e} {T_REF / 2 - EDGE:.6e} {T_REF:.0e})",
        "Rref ref_s ref 200",
        f"Vfb  fb_s 0 PULSE(0 {vdd} {start:.6e} {EDGE:.0e} {EDGE:.0e} {T_REF / 2 - EDGE:.6e} {T_REF:.0e})",
        "Rfb  fb_s fb 200",
        "Xpfd vdd 0 ref fb en up upb dn dnb lockwin pfd",
        "Clw  lockwin 0 3f",
    ]
    lines += _controls({**_code_levels(code), "cal": 0, "cs1": 0, "cs0": 0}, vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb out cp",
        "* the filter on OUT, free from v_out: the charge into it a REF cycle is",
        "* the integral of i(vprobe), as the loop's filter takes it",
        "Vprobe out cpout 0",
        "Xlpf 0 cpout vtune lpf",
        f".ic v(out)={v_out:.4f} v(cpout)={v_out:.4f} v(vtune)={v_out:.4f} v(xlpf.n1)={v_out:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1p {stop:.6e} 0 5p",
        "wrdata pump.txt v(ref) v(up) v(dn) i(vprobe) v(upb) v(dnb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start


def standby_deck(env, v_out, code=CODE):
    """STANDBY of PD high from a settled start, no clocks.

    Every node voltage at its end goes to standby.raw, from which the wake
    deck starts: the floating nodes (vbp and the array sources) keep their
    charge only if the whole state carries over.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = _head(env, "pump standby")
    lines += [
        f"Vpd  pd_s 0 PWL(0 0 2n 0 2.1n {vdd})",
        f"Ven  en_s 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
        "Rpd  pd_s pd 200",
        "Ren  en_s en 200",
        "Vref ref_s 0 0",
        "Rref ref_s ref 200",
        "Vfb  fb_s 0 0",
        "Rfb  fb_s fb 200",
        "Xpfd vdd 0 ref fb en up upb dn dnb lockwin pfd",
        "Clw  lockwin 0 3f",
    ]
    lines += _controls({**_code_levels(code), "cal": 0, "cs1": 0, "cs0": 0}, vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb out cp",
        "Xlpf 0 out vtune lpf",
        f"Vhold nhold 0 {v_out:.4f}",
        "Rhold out nhold 1",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "option method=trap",
        f"tran 1n {STANDBY:.6e} 0 {STANDBY / 200:.3e}",
        "write standby.raw",
    ]
    for node in HELD:
        name = node.replace("xcp.", "held_")
        lines += [f"let {name} = v({node})[length(v({node})) - 1]",
                  f"echo \"{name} = $&{name}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def final_state(path):
    """Node voltages at the last point of an ascii raw file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PumpError(f"{path}: {error}") from None
    head, _, body = text.partition("Values:\n")
    names = []
    for line in head.split("Variables:\n", 1)[-1].splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            names.append((fields[1], fields[2]))
    numbers = body.split()
    width = len(names) + 1          # each point: its index, then the values
    if not names or len(numbers) < width or len(numbers) % width:
        raise PumpError(f"{path}: no whole point of {len(names)} variables")
    last = numbers[-width:]
    state = {}
    for (name, kind), value in zip(names, last[1:]):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            state[name[2:-1]] = float(value.split(",")[0])
    if not state:
        raise PumpError(f"{path}: no node voltages")
    return state


def leak_deck(env, v_out):
    """Standby: pump PD high and EN low, qvco in power-down, VTUNE held."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = _head(env, "standby leakage")
    lines += [f".include {ROOT / 'spice' / 'coil.sp'}"]
    lines += _controls({**_code_levels(31), "en": 0, "pd": 1, "cal": 0, "cs1": 0, "cs0": 0,
                        "up": 0, "upb": 1, "dn": 0, "dnb": 1,
                        "b4": 1, "b3": 0, "b2": 0, "b1": 0, "b0": 0}, vdd)
    lines += [
        "Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 icp vcala vcalm vcalb cpout cp",
        "Xlpf 0 cpout vtune lpf",
        "Xqvco vdd 0 ip in qp qn vtune b4 b3 b2 b1 b0 ivco pd qvco",
        "Xcoili ip in 0 coil",
        "Xcoilq qp qn 0 coil",
        f"Vhold vtune 0 {v_out:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let i_leak = -vhold#branch",
        "echo \"i_leak = $&i_leak\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def _figure(result, name):
    figures = result.figures()
    if name not in figures or not math.isfinite(figures[name]):
        raise PumpError(f"{result.folder}: no {name} in the log")
    return figures[name]


def lock_figures(env, work, v_out):
    """The pump and detector entries that a locked loop needs: bit currents,
    i_unit, q_offset, t_reset and t_pfd."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                           "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not env.get(k)]
    if missing:
        raise PumpError("missing environment: " + ", ".join(missing))
    if not 0.2 < v_out < float(env["SIGNOFF_VDD"]) - 0.2:
        raise PumpError(f"OUT voltage {v_out} V outside the pump's range")
    work = Path(work)
    vdd = float(env["SIGNOFF_VDD"])
    out = {}

    # bit currents
    result = run(work / "pump_currents", currents_deck(env, v_out))
    for k in range(5):
        for side in ("up", "dn"):
            out[f"icp_{side}_bit{k}"] = _figure(result, f"icp_{side}_bit{k}")
    out["i_unit"] = 0.5 * (out["icp_up_bit0"] + out["icp_dn_bit0"])

    # detector at zero phase error
    text, start = detector_deck(env, v_out)
    result = run(work / "pump_detector", text, outputs=["pump.txt"])
    t, v = waves.read_wrdata(result.folder / "pump.txt", ["ref", "up", "dn", "i", "upb", "dnb"])
    ref = waves.crossings(t, v["ref"], vdd / 2)
    up_r, up_f = waves.crossings(t, v["up"], vdd / 2), waves.crossings(t, v["up"], vdd / 2, False)
    dn_r, dn_f = waves.crossings(t, v["dn"], vdd / 2), waves.crossings(t, v["dn"], vdd / 2, False)
    if min(ref.size, up_r.size, up_f.size, dn_r.size, dn_f.size) < DETECTOR_CYCLES:
        raise PumpError(f"{result.folder}: missing REF, UP or DN edges")
    starts = [start + (DETECTOR_CYCLES - 2 + k) * T_REF - T_REF / 4 for k in range(2)]
    charges = cycle_charges(t, v["i"], starts, T_REF)
    if abs(charges[-1] - charges[-2]) > Q_SETTLED:
        raise PumpError(f"{result.folder}: net charge still moving, "
                        f"{charges[-2] * 1e15:.2f} then {charges[-1] * 1e15:.2f} fC")
    out["q_offset"] = float(charges[-1])
    last = DETECTOR_CYCLES - 1
    out["t_reset"] = pulse_overlap(up_r[last], up_f[last], dn_r[last], dn_f[last])
    out["t_pfd"] = float(up_r[last] - ref[last])
    return out


def pump_figures(env, work, v_out):
    """Every pump and detector entry of the parameter file at env's corner.

    t_wake is None when the pump is not matched within its wake window: a
    measured result, which the model reports; a failed run still raises.
    """
    out = lock_figures(env, work, v_out)
    work = Path(work)

    # standby leakage on VTUNE
    result = run(work / "pump_leak", leak_deck(env, v_out))
    out["i_leak"] = _figure(result, "i_leak")

    # standby for STANDBY, then the wake from the state it left
    result = run(work / "pump_standby", standby_deck(env, v_out), outputs=["standby.raw"])
    held = final_state(result.folder / "standby.raw")
    text, start = detector_deck(env, v_out, held=held)
    result = run(work / "pump_wake", text, outputs=["pump.txt"])
    t, v = waves.read_wrdata(result.folder / "pump.txt", ["ref", "up", "dn", "i", "upb", "dnb"])
    starts = [start + k * T_REF - T_REF / 4 for k in range(WAKE_CYCLES)]
    charges = cycle_charges(t, v["i"], starts, T_REF)
    wake = settle_time(charges, starts, WAKE_RELEASE, reference=out["q_offset"])
    if wake is None:
        outside = np.abs(charges - out["q_offset"]) > Q_WAKE
        print(f"pump: not matched within {WAKE_CYCLES} REF cycles of wake: "
              f"{int(outside.sum())} cycles off by more than {Q_WAKE * 1e15:.0f} fC, "
              f"last cycle {(charges[-1] - out['q_offset']) * 1e15:+.2f} fC from q_offset",
              file=sys.stderr)
    out["t_wake"] = wake
    return {name: out[name] for name in KEYS}


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="pump figures at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vout", type=float, default=None,
                        help="OUT voltage (default 0.9 V)")
    args = parser.parse_args(argv)
    from spice import cells, kit_header
    work = ROOT / "build" / "pump" / args.corner
    work.mkdir(parents=True, exist_ok=True)
    header = kit_header(args.corner)
    (work / "header.spice").write_text(header)
    (work / "cells.spice").write_text(cells(["bias", "pfd", "cp", "lpf", "qvco"]))
    vdd = float(header.split(".param vdd=")[1].split()[0])
    temp = float(header.split(".temp")[1].split()[0])
    env = {"SIGNOFF_HEADER": str(work / "header.spice"),
           "SIGNOFF_NETLIST": str(work / "cells.spice"),
           "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
           "SIGNOFF_CORNER": args.corner}
    v_out = args.vout if args.vout is not None else 0.9
    try:
        figures = pump_figures(env, work, v_out)
    except (PumpError, SpiceError, waves.MeasureError) as error:
        print(f"pump.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is None:
            print(f"pump.py: no {name} (see above)", file=sys.stderr)
        else:
            print(f"{name} = {value:.6e}")
    return 0 if figures["t_wake"] is not None else 1


if __name__ == "__main__":
    sys.exit(main())
