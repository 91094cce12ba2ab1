#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# qvco_drift.py : tank drift over temperature split by element
# -----------------------------------------------------------------------------
"""The loaded qvco's frequency drift split by the element that moves it.

The deck is the qvco bench's (ideal 100 uA into IBIAS, band 16, VTUNE 0.85 V
through the filter's R3 and C3, coils, buffers, div2, twin and c2c), run at
each temperature. --ivco gives IBIAS a value a temperature, --bias the bias
block's operating point at each (the qvco as the top level feeds it), --band
and --vtune another bank code and tuning voltage, --qvco another copy of the
subcircuit. A copy of the qvco subcircuit, made here from spice/qvco.sp with
nothing changed but a 0 V ammeter in every terminal that meets IP or IN,
gives each element's current into the I tank; the loads outside the qvco get
ammeters at the bench level.

Over whole cycles of v_d = v(IP) - v(IN) from START, each group's differential
current i_d = (i_IP - i_IN)/2 is projected on the fundamental of v_d:
Y = I_d / V_d, C = Im(Y) / omega (the large-signal capacitance in the
differential mode; the coil's Im(Y) gives L = -1 / (omega Im(Y))). The
admittances of all groups must sum to zero within SUM_TOLERANCE of the
largest, or an element is missing. With f = 1 / (2 pi sqrt(L C_total)) the
drift from 27 C splits to first order as
    df_E = -f_27 dC_E / (2 C_total)  and  df_coil = -f_27 dL / (2 L),
and each element's share is its df over the whole -40 to 125 C drift.

Usage: qvco_drift.py [--corner tt] [--temps -40 27 125] [--ivco ... | --bias] [--band 16]
                     [--vtune 0.85] [--qvco spice/qvco.sp] [--out DIR]
Prints f_ghz_<T>, amp_v_<T>, c_ff_<group>_<T> and df_mhz_<group>_<T> lines,
drift_mhz and drift_ppm_k (the end-to-end drift over the span, on f at the
reference), and writes drift_split.csv in the work folder.
"""

import argparse
import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import waves  # noqa: E402
from spice import SpiceError, cells, kit_header, run  # noqa: E402
from tuning import read_wave  # noqa: E402

TANK = ("IP", "IN")
REFERENCE_TEMP = 27.0
START = 55e-9               # as the qvco bench: settled, 55 to 69 ns
STOP = 69e-9
STEP = 4e-12
SUM_TOLERANCE = 0.02        # |sum of Y| against the largest |Y| of a group

# element groups of the qvco's I tank, by instance name
GROUPS = (
    ("pmos_pair", re.compile(r"^XP[I][PN]$")),
    ("nmos_pair", re.compile(r"^XN[I][PN]$")),
    ("varactor", re.compile(r"^XVC[I][PN]$")),
    ("bank", re.compile(r"^XI[0-4]C[AB]$")),
    ("fixed", re.compile(r"^XCFI[AB]$")),
    ("coupling", re.compile(r"^XKCQ[PN]$")),
)
OPTIONAL = ("fixed",)        # a core without fixed capacitors still splits
OUTSIDE = ("coil", "buffers", "divider")
ORDER = tuple(name for name, _ in GROUPS) + OUTSIDE
# the varactor's own gate, behind its coupling MIM
GATES = {"XVIP": "vgip", "XVIN": "vgin"}


# The kit's temperature terms, zeroed in a copy of the pair's model to find
# which of them moves the tank. The kit's TNOM is 30 C, so a copy without a
# set behaves for that set as at 30 C at every temperature.
PAIR_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
PAIR_COPY = "sky130_fd_pr__pfet_01v8_lvt_drift"
PAIRS = ("XPIP", "XPIN", "XPQP", "XPQN")
TEMPCO = {
    "junction": ("tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg"),
    "threshold": ("kt1", "kt1l", "kt2", "tvoff"),
    "mobility": ("ute", "ua1", "ub1", "uc1", "at", "prt"),
}


class DriftError(RuntimeError):
    """A drift split that could not be made."""


