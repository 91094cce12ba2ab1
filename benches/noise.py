#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# noise.py : block noise sources for the random-jitter estimate
# -----------------------------------------------------------------------------
"""Noise measurements behind the random-jitter estimate (model/noise.py).

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is a sensitivity from a noiseless transient
combined with a .noise density at an operating point. The result is an
estimate and is labelled one wherever it is printed.

QVCO: charge kicks into IP in one transient, each against an unkicked run,
give the impulse sensitivity h(phase) in rad/C. The four tank nodes are
then held at their voltages at twelve points of the cycle, every other node
through 1 MH (open from 1 kHz up), and .noise gives the short-circuit noise
currents into them and their cross terms at the carrier. A second transient
steps the gate offsets of one pair device of each kind and of the tails;
with their gate-referred flicker it gives the 1/f^3 region. The coils' own
resistance noise comes from their R.

Other blocks, each at its own operating point: the pump's output noise with
UP and DN on, the filter's noise at the varactors with the pump open, and
the timing noise of buffers, divider and detector: each stage is held at
the instant of its own edge, and the noise current into its output is set
against the current that moves the edge (node capacitance times slope).
"""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import waves  # noqa: E402
from spice import SpiceError, run  # noqa: E402

BOLTZMANN = 1.380649e-23

# transient settings
T_START = 40e-9             # bias settling and oscillator start
STEP_FINE = 2e-12           # 125 points a 4 GHz cycle for the kicked runs: the ISF as at
                            # 1.25 ps within 0.3% at tt (extracted qvco), 2.7 CPU minutes less
STEP_COARSE = 5e-12         # frequency plateaus, 50 points a cycle
KICKS = 20                  # phases around the cycle
KICK_SPACING = 10           # cycles between kicks: amplitude settles
KICK_CHARGE = 10e-15        # about 1.3% of the tank's peak charge
KICK_WIDTH = 10e-12         # triangle base
WINDOW = 3                  # cycles averaged before each kick
PHASES = 12                 # operating points of the cycle for .noise
HARMONICS = 6               # Fourier terms of the fitted ISF
FORCE_L = 1e6               # henry: holds a node's DC, open at 1 kHz and up

# flicker plateaus: (label, gate offset sources stepped)
# Each group is stepped +, -, -, + so that a linear drift of the still
# settling bias and a part of each step's own slow settling cancel.
OFFSET = 0.05
SIGNS = (1, -1, -1, 1)
PLATEAU = 8e-9
PLATEAU_MEASURE = 5e-9
GROUPS = (("nmos", ("XNIP",)), ("pmos", ("XPIP",)), ("tail", ("XTI",)),
          ("tails", ("XTI", "XTQ")))

# the tank nodes, held during the noise runs
TANK = ("ip", "in", "qp", "qn")


class NoiseError(ValueError):
    """A noise measurement that failed or cannot give its figure."""


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------
def read_raw(path):
    """Names and data (points x variables) of an ngspice binary raw file."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not count or not points or "Flags: real" not in header:
        raise NoiseError(f"{path}: unreadable raw header")
    nvars, npoints = int(count.group(1)), int(points.group(1))
    listing = header.split("Variables:", 2)[-1].strip().splitlines()
    names = [line.split()[1].lower() for line in listing[:nvars]]
    if len(blob) - marker - 8 < 8 * nvars * npoints or len(names) != nvars:
        raise NoiseError(f"{path}: truncated raw file")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + 8, count=nvars * npoints)
    return names, data.reshape(npoints, nvars)


def usable(table):
    """A wrdata noise table of ten or more finite, positive densities.

    ngspice writes zeros for a noise output on a node that does not exist,
    so an all-zero spectrum is a failed run, never a quiet source.
    """
    return (table.ndim == 2 and table.shape[0] >= 10 and table.shape[1] >= 2
            and bool(np.all(np.isfinite(table[:, :2]))) and bool(np.all(table[:, 1] > 0)))


def node_name(name):
    """A raw variable name as a netlist node, or None for a current."""
    if name.endswith("#branch") or name.startswith("i(") or name == "time":
        return None
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


# -----------------------------------------------------------------------------
# Loaded qvco
# -----------------------------------------------------------------------------
def ports(netlist_text, cell):
    """Port names of a subcircuit, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", netlist_text, re.M | re.I)
    if not match:
        raise NoiseError(f"netlist: no subcircuit {cell}")
    return match.group(1).replace("\n+", " ").split()


def instance(netlist_text, cell, name, nodes):
    """An instance line of cell with each port from nodes (port name, any case)."""
    wanted = {k.upper(): v for k, v in nodes.items()}
    order = ports(netlist_text, cell)
    missing = [p for p in order if p.upper() not in wanted]
    if missing:
        raise NoiseError(f"{cell}: no node given for port {', '.join(missing)}")
    return f"{name} " + " ".join(wanted[p.upper()] for p in order) + f" {cell}"


BIAS_NODES = {"VDD": "vdd", "VSS": "vss", "PD_N": "pd_n", "IVCO": "ivco", "ICML": "icml",
              "ICP": "icp", "IBUF": "ibuf", "VCAL_A": "vcal_a", "VCAL_M": "vcal_m",
              "VCAL_B": "vcal_b"}
QVCO_NODES = {"VDD": "vdd", "VSS": "vss", "IP": "ip", "IN": "in", "QP": "qp", "QN": "qn",
              "VTUNE": "vtune", "B4": "b4", "B3": "b3", "B2": "b2", "B1": "b1", "B0": "b0",
              "IBIAS": "ivco", "PD": "pd"}
PUMP_NODES = {"VDD": "vdd", "VSS": "vss", "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb",
              "C4": "c4", "C3": "c3", "C2": "c2", "C1": "c1", "C0": "c0", "EN": "en",
              "PD": "pd", "CAL": "cal", "CALSEL1": "cs1", "CALSEL0": "cs0", "IUNIT": "iunit",
              "VCAL_A": "vcala", "VCAL_M": "vcalm", "VCAL_B": "vcalb", "OUT": "out"}