# -----------------------------------------------------------------------------
# probed copy of the qvco
# -----------------------------------------------------------------------------
def group_of(name):
    for group, pattern in GROUPS:
        if pattern.match(name):
            return group
    return None


def probed_qvco(text):
    """spice/qvco.sp with an ammeter in each terminal on IP or IN.

    Returns the subcircuit text and {ammeter: (group, tank node)}; the
    varactors' gate ammeters are under ("varactor_gate", gate node).
    """
    out, probes, inside = [], {}, False
    lines = text.splitlines()
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "qvco"]:
            inside = True
            out.append(line)
            continue
        if words[:1] == [".ends"]:
            inside = False
        if not inside or not words or words[0][0] not in "XC":
            out.append(line)
            continue
        name = words[0]
        count = 2 if name[0] == "C" else next(
            k for k, w in enumerate(words) if k > 0 and (w.startswith("sky130_") or "=" in w)) - 1
        nodes = words[1:1 + count]
        extra = []
        for k, node in enumerate(nodes):
            if node in TANK or (name in GATES and node == GATES[name]):
                group = group_of(name) if node in TANK else "varactor_gate"
                if group is None:
                    raise DriftError(f"{name} meets {node} but is in no group")
                meter = f"Vm_{name}_{k}"
                probes[meter] = (group, node)
                extra.append(f"{meter} {node} pm_{name}_{k} 0")
                nodes[k] = f"pm_{name}_{k}"
        out.append(" ".join([name, *nodes, *words[1 + count:]]))
        out += extra
    if inside:
        raise DriftError("no .ends for qvco")
    found = {group for group, _ in probes.values()}
    absent = [name for name, _ in GROUPS if name not in found and name not in OPTIONAL]
    if absent:
        raise DriftError(f"no element of {', '.join(absent)} meets the tank")
    return "\n".join(out) + "\n", probes


def pair_copy(models, sets):
    """The kit's LVT PMOS subcircuit renamed, with the named temperature terms at zero."""
    start = models.find(f".subckt  {PAIR_DEVICE} ")
    if start < 0:
        raise DriftError(f"no {PAIR_DEVICE} in the kit's models")
    stop = models.find(".ends", start)
    text = models[start:stop] + f".ends {PAIR_COPY}\n"
    text = text.replace(f".subckt  {PAIR_DEVICE} ", f".subckt  {PAIR_COPY} ", 1)
    text = text.replace("plowvt_model", "plowvt_drift")
    for name in sorted({n for s in sets for n in TEMPCO[s]}):
        # the term and its length, width and area binning terms
        text, count = re.subn(rf"(?i)\b([lwp]?{name})\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)",
                              r"\1 = 0", text)
        if count == 0:
            raise DriftError(f"no {name} in {PAIR_DEVICE}")
    return text


def use_pair_copy(qvco):
    """The probed qvco with the four PMOS pair devices on the copy."""
    out = []
    for line in qvco.splitlines():
        words = line.split()
        if words and words[0] in PAIRS:
            if PAIR_DEVICE not in words:
                raise DriftError(f"{words[0]} is not a {PAIR_DEVICE}")
            line = line.replace(f" {PAIR_DEVICE} ", f" {PAIR_COPY} ", 1)
        out.append(line)
    return "\n".join(out) + "\n"


OUTSIDE_PROBES = {
    "Vm_coil_p": ("coil", "IP"), "Vm_coil_n": ("coil", "IN"),
    "Vm_buf_p": ("buffers", "IP"), "Vm_buf_n": ("buffers", "IN"),
    "Vm_div_p": ("divider", "IP"), "Vm_div_n": ("divider", "IN"),
}


def vector(meter):
    """ngspice's name for an ammeter's current, inside the qvco or at the bench level."""
    return f"i({meter})" if meter in OUTSIDE_PROBES else f"i(v.xqvco.{meter.lower()})"