def loaded_qvco(env, band, vtune):
    """The qvco with its bias and every load it has in the top level.

    The loads are those of the model bench's C_VTUNE deck: coils, four
    buffers on 30 fF, div2 and its twin, c2c on 15 fF. VTUNE is held at
    vtune through 50 ohm and the band code is static.
    """
    vdd = float(env["SIGNOFF_VDD"])
    netlist = open(env["SIGNOFF_NETLIST"]).read()

    def buffer(name, source, out):
        return instance(netlist, "buf", name, {"VDD": "vdd", "VSS": "vss", "IN": source,
                                               "OUT": out, "PD": "pd"})

    def divider(name, nodes):
        return instance(netlist, "div2", name, {
            "VDD": "vdd", "VSS": "vss", **dict(zip(("INP", "INN", "OIP", "OIN", "OQP", "OQN"),
                                                   nodes)), "IBIAS": "icml", "PD": "pd"})

    lines = [
        f"* loaded qvco for the noise estimate, {env['SIGNOFF_CORNER']}, band {band}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/coil.sp",
        f".temp {env['SIGNOFF_TEMP']}",
        f"Vdd   vdd 0 {vdd}",
        "Vss   vss 0 0",
        "Vpd   pd 0 0",
        f"Vpdn  pd_n 0 {vdd}",
        instance(netlist, "bias", "Xbias", BIAS_NODES),
        "* the pump's unit diode on icp, as in the model bench",
        "Xicp  icp icp vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 "
        "pd=82.3 ps=82.3",
    ]
    lines += [f"Rb{k} b{k} {'vdd' if (band >> k) & 1 else 'vss'} 1k" for k in range(5)]
    lines += [
        f"Vtune vtune_s 0 {vtune:.5f}",
        "Rtune vtune_s vtune 50",
        instance(netlist, "qvco", "Xqvco", QVCO_NODES),
        "Xcoili ip in vss coil",
        "Xcoilq qp qn vss coil",
        buffer("Xbi", "ip", "lo_i"),
        buffer("Xbib", "in", "lo_ib"),
        buffer("Xbq", "qp", "lo_q"),
        buffer("Xbqb", "qn", "lo_qb"),
        "Cli   lo_i  vss 30f",
        "Clib  lo_ib vss 30f",
        "Clq   lo_q  vss 30f",
        "Clqb  lo_qb vss 30f",
        divider("Xd2", ("ip", "in", "d2ip", "d2in", "d2qp", "d2qn")),
        divider("Xd2t", ("qp", "qn", "t2ip", "t2in", "t2qp", "t2qn")),
        buffer("Xc2c", "d2ip", "ck2g"),
        "Cck   ck2g vss 15f",
        ".ic v(ip)=1.05 v(in)=0.75 v(qp)=0.90 v(qn)=0.90",
    ]
    return "\n".join(lines) + "\n"


def transient(circuit, t_stop, step, t_save=0.0, saves=None, raw="tran.raw"):
    save = [".save " + " ".join(saves)] if saves else []
    return "\n".join([circuit, *save, ".control", "set num_threads=1",
                      "option method=trap klu",
                      f"tran 1p {t_stop:.6e} {t_save:.6e} {step:.4e}",
                      "set filetype=binary", f"write {raw}", "rusage time",
                      ".endc", ".end", ""])