def band_sources(band):
    """Bank inputs for a code 0 to 31 (B4 the most significant), each through 1k."""
    if not 0 <= band <= 31:
        raise DriftError(f"band {band} outside 0 to 31")
    lines = []
    for bit in range(5):
        if band >> bit & 1:
            lines += [f"Vb{bit}   bsrc{bit} 0 {{vdd}}", f"Rb{bit}   bsrc{bit} b{bit} 1k"]
        else:
            lines.append(f"Rb{bit} 0 b{bit} 1k")
    return lines


def deck(header, temp, ivco, meters, band=16, vtune=0.85):
    """The qvco bench's deck at temp, with ammeters on the I tank's loads."""
    header = re.sub(r"(?m)^\.temp.*$", "", header)
    saved = " ".join(vector(m) for m in meters)
    lines = [
        f"qvco drift, {temp:g} C",
        header,
        ".include cells.spice",
        f".temp {temp:g}",
        "Vdd   vdd  0 {vdd}",
        "Vddq  vddq 0 {vdd}",
        f"Ivco  vdd ivco {ivco:g}",
        "Icml  vdd icml 200u",
        "Vpd   pdsrc 0 0",
        "Rpd   pdsrc pd 1k",
        *band_sources(band),
        f"Vtune tsrc 0 {vtune:g}",
        "Rtune tsrc vtune 800",
        "Ctune vtune 0 0.5p",
        "Xqvco vddq 0 ip in qp qn vtune b4 b3 b2 b1 b0 ivco pd qvco",
        "Vm_coil_p ip ipl 0",
        "Vm_coil_n in inl 0",
        "Xli   ipl inl 0 coil",
        "Xlq   qp qn 0 coil",
        "Vm_buf_p ip ipb 0",
        "Vm_buf_n in inb 0",
        "Xbip  vdd 0 ipb loip pd buf",
        "Xbin  vdd 0 inb loin pd buf",
        "Xbqp  vdd 0 qp loqp pd buf",
        "Xbqn  vdd 0 qn loqn pd buf",
        "Cloip loip 0 30f",
        "Cloin loin 0 30f",
        "Cloqp loqp 0 30f",
        "Cloqn loqn 0 30f",
        "Vm_div_p ip ipd 0",
        "Vm_div_n in ind 0",
        "Xdiv  vdd 0 ipd ind d2ip d2in d2qp d2qn icml pd div2",
        "Xtwin vdd 0 qp qn t2ip t2in t2qp t2qn icml pd div2",
        "Xc2c  vdd 0 d2ip ck2g pd buf",
        "Cck2g ck2g 0 15f",
        "Ikick in ip PULSE(0 2m 0.2n 20p 20p 60p 1)",
        ".options method=trap",
        ".save v(ip) v(in) v(xqvco.vgip) v(xqvco.vti) v(xqvco.topi) v(xqvco.wip) i(vddq) " + saved,
        f".tran {STEP * 1e12:g}p {(STOP + 0.5e-9) * 1e9:.3f}n 0 {STEP * 1e12:g}p",
        ".control",
        "set wr_singlescale",
        "run",
        "rusage time",
        "wrdata wave.txt v(ip) v(in) v(xqvco.vgip) v(xqvco.vti) v(xqvco.topi) v(xqvco.wip) i(vddq) "
        + saved,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_deck(header, temp):
    """Operating point of the bias block at temp, each output into a diode like its load's."""
    header = re.sub(r"(?m)^\.temp.*$", "", header)
    return "\n".join([
        f"qvco drift, the bias block's ivco at {temp:g} C",
        header,
        ".include cells.spice",
        f".temp {temp:g}",
        "Vdd   vdd 0 {vdd}",
        "Vpdn  pdn 0 {vdd}",
        "Xbias vdd 0 pdn ivco_b icml icp ibuf vcala vcalm vcalb bias",
        "Vmivco ivco_b ivco 0",
        "Xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32",
        "Xicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xicp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        ".control",
        "op",
        "let ivco = vmivco#branch",
        'echo "ivco = $&ivco"',
        ".endc",
        ".end",
    ]) + "\n"


def bias_ivco(work, header, temp):
    """The current that the bias block puts into the qvco's IBIAS diode at temp (A)."""
    folder = work / f"bias_t{temp:+g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(["bias"]))
    value = run(folder, bias_deck(header, temp)).figures().get("ivco")
    if value is None or not value > 0:
        raise DriftError(f"{folder}: no ivco from the bias block")
    return value


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def whole_cycles(time, vd, start, stop):
    """First and last rising zero crossing of vd in [start, stop] over an even cycle count."""
    edges = waves.crossings(time, vd, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = (edges.size - 1) // 2 * 2
    if cycles < 8:
        raise DriftError(f"{max(edges.size - 1, 0)} cycles in the window, need 8")
    return edges[0], edges[cycles], cycles


def phasor(time, value, t0, t1, f):
    """Fundamental phasor (peak, complex) of value over [t0, t1], whole cycles of f."""
    grid = np.linspace(t0, t1, 4096 * max(1, round((t1 - t0) * f / 16)) + 1)
    x = np.interp(grid, time, value)
    w = np.exp(-2j * np.pi * f * (grid - t0))
    return 2.0 * np.trapezoid(x * w, grid) / (t1 - t0)


def admittances(time, vp, vn, currents, start=START, stop=STOP):
    """Frequency, amplitude of v_d and {group: Y} of the differential mode.

    currents maps each group to (i into it from IP, i into it from IN).
    """
    vd = vp - vn
    t0, t1, cycles = whole_cycles(time, vd, start, stop)
    f = cycles / (t1 - t0)
    v = phasor(time, vd, t0, t1, f)
    if abs(v) <= 0:
        raise DriftError("no swing")
    table = {}
    for group, (ip, in_) in currents.items():
        table[group] = phasor(time, 0.5 * (ip - in_), t0, t1, f) / v
    return f, abs(v) / 2, table


def split(points, reference=REFERENCE_TEMP):
    """Frequency change from the reference temperature by element.

    points maps temperature to (f, {group: Y}). Returns {temp: {group: df}}
    with "sum" (the first-order total) beside the groups.
    """
    if reference not in points:
        raise DriftError(f"no run at the reference {reference} C")
    f_ref, y_ref = points[reference]
    omega = 2 * np.pi * f_ref
    c_ref = {g: y.imag / omega for g, y in y_ref.items() if g != "coil"}
    c_total = sum(c_ref.values())
    l_ref = -1.0 / (omega * y_ref["coil"].imag)
    if not (c_total > 0 and l_ref > 0):
        raise DriftError(f"tank not capacitive and inductive: C {c_total}, L {l_ref}")
    out = {}
    for temp, (f, y) in points.items():
        w = 2 * np.pi * f
        row = {g: -f_ref * (y[g].imag / w - c_ref[g]) / (2 * c_total) for g in c_ref}
        row["coil"] = -f_ref * (-1.0 / (w * y["coil"].imag) - l_ref) / (2 * l_ref)
        row["sum"] = sum(row.values())
        out[temp] = row
    return out


def ppm_per_kelvin(f_lo, f_hi, f_ref, span):
    """End-to-end drift over span kelvin, in ppm of f_ref a kelvin."""
    return (f_hi - f_lo) / f_ref / span * 1e6


def check_sum(table, tolerance=SUM_TOLERANCE):
    """Raise if the groups' admittances do not cancel: an element is missing."""
    total = sum(table.values())
    largest = max(abs(y) for y in table.values())
    if not abs(total) <= tolerance * largest:
        raise DriftError(f"admittances sum to {abs(total):.3e} S against {largest:.3e} S")
    return abs(total) / largest


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def run_temp(work, header, temp, ivco, probes, band=16, vtune=0.85):
    folder = work / f"t{temp:+g}_i{ivco * 1e6:g}u_b{band}_v{vtune:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((work / "cells.spice").read_text())
    meters = list(probes)
    result = run(folder, deck(header, temp, ivco, meters, band, vtune), outputs=["wave.txt"])
    names = ["vp", "vn", "vg", "vt", "top", "well", "iddq"] + meters
    time, col = read_wave(folder / "wave.txt", names)
    currents = {}
    for meter, (group, node) in probes.items():
        pair = currents.setdefault(group, [np.zeros_like(time), np.zeros_like(time)])
        pair[0 if node in ("IP", "vgip") else 1] += col[meter]
    gate = currents.pop("varactor_gate", None)
    f, amp, table = admittances(time, col["vp"], col["vn"], currents)
    ratio = check_sum(table)
    extra = {"amp": amp, "sum_ratio": ratio, "cpu": result.analysis_s}
    window = (time >= START) & (time <= STOP)
    extra["top_v"] = float(col["top"][window].mean())
    extra["well_v"] = float(col["well"][window].mean())
    # the qvco's supply current, and the pairs' deepest source-to-well forward bias
    extra["idd_ma"] = float(-col["iddq"][window].mean() * 1e3)
    extra["well_fwd_v"] = float((col["top"] - col["well"])[window].max())
    extra["cm_v"] = float(0.5 * (col["vp"] + col["vn"])[window].mean())
    # the PMOS pair's drains and gates apart (drain of XPIP and gate of XPIN on IP)
    _, _, parts = admittances(time, col["vp"], col["vn"], {
        "drain": (col["Vm_XPIP_0"], col["Vm_XPIN_0"]),
        "gate": (col["Vm_XPIN_1"], col["Vm_XPIP_1"])})
    extra["c_pmos_drain_ff"] = parts["drain"].imag / (2 * np.pi * f) * 1e15
    extra["c_pmos_gate_ff"] = parts["gate"].imag / (2 * np.pi * f) * 1e15
    if gate is not None:
        # the varactor itself, gate to channel, single-ended on vgip - vti
        t0, t1, cycles = whole_cycles(time, col["vp"] - col["vn"], START, STOP)
        vg = phasor(time, col["vg"] - col["vt"], t0, t1, f)
        ig = phasor(time, gate[0], t0, t1, f)
        extra["c_var_ff"] = (ig / vg).imag / (2 * np.pi * f) * 1e15
        extra["vgate_amp"] = abs(vg)
    return f, table, extra


def main(argv=None):
    parser = argparse.ArgumentParser(description="qvco drift split by element")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temps", type=float, nargs="+", default=[-40.0, 27.0, 125.0])
    parser.add_argument("--ivco", type=float, nargs="+", default=None,
                        help="IBIAS at each temperature (A), default 100 uA at all")
    parser.add_argument("--bias", action="store_true",
                        help="IBIAS at each temperature from the bias block's operating point")
    parser.add_argument("--out", default=None)
    parser.add_argument("--qvco", default=str(ROOT / "spice" / "qvco.sp"),
                        help="the qvco subcircuit to split (default spice/qvco.sp)")
    parser.add_argument("--band", type=int, default=16, help="bank code, 0 to 31")
    parser.add_argument("--vtune", type=float, default=0.85, help="VTUNE (V)")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--zero", nargs="+", choices=sorted(TEMPCO), default=[],
                        help="temperature terms set to zero in the PMOS pairs' model")
    args = parser.parse_args(argv)
    if args.bias and args.ivco:
        print("qvco_drift.py: --bias or --ivco, not both", file=sys.stderr)
        return 2
    ivco = args.ivco or [100e-6] * len(args.temps)
    if len(ivco) != len(args.temps):
        print("qvco_drift.py: one --ivco a temperature", file=sys.stderr)
        return 2
    work = Path(args.out) if args.out else ROOT / "build" / "drift" / args.corner
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        header = kit_header(args.corner)
        if args.bias:
            ivco = [bias_ivco(work, header, t) for t in args.temps]
        qvco, probes = probed_qvco(Path(args.qvco).read_text())
        probes.update(OUTSIDE_PROBES)
        if args.zero:
            kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
            qvco = pair_copy((kit / "models_fet.spice").read_text(), args.zero) \
                + use_pair_copy(qvco)
        (work / "cells.spice").write_text(qvco + cells(["coil", "buf", "div2"]))
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            jobs = {t: pool.submit(run_temp, work, header, t, i, probes,
                                       args.band, args.vtune)
                    for t, i in zip(args.temps, ivco)}
            runs = {t: job.result() for t, job in jobs.items()}
        table = split({t: (f, y) for t, (f, y, _) in runs.items()})
    except (DriftError, SpiceError, waves.MeasureError, OSError) as error:
        print(f"qvco_drift.py: {error}", file=sys.stderr)
        return 1

    temps = sorted(runs)
    lo, hi = temps[0], temps[-1]
    drift = runs[hi][0] - runs[lo][0]
    groups = tuple(g for g in ORDER if g in runs[lo][1])
    with open(work / "drift_split.csv", "w") as csv:
        csv.write("temp_c,ivco_ua,f_ghz,amp_v," + ",".join(f"c_ff_{g}" for g in groups if g != "coil")
                  + ",l_nh_coil," + ",".join(f"df_mhz_{g}" for g in groups) + ",df_mhz_sum\n")
        for t, i in zip(args.temps, ivco):
            f, y, extra = runs[t]
            w = 2 * np.pi * f
            cs = [y[g].imag / w * 1e15 for g in groups if g != "coil"]
            csv.write(f"{t:g},{i * 1e6:g},{f / 1e9:.6f},{extra['amp']:.4f},"
                      + ",".join(f"{c:.3f}" for c in cs)
                      + f",{-1e9 / (w * y['coil'].imag):.5f},"
                      + ",".join(f"{table[t][g] / 1e6:.3f}" for g in groups)
                      + f",{table[t]['sum'] / 1e6:.3f}\n")
    print(f"band = {args.band}")
    print(f"vtune_v = {args.vtune:g}")
    for t, i in zip(args.temps, ivco):
        f, y, extra = runs[t]
        w = 2 * np.pi * f
        tag = f"{t:+g}".replace("+", "p").replace("-", "m")
        print(f"f_ghz_{tag} = {f / 1e9:.6f}")
        print(f"ivco_ua_{tag} = {i * 1e6:.2f}")
        print(f"amp_v_{tag} = {extra['amp']:.4f}")
        print(f"sum_ratio_{tag} = {extra['sum_ratio']:.4f}")
        for key in ("top_v", "well_v", "cm_v", "idd_ma", "well_fwd_v", "c_pmos_drain_ff",
                    "c_pmos_gate_ff"):
            print(f"{key}_{tag} = {extra[key]:.4f}")
        if "c_var_ff" in extra:
            print(f"c_var_gate_ff_{tag} = {extra['c_var_ff']:.2f}")
            print(f"vgate_amp_v_{tag} = {extra['vgate_amp']:.4f}")
        for g in groups:
            if g == "coil":
                print(f"l_nh_coil_{tag} = {-1e9 / (w * y['coil'].imag):.5f}")
                print(f"g_ms_coil_{tag} = {y['coil'].real * 1e3:.4f}")
            else:
                print(f"c_ff_{g}_{tag} = {y[g].imag / w * 1e15:.3f}")
                print(f"g_ms_{g}_{tag} = {y[g].real * 1e3:.4f}")
        for g in groups + ("sum",):
            print(f"df_mhz_{g}_{tag} = {table[t][g] / 1e6:.3f}")
        print(f"cpu_s_{tag} = {extra['cpu'] or float('nan'):.0f}")
    if drift != 0:
        for g in groups:
            share = (table[hi][g] - table[lo][g]) / drift
            print(f"share_{g} = {share:.4f}")
        print(f"drift_mhz = {drift / 1e6:.3f}")
        if REFERENCE_TEMP in runs and hi > lo:
            print(f"drift_ppm_k = {ppm_per_kelvin(runs[lo][0], runs[hi][0], runs[REFERENCE_TEMP][0], hi - lo):.1f}")
        print(f"drift_first_order_mhz = {(table[hi]['sum'] - table[lo]['sum']) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