def kick_source(times):
    """PWL current into IP: one triangle of KICK_CHARGE at each time."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}",
                   f"{t + KICK_WIDTH / 2:.6e} 0"]
    return "Ikick 0 ip PWL(" + " ".join(points) + ")"


def column(names, data, node):
    for key in (node, f"v({node})"):
        if key in names:
            return data[:, names.index(key)]
    raise NoiseError(f"no vector {node} in the raw file")


def rising(names, data, plus, minus):
    t = data[:, 0]
    return waves.crossings(t, column(names, data, plus) - column(names, data, minus), 0.0)


def isf_from_kicks(ref_edges, kicked_edges, kick_times, charge):
    """Phase (rad, after IP-IN rises) and h (rad/C) of each kick.

    A kick's phase shift is the change of the kicked run's edge delay against
    the reference between the WINDOW cycles before it and those before the
    next kick (or the end of the run).
    """
    ref_edges = np.asarray(ref_edges)
    kicked_edges = np.asarray(kicked_edges)
    count = min(ref_edges.size, kicked_edges.size)
    if count < 4:
        raise NoiseError("too few oscillator edges to compare")
    period = float(np.median(np.diff(ref_edges)))
    delay = kicked_edges[:count] - ref_edges[:count]
    if np.max(np.abs(delay)) > period / 4:
        raise NoiseError("kicked and reference edges do not pair (cycle slipped)")
    edges = ref_edges[:count]

    def mean_delay_before(t):
        pick = (edges < t - 0.25 * period) & (edges >= t - (WINDOW + 0.25) * period)
        if np.count_nonzero(pick) < WINDOW - 1:
            raise NoiseError(f"no edges before {t * 1e9:.3f} ns")
        return float(np.mean(delay[pick]))

    phases, h = [], []
    ends = list(kick_times[1:]) + [edges[-1] + 0.5 * period]
    for t, end in zip(kick_times, ends):
        last = edges[edges <= t]
        if last.size == 0:
            raise NoiseError("kick before the first edge")
        phases.append(2 * math.pi * ((t - last[-1]) / period % 1.0))
        shift = mean_delay_before(end) - mean_delay_before(t)
        h.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(h), period


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier coefficients [a0, a1, b1, a2, b2, ...]."""
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    basis = np.array(columns).T
    if basis.shape[0] < basis.shape[1]:
        raise NoiseError("fewer kicks than Fourier terms")
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    out = np.full_like(phases, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        out += (coefficients[2 * k - 1] * np.cos(k * phases)
                + coefficients[2 * k] * np.sin(k * phases))
    return out


def held_deck(circuit, names, snapshots, outputs, frequency, drop=()):
    """Every node held at a snapshot: tank nodes by sources, the rest by 1 MH.

    snapshots: list of {node: voltage}; outputs: {"lines": extra netlist
    lines, "names": nodes whose noise is run at each snapshot at frequency}.
    """
    lines = [line for line in circuit.splitlines()
             if not line.lower().startswith(".ic") and not line.startswith(drop)]
    held = [n for n in names if n not in driven_nodes(lines)]
    for k, node in enumerate(held):
        value = snapshots[0][node]
        if node in TANK:
            lines.append(f"Vh_{node} {node} 0 DC {value:.6f}")
        else:
            lines.append(f"Vf{k} f{k} 0 DC {value:.6f}")
            lines.append(f"Lf{k} f{k} {node} {FORCE_L:g}")
    lines.append("Vdd_ac vdd_ac 0 DC 0 AC 1")
    lines.append("Rdd_ac vdd_ac 0 1")
    lines += outputs["lines"]
    control = [".control", "set num_threads=1"]
    for s, snap in enumerate(snapshots):
        for k, node in enumerate(held):
            source = f"vh_{node}" if node in TANK else f"vf{k}"
            control.append(f"alter {source} dc = {snap[node]:.6f}")
        for label in outputs["names"]:
            control += [f"noise v({label}) vdd_ac lin 1 {frequency:.6e} {frequency:.6e}",
                        f"echo held {s} {label}", "print onoise_spectrum", "destroy all"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def driven_nodes(lines):
    """Nodes tied to a voltage source: holding them too would short it."""
    driven = {"0", "gnd"}
    for line in lines:
        parts = line.split()
        if len(parts) >= 3 and parts[0][0] in "Vv":
            driven.update(p.lower() for p in parts[1:3])
    return driven


def parse_held(log):
    found = {}
    for s, label, value in re.findall(
            r"^held (\d+) (\S+)\s*\n(?:.*\n)*?onoise_spectrum\s*=\s*([-+0-9.eE]+)", log, re.M):
        if not float(value) > 0:
            raise NoiseError(f"held noise {label} at point {s}: {value}, no source reached it")
        found[(int(s), label)] = float(value) ** 2
    return found


def current_outputs(weights_pairs):
    """CCVS outputs reading the held sources' currents, one per label."""
    lines, names = [], []
    for label, terms in weights_pairs.items():
        previous = "0"
        for j, node in enumerate(terms):
            out = label if j == len(terms) - 1 else f"{label}_{j}"
            lines.append(f"H{label}_{j} {out} {previous} Vh_{node} 1")
            previous = out
        names.append(label)
    return {"lines": lines, "names": names}


def tank_noise(work, circuit, names, data, edge, period, frequency):
    """Short-circuit noise currents into the tank nodes at PHASES points.

    Returns the per-phase PSD matrix S[k][i][j] (A^2/Hz, real part) of the
    currents into TANK, from single and pairwise-summed outputs.
    """
    t = data[:, 0]
    nodes = [node_name(n) for n in names]
    snapshots = []
    for k in range(PHASES):
        instant = edge + period * k / PHASES
        snap = {}
        for j, node in enumerate(nodes):
            if node is not None:
                snap[node] = float(np.interp(instant, t, data[:, j]))
        snapshots.append(snap)
    pairs = {f"o_{a}": [a] for a in TANK}
    for i, a in enumerate(TANK):
        for b in TANK[i + 1:]:
            pairs[f"o_{a}_{b}"] = [a, b]
    outputs = current_outputs(pairs)
    keep = [n for n in nodes if n is not None]
    text = held_deck(circuit, keep, snapshots, outputs, frequency,
                     drop=("Xcoili", "Xcoilq", "Ikick"))
    result = run(os.path.join(work, "tank_held"), text)
    found = parse_held(result.log)
    matrix = np.zeros((PHASES, 4, 4))
    for k in range(PHASES):
        for i, a in enumerate(TANK):
            key = (k, f"o_{a}")
            if key not in found:
                raise NoiseError(f"tank_held: no noise for phase {k} node {a}")
            matrix[k, i, i] = found[key]
        for i, a in enumerate(TANK):
            for j in range(i + 1, 4):
                b = TANK[j]
                both = found.get((k, f"o_{a}_{b}"))
                if both is None:
                    raise NoiseError(f"tank_held: no noise for phase {k} pair {a} {b}")
                cross = 0.5 * (both - matrix[k, i, i] - matrix[k, j, j])
                matrix[k, i, j] = matrix[k, j, i] = cross
    return matrix, snapshots


def coil_noise(frequency, temp_c):
    """Differential current noise (A^2/Hz) of a coil's series R and each
    end's substrate path, from the values in spice/coil.sp."""
    text = open(os.path.join(ROOT, "spice", "coil.sp")).read()
    values = {}
    for name in ("L1", "R1", "Cox_a", "Rsub_a"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)([a-z]*)", text, re.M)
        if not match:
            raise NoiseError(f"coil.sp: no {name}")
        scale = {"": 1, "n": 1e-9, "f": 1e-15, "p": 1e-12}[match.group(2)]
        values[name] = float(match.group(1)) * scale
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    w = 2 * math.pi * frequency
    series = kt4 * values["R1"] / abs(values["R1"] + 1j * w * values["L1"]) ** 2
    admittance = 1.0 / (values["Rsub_a"] + 1.0 / (1j * w * values["Cox_a"]))
    substrate = kt4 * admittance.real
    return {"series_a2_hz": series, "substrate_a2_hz": substrate, **values}


def offset_netlist(netlist_text, plateaus):
    """The netlist with a PWL gate offset on each stepped device."""
    out = netlist_text
    for device, pwl in plateaus.items():
        pattern = re.compile(rf"^({device}\s+)(\S+)(\s+)(\S+)(.*)$", re.M)
        match = pattern.search(out)
        if not match:
            raise NoiseError(f"qvco netlist: no device {device}")
        gate = match.group(4)
        line = (f"{match.group(1)}{match.group(2)}{match.group(3)}g_{device.lower()}"
                f"{match.group(5)}\nVoff_{device.lower()} g_{device.lower()} {gate} PWL({pwl})")
        out = out[:match.start()] + line + out[match.end():]
    return out


def device_line(netlist_text, device):
    match = re.search(rf"^{device}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*?)(\s*\$.*)?$",
                      netlist_text, re.M)
    if not match:
        raise NoiseError(f"qvco netlist: no device {device}")
    return match.group(1, 2, 3, 4), match.group(5)


def node_map(port_map, node):
    """A qvco subcircuit node as the top level names it."""
    return port_map.get(node.upper(), f"xqvco.{node.lower()}")



def plateau_pwl(index_list, t0=T_START, ramp=0.2e-9):
    """PWL text: OFFSET times SIGNS in the plateaus of each listed group."""
    points = [(0.0, 0.0), (t0, 0.0)]
    for group in range(len(GROUPS)):
        start = t0 + len(SIGNS) * group * PLATEAU
        for k, sign in enumerate(SIGNS):
            begin = start + k * PLATEAU
            level = sign * OFFSET if group in index_list else 0.0
            points += [(begin + ramp, level), (begin + PLATEAU, level)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def plateau_sensitivity(freqs):
    """Hz/V from the frequencies of one group's SIGNS plateaus."""
    if len(freqs) != len(SIGNS):
        raise NoiseError(f"{len(freqs)} plateau frequencies for {len(SIGNS)} plateaus")
    return sum(sign * f for sign, f in zip(SIGNS, freqs)) / (len(SIGNS) * OFFSET)


def qvco_noise(env, work, band, vtune, temp):
    """ISF, held-node noise and flicker sensitivities of the loaded qvco."""
    netlist = open(env["SIGNOFF_NETLIST"]).read()
    period_guess = 1 / 3.6e9
    t_stop = T_START + (KICKS * KICK_SPACING + 2 * WINDOW + 4) * period_guess
    t_save = T_START - 1e-9
    circuit = loaded_qvco(env, band, vtune)

    # reference run, every node kept from t_save
    folder = os.path.join(work, "qvco_reference")
    reference = run(folder, transient(circuit, t_stop, STEP_FINE, t_save),
                    outputs=["tran.raw"])
    names, data = read_raw(os.path.join(folder, "tran.raw"))
    os.remove(os.path.join(folder, "tran.raw"))
    ref_edges = rising(names, data, "ip", "in")
    q_edges = rising(names, data, "qp", "qn")
    ref_edges = ref_edges[ref_edges > T_START]
    if ref_edges.size < KICKS * KICK_SPACING + 2 * WINDOW:
        raise NoiseError(f"qvco reference: {ref_edges.size} cycles, oscillator not running")
    period = float(np.median(np.diff(ref_edges)))
    later = q_edges[q_edges > ref_edges[0]]
    q_lag = 2 * math.pi * ((later[0] - ref_edges[0]) / period % 1.0)

    # kicked run, one kick a KICK_SPACING cycles, phase stepped by 1/KICKS
    first = 2 * WINDOW
    kick_times = [float(ref_edges[first + k * KICK_SPACING] + (k + 0.5) / KICKS * period)
                  for k in range(KICKS)]
    folder = os.path.join(work, "qvco_kicked")
    kicked_text = transient(circuit + "\n" + kick_source(kick_times), t_stop, STEP_FINE,
                            t_save, saves=["v(ip)", "v(in)"])
    kicked = run(folder, kicked_text, outputs=["tran.raw"])
    k_names, k_data = read_raw(os.path.join(folder, "tran.raw"))
    kicked_edges = rising(k_names, k_data, "ip", "in")
    kicked_edges = kicked_edges[kicked_edges > T_START]
    phases, h, _ = isf_from_kicks(ref_edges, kicked_edges, kick_times, KICK_CHARGE)
    coefficients = fourier_fit(phases, h)

    # held-node noise at PHASES points of one cycle
    frequency = 1.0 / period
    matrix, snapshots = tank_noise(work, circuit, names, data, float(ref_edges[1]),
                                   period, frequency)
    grid = 2 * math.pi * np.arange(PHASES) / PHASES
    # Q lags I: QP's waveform is IP's delayed by q_lag, so h_QP(x) = h_IP(x - q_lag)
    shifts = {"ip": 0.0, "in": math.pi, "qp": q_lag, "qn": q_lag + math.pi}
    weights = np.array([fourier_eval(coefficients, grid - shifts[n]) for n in TANK]).T
    white = np.einsum("ki,kij,kj->k", weights, matrix, weights)
    if np.any(white < 0):
        raise NoiseError("held-node noise: a negative weighted density")

    # coils: differential noise on each tank, stationary
    coil = coil_noise(frequency, temp)
    fine = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    h_ip = fourier_eval(coefficients, fine)
    h_in = fourier_eval(coefficients, fine - math.pi)
    h_qp = fourier_eval(coefficients, fine - q_lag)
    h_qn = fourier_eval(coefficients, fine - q_lag - math.pi)
    differential = np.mean((h_ip - h_in) ** 2) + np.mean((h_qp - h_qn) ** 2)
    single = np.mean(h_ip ** 2 + h_in ** 2 + h_qp ** 2 + h_qn ** 2)
    coil_density = coil["series_a2_hz"] * differential + coil["substrate_a2_hz"] * single

    flicker = qvco_flicker(env, work, circuit, netlist, names, data, ref_edges, period,
                           snapshots[0])
    edges = buffer_edges(work, circuit, names, data, ref_edges, period)
    return {
        "edges": edges,
        "band": band, "vtune": vtune, "period_s": period, "q_lag_rad": q_lag,
        "kick_phase_rad": phases.tolist(), "isf_rad_per_c": h.tolist(),
        "isf_fourier": coefficients.tolist(),
        "isf_rms_rad_per_c": float(np.sqrt(np.mean(h_ip ** 2))),
        "held_phase_rad": grid.tolist(),
        "held_density": white.tolist(),
        # d(phase)/dt noise density, (rad/s)^2/Hz, white
        "white_rad2_s2_hz": float(np.mean(white)),
        "coil_rad2_s2_hz": float(coil_density),
        "coil": coil,
        "flicker": flicker,
        "cpu_s": [reference.analysis_s, kicked.analysis_s],
    }


def qvco_flicker(env, work, circuit, netlist, names, data, edges, period, snapshot):
    """Frequency sensitivity to gate offsets and the gate-referred noise.

    One transient steps +-OFFSET on the gates of XNIP, XPIP, XTI and both
    tails in turn; a .noise deck at one held point gives the gate-referred
    noise of a lone copy of each device at its mean bias over the cycle, and
    the noise on the tail gate node (the bias chain, both tails at once).
    """
    # sensitivity transient
    devices = sorted({d for _, group in GROUPS for d in group})
    plateaus = {d: plateau_pwl([g for g, (_, group) in enumerate(GROUPS) if d in group])
                for d in devices}
    changed = offset_netlist(netlist, plateaus)
    folder = os.path.join(work, "qvco_offsets")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "netlist.spice")
    with open(path, "w") as handle:
        handle.write(changed)
    text = circuit.replace(f".include {env['SIGNOFF_NETLIST']}", f".include {path}")
    if text == circuit:
        raise NoiseError("loaded qvco: netlist include not found")
    t_stop = T_START + len(SIGNS) * len(GROUPS) * PLATEAU
    result = run(folder, transient(text, t_stop, STEP_COARSE, T_START - 1e-9,
                                   saves=["v(ip)", "v(in)"]), outputs=["tran.raw"])
    o_names, o_data = read_raw(os.path.join(folder, "tran.raw"))
    o_edges = rising(o_names, o_data, "ip", "in")
    sensitivity = {}
    for g, (label, _) in enumerate(GROUPS):
        freqs = []
        for k in range(len(SIGNS)):
            end = T_START + (len(SIGNS) * g + k + 1) * PLATEAU
            e = o_edges[(o_edges > end - PLATEAU_MEASURE) & (o_edges <= end)]
            if e.size < 10:
                raise NoiseError(f"offset run: {e.size} edges in plateau {label}")
            slope = np.polyfit(np.arange(e.size), e, 1)[0]
            freqs.append(1.0 / slope)
        sensitivity[label] = plateau_sensitivity(freqs)

    # mean bias of each device over one cycle
    t = data[:, 0]
    cycle = (t >= edges[1]) & (t < edges[1] + period)
    nodes = [node_name(n) for n in names]

    def mean_of(node):
        if node in ("vss", "0"):
            return 0.0
        if node == "vdd":
            return float(env["SIGNOFF_VDD"])
        if node not in nodes:
            raise NoiseError(f"no node {node} in the reference run")
        return float(np.mean(data[cycle, nodes.index(node)]))

    lone = []
    for device in ("XNIP", "XPIP", "XTI"):
        terminals, rest = device_line(netlist, device)
        bias = [mean_of(node_map(QVCO_NODES, n)) for n in terminals]
        tag = device.lower()
        lone += [f"Vd_{tag} d_{tag} 0 DC {bias[0]:.5f}",
                 f"Vg_{tag} g_{tag} 0 DC {bias[1]:.5f} AC 1",
                 f"Vs_{tag} s_{tag} 0 DC {bias[2]:.5f}",
                 f"Vb_{tag} b_{tag} 0 DC {bias[3]:.5f}",
                 f"Xlone_{tag} d_{tag} g_{tag} s_{tag} b_{tag} {rest}",
                 f"Ho_{tag} o_{tag} 0 Vd_{tag} 1"]
    keep = [n for n in nodes if n is not None]
    held = held_deck(circuit, keep, [snapshot], {"lines": lone, "names": []}, 1e9,
                     drop=("Xcoili", "Xcoilq"))
    body = held.split("\n.control", 1)[0]
    control = [".control", "set num_threads=1"]
    sweep = "dec 5 1e3 1e9"
    tail_gate = node_map(QVCO_NODES, device_line(netlist, "XTI")[0][1])
    if tail_gate not in nodes:
        raise NoiseError(f"tail gate {tail_gate} is not a node of the reference run")
    control += [f"noise v({tail_gate}, vdd) vdd_ac {sweep}", "setplot noise1",
                "wrdata pbias.txt onoise_spectrum", "destroy all"]
    for device in ("XNIP", "XPIP", "XTI"):
        tag = device.lower()
        control += [f"noise v(o_{tag}) vg_{tag} {sweep}", "setplot noise1",
                    f"wrdata gate_{tag}.txt inoise_spectrum", "destroy all"]
    control += [".endc", ".end", ""]
    folder = os.path.join(work, "qvco_flicker")
    outputs = ["pbias.txt"] + [f"gate_{d.lower()}.txt" for d in ("XNIP", "XPIP", "XTI")]
    run(folder, body + "\n" + "\n".join(control), outputs=outputs)
    spectra = {}
    for label, name in (("pbias", "pbias.txt"), ("nmos", "gate_xnip.txt"),
                        ("pmos", "gate_xpip.txt"), ("tail", "gate_xti.txt")):
        table = np.loadtxt(os.path.join(folder, name), ndmin=2)
        if not usable(table):
            raise NoiseError(f"qvco flicker: unreadable or empty {name}")
        spectra[label] = {"f": table[:, 0].tolist(), "v2_hz": (table[:, 1] ** 2).tolist()}
    return {"k_hz_per_v": sensitivity, "gate": spectra, "offset_v": OFFSET,
            "cpu_s": result.analysis_s}


# -----------------------------------------------------------------------------
# Edge timing noise
# -----------------------------------------------------------------------------
EDGE_SWEEP = "dec 5 1e3 1e11"
NODE_C_FREQUENCY = 1e9
EDGE_STEP = 2e-12           # 20 points an edge of 40 ps


def snapshot_at(names, data, instant):
    t = data[:, 0]
    snap = {}
    for j, name in enumerate(names):
        node = node_name(name)
        if node is not None:
            snap[node] = float(np.interp(instant, t, data[:, j]))
    return snap


def last_crossing(t, v, level, before, window):
    """Time and slope (V/s) of v's last crossing of level in (before - window, before]."""
    above = v >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    times = t[index] + (t[index + 1] - t[index]) * (level - v[index]) / (v[index + 1] - v[index])
    pick = np.nonzero((times <= before) & (times > before - window))[0]
    if pick.size == 0:
        return None
    k = index[pick[-1]]
    slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    return float(times[pick[-1]]), abs(float(slope))


def edge_noise(work, tag, circuit, names, data, chain, before, window, level, drop=()):
    """Noise current into each node of chain at its own edge.

    Walking back from the output, each stage's edge is the last one before
    the edge it drove, so a node that also toggles on other cycles is not
    taken at an unrelated edge. At that instant every node is held, the
    stage's output by a source whose current is the noise into it, the rest
    through 1 MH. Holding the output breaks any latch loop through it, whose
    gain at a frozen point the real edge never sees. The node's capacitance
    at that point (AC at NODE_C_FREQUENCY) times its slope is the current
    that moves the edge; the source's DC current misses the part a coupling
    capacitor carries. Returns {node: {t, slope, swing, c_node, i_edge, f,
    i2_hz}}.
    """
    t = data[:, 0]
    nodes = [node_name(n) for n in names]
    keep = [n for n in nodes if n is not None]
    base = [line for line in circuit.splitlines()
            if not line.lower().startswith(".ic") and not line.startswith(drop)]
    driven = driven_nodes(base)
    stages = {}
    for index, node in enumerate(reversed(chain)):
        if node not in nodes:
            raise NoiseError(f"{tag}: no node {node} in the run")
        wave = data[:, nodes.index(node)]
        span = (t > before - window) & (t <= before)
        if level is None:
            # a self-biased or CML node switches about its own mean
            cross = float(np.mean(wave[span]))
        else:
            cross = level
        found = last_crossing(t, wave, cross, before, window)
        if found is None:
            raise NoiseError(f"{tag}: {node} has no edge before {before * 1e9:.3f} ns")
        instant, slope = found
        snap = snapshot_at(names, data, instant)
        lines = list(base)
        for k, other in enumerate(n for n in keep if n not in driven):
            if other == node:
                lines.append(f"Vh_out {node} 0 DC {snap[node]:.6f} AC 1")
            else:
                lines += [f"Vf{k} f{k} 0 DC {snap[other]:.6f}",
                          f"Lf{k} f{k} {other} {FORCE_L:g}"]
        lines += ["Hsense o 0 Vh_out 1", "Vdd_ac vdd_ac 0 DC 0 AC 1", "Rdd_ac vdd_ac 0 1",
                  ".control", "set num_threads=1", "op", "let i_edge = i(Vh_out)",
                  'echo "i_edge = $&i_edge"',
                  f"ac lin 1 {NODE_C_FREQUENCY:g} {NODE_C_FREQUENCY:g}",
                  f"let c_node = abs(imag(i(Vh_out))) / (2 * pi * {NODE_C_FREQUENCY:g})",
                  'echo "c_node = $&c_node"', "destroy all",
                  f"noise v(o) vdd_ac {EDGE_SWEEP}", "setplot noise1",
                  "wrdata edge.txt onoise_spectrum", ".endc", ".end", ""]
        folder = os.path.join(work, tag, f"stage{len(chain) - 1 - index}")
        result = run(folder, "\n".join(lines), outputs=["edge.txt"])
        figures = result.figures()
        if "i_edge" not in figures or not figures.get("c_node", 0) > 0:
            raise NoiseError(f"{tag}: no edge current or node capacitance for {node}")
        table = np.loadtxt(os.path.join(folder, "edge.txt"), ndmin=2)
        if not usable(table):
            raise NoiseError(f"{tag}: unreadable or empty noise of {node}")
        stages[node] = {"t": instant, "slope": slope,
                        "swing": float(np.ptp(wave[(t > instant - window) & (t < instant + window)])),
                        "i_edge": abs(figures["i_edge"]), "c_node": figures["c_node"],
                        "f": table[:, 0].tolist(),
                        "i2_hz": (table[:, 1] ** 2).tolist()}
        before = instant
    return stages


def buffer_edges(work, circuit, names, data, edges, period):
    """Output buffer, c2c and div2 edges, from the loaded qvco's reference run."""
    end = float(edges[-1])
    out = {}
    # the chain's input nodes sit at their self-bias point, so each node
    # crosses its own mean over the window
    out["buffer"] = edge_noise(work, "edge_buffer", circuit, names, data,
                               ["xbi.gate", "xbi.stage1", "xbi.stage2", "lo_i"],
                               end, period, None, drop=("Xcoili", "Xcoilq"))
    out["div2"] = edge_noise(work, "edge_div2", circuit, names, data,
                             ["d2ip", "xc2c.gate", "xc2c.stage1", "xc2c.stage2", "ck2g"],
                             end, 2 * period, None, drop=("Xcoili", "Xcoilq"))
    return out


def div16_circuit(env):
    vdd = float(env["SIGNOFF_VDD"])
    half = 0.25e-9
    return "\n".join([
        f"* div16 edge noise, {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".temp {env['SIGNOFF_TEMP']}",
        f"Vdd  vdd 0 {vdd}",
        "Vss  vss 0 0",
        "* 2 GHz clock with 40 ps edges through 100 ohm, as c2c drives it",
        f"Vck  ck_s 0 PULSE(0 {vdd} 0.5n 40p 40p {half - 40e-12:.4e} {2 * half:.4e})",
        "Rck  ck_s clk 100",
        f"Vrst rst_s 0 PULSE(0 {vdd} 1.1n 100p 100p 1 2)",
        "Rrst rst_s rstb 100",
        "* the release, as cap16 hands it on: REL rises 0.5 ns after RSTB",
        f"Vrel rel_s 0 PULSE(0 {vdd} 1.6n 100p 100p 1 2)",
        "Rrel rel_s rel 100",
        instance(open(env["SIGNOFF_NETLIST"]).read(), "div16", "Xdiv", {
            "VDD": "vdd", "VSS": "vss", "CLK": "clk", "RSTB": "rstb", "REL": "rel",
            "S3": "s3", "S2": "s2",
            "S1": "s1", "S0": "s0", "OUT": "fb"}),
        "* the pfd's FB input and wire",
        "Cfb  fb vss 10f",
        "",
    ])


def pfd_circuit(env, vcal):
    vdd = float(env["SIGNOFF_VDD"])
    netlist = open(env["SIGNOFF_NETLIST"]).read()
    t_ref = 8e-9
    return "\n".join([
        f"* pfd edge noise, {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".temp {env['SIGNOFF_TEMP']}",
        f"Vdd  vdd 0 {vdd}",
        "Vss  vss 0 0",
        "* REF and FB, 50 ps edges through 50 ohm, FB 20 ps behind",
        f"Vref ref_s 0 PULSE(0 {vdd} 1n 50p 50p {t_ref / 2 - 50e-12:.4e} {t_ref:.4e})",
        "Rref ref_s ref 50",
        f"Vfb  fb_s 0 PULSE(0 {vdd} 1.02n 50p 50p {t_ref / 2 - 50e-12:.4e} {t_ref:.4e})",
        "Rfb  fb_s fb 50",
        f"Ven  en 0 {vdd}",
        instance(netlist, "pfd", "Xpfd", {
            "VDD": "vdd", "VSS": "vss", "REF": "ref", "FB": "fb", "EN": "en", "UP": "up",
            "UPB": "upb", "DN": "dn", "DNB": "dnb", "LOCKWIN": "lockwin"}),
        "* the pump as load, code 16, OUT held at vcal_m",
        "Iunit vdd iunit 60u",
        f"Vcala vcala 0 {vcal[0]:.4f}",
        f"Vcalm vcalm 0 {vcal[1]:.4f}",
        f"Vcalb vcalb 0 {vcal[2]:.4f}",
        "Rc4 c4 vdd 1k",
        "Rc3 c3 vss 1k", "Rc2 c2 vss 1k", "Rc1 c1 vss 1k", "Rc0 c0 vss 1k",
        "Rcal cal vss 1k", "Rs1 cs1 vss 1k", "Rs0 cs0 vss 1k", "Rpd pd vss 1k",
        instance(netlist, "cp", "Xcp", PUMP_NODES),
        f"Vout out 0 {vcal[1]:.4f}",
        "",
    ])


def chain_noise(work, tag, circuit, t_stop, chains, level, window):
    """One transient, then each chain's stages at the last edge of its output.

    chains: {label: [nodes, input to output]}; the output's last rising
    crossing of level ends the chain.
    """
    folder = os.path.join(work, f"{tag}_tran")
    result = run(folder, transient(circuit, t_stop, EDGE_STEP), outputs=["tran.raw"])
    names, data = read_raw(os.path.join(folder, "tran.raw"))
    os.remove(os.path.join(folder, "tran.raw"))
    out = {}
    for label, chain in chains.items():
        edges = waves.crossings(data[:, 0], column(names, data, chain[-1]), level)
        if edges.size < 1:
            raise NoiseError(f"{tag}: no rising edge on {chain[-1]}")
        out[label] = edge_noise(work, f"{tag}_{label}", circuit, names, data, chain,
                                float(edges[-1]) + 1e-12, window, level)
    return out, result.analysis_s


def divider_edges(env, work):
    vdd = float(env["SIGNOFF_VDD"])
    chain = ["xdiv.b0", "xdiv.qb0", "xdiv.b1", "xdiv.qb1", "xdiv.b2", "xdiv.qb2",
             "xdiv.b3", "xdiv.qb3", "s3", "xdiv.oa", "xdiv.ob", "fb"]
    stages, cpu = chain_noise(work, "edge_div16", div16_circuit(env), 20e-9, {"fb": chain},
                              vdd / 2, 1.5e-9)
    return stages["fb"], cpu


def detector_edges(env, work, vcal):
    vdd = float(env["SIGNOFF_VDD"])
    return chain_noise(work, "edge_pfd", pfd_circuit(env, vcal), 9.5e-9,
                       {"up": ["xpfd.bu", "xpfd.tu", "up"], "dn": ["xpfd.bd", "xpfd.td", "dn"]},
                       vdd / 2, 0.5e-9)


# -----------------------------------------------------------------------------
# Pump and filter
# -----------------------------------------------------------------------------
def pump_noise(env, work, code, vcal):
    """Output noise current (A^2/Hz) of the pump with UP and DN on, OUT at vcal_m."""
    vdd = float(env["SIGNOFF_VDD"])
    bits = {f"c{k}": (code >> k) & 1 for k in range(5)}
    lines = [
        f"* pump noise, UP and DN on, code {code}, {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".temp {env['SIGNOFF_TEMP']}",
        f"Vdd  vdd 0 {vdd}",
        "Iunit vdd iunit 60u",
        f"Vcala vcala 0 {vcal[0]:.4f}",
        f"Vcalm vcalm 0 {vcal[1]:.4f}",
        f"Vcalb vcalb 0 {vcal[2]:.4f}",
        "* UP and DN both on: the reset overlap",
        "Rup up vdd 200", "Rupb upb 0 200", "Rdn dn vdd 200", "Rdnb dnb 0 200",
        "Ren en vdd 200", "Rcal cal 0 200", "Rs1 cs1 0 200", "Rs0 cs0 0 200", "Rpd pd 0 200",
    ]
    lines += [f"R{name} {name} {'vdd' if level else '0'} 200" for name, level in bits.items()]
    netlist = open(env["SIGNOFF_NETLIST"]).read()
    lines += [
        instance(netlist, "cp", "Xcp", {**PUMP_NODES, "VSS": "0"}),
        f"Vout out 0 {vcal[1]:.4f}",
        "Hout o 0 Vout 1",
        "Vdd_ac vdd_ac 0 DC 0 AC 1",
        "Rdd_ac vdd_ac 0 1",
        ".control", "set num_threads=1",
        "op",
        "let iout = i(Vout)",
        'echo "pump_both_on_a = $&iout"',
        "noise v(o) vdd_ac dec 5 1e3 1e9", "setplot noise1",
        "wrdata pump.txt onoise_spectrum",
        ".endc", ".end", "",
    ]
    result = run(os.path.join(work, "pump"), "\n".join(lines), outputs=["pump.txt"])
    table = np.loadtxt(os.path.join(work, "pump", "pump.txt"), ndmin=2)
    if not usable(table):
        raise NoiseError("pump: unreadable or empty noise")
    return {"code": code, "f": table[:, 0].tolist(), "i2_hz": (table[:, 1] ** 2).tolist(),
            "net_a": result.figures().get("pump_both_on_a")}


def filter_noise(env, work, c_vtune, r_feed):
    """VTUNE-side noise at the varactors with the pump open (V^2/Hz).

    The filter cell as drawn; the varactors' C_VTUNE sits behind r_feed. A
    first run keeps the feed noiseless (R1 and R3 alone), the second adds it.
    """
    lines = [
        f"* filter noise at the varactors, {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".temp {env['SIGNOFF_TEMP']}",
        "* the pump is a current source: open for noise",
        "Iin 0 cpout DC 0",
        "Rdc cpout 0 1e12",
        "Xlpf 0 cpout vtune lpf",
        f"Rfq vtune var {r_feed:.4g} noisy=0",
        f"Rfn vtune var_n {r_feed:.4g}",
        f"Cvq var 0 {c_vtune:.4g}",
        f"Cvn var_n 0 {c_vtune:.4g}",
        "Vdd_ac vdd_ac 0 DC 0 AC 1",
        "Rdd_ac vdd_ac 0 1",
        ".control", "set num_threads=1",
        "noise v(var) vdd_ac dec 5 1e3 1e9", "setplot noise1",
        "wrdata filter.txt onoise_spectrum", "destroy all",
        "noise v(var_n) vdd_ac dec 5 1e3 1e9", "setplot noise1",
        "wrdata feed.txt onoise_spectrum",
        ".endc", ".end", "",
    ]
    folder = os.path.join(work, "filter")
    run(folder, "\n".join(lines), outputs=["filter.txt", "feed.txt"])
    first = np.loadtxt(os.path.join(folder, "filter.txt"), ndmin=2)
    second = np.loadtxt(os.path.join(folder, "feed.txt"), ndmin=2)
    if first.shape != second.shape or not usable(first) or not usable(second):
        raise NoiseError("filter: unreadable or empty noise")
    return {"f": first[:, 0].tolist(), "filter_v2_hz": (first[:, 1] ** 2).tolist(),
            "feed_v2_hz": np.maximum(second[:, 1] ** 2 - first[:, 1] ** 2, 0).tolist()}


# -----------------------------------------------------------------------------
# Every source at one corner
# -----------------------------------------------------------------------------
def measure(env, work, *, qvco_band, qvco_vtune, code, vcal, c_vtune, r_feed, temp):
    """Every noise source of the estimate, as one JSON-ready dict."""
    os.makedirs(work, exist_ok=True)
    qvco = qvco_noise(env, work, qvco_band, qvco_vtune, temp)
    divider, cpu_divider = divider_edges(env, work)
    detector, cpu_detector = detector_edges(env, work, vcal)
    edges = qvco.pop("edges")
    return {
        "label": "estimate: ISF from charge kicks and .noise at operating points",
        "corner": env["SIGNOFF_CORNER"],
        "qvco": qvco,
        "pump": pump_noise(env, work, code, vcal),
        "filter": filter_noise(env, work, c_vtune, r_feed),
        "buffer": edges["buffer"],
        "div2": edges["div2"],
        "div16": divider,
        "pfd": detector,
        "temp": temp,
        "cpu_s": {"div16": cpu_divider, "pfd": cpu_detector},
    }


def rj_estimate(env, work, params, **options):
    """The model bench's entry; the budget itself is model/noise.py's."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "noise_budget", os.path.join(ROOT, "model", "noise.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.rj_estimate(env, work, params, **options)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_TEMP")


def environment():
    missing = [n for n in ENVIRONMENT if not os.environ.get(n)]
    if missing:
        raise NoiseError("missing environment: " + ", ".join(missing))
    return {n: os.environ[n] for n in ENVIRONMENT}


def main(argv=None):
    parser = argparse.ArgumentParser(description="block noise sources (estimate)")
    parser.add_argument("--qvco-band", type=int, default=16)
    parser.add_argument("--vcal", type=float, nargs=3, required=True,
                        metavar=("A", "M", "B"), help="calibration levels (V); VTUNE at M")
    parser.add_argument("--code", type=int, required=True, help="pump code")
    parser.add_argument("--c-vtune", type=float, required=True, help="F")
    parser.add_argument("--r-feed", type=float, required=True, help="ohm")
    parser.add_argument("--json", required=True, help="sources written here")
    args = parser.parse_args(argv)
    try:
        env = environment()
        work = os.path.join(env["SIGNOFF_DIR"], "noise")
        result = measure(env, work, qvco_band=args.qvco_band, qvco_vtune=args.vcal[1],
                         code=args.code, vcal=tuple(args.vcal), c_vtune=args.c_vtune,
                         r_feed=args.r_feed, temp=float(env["SIGNOFF_TEMP"]))
    except (NoiseError, SpiceError, waves.MeasureError, OSError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    with open(args.json, "w") as handle:
        json.dump(result, handle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
