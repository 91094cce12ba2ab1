#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wiring.py : the drawn qvco's wiring resistance and current density
# -----------------------------------------------------------------------------
"""Resistance and current density of the drawn qvco's wiring, from its widths.

The extraction is capacitance only, so the resistance that the layout puts
on the tank, the back-gate drive and the DC paths is computed here from the
drawn widths, lengths and cut counts that layout/qvco.py draws (it draws the
cell again, in memory) and the kit's figures: sheet and cut resistances and
current-density rules from the kit's technology LEF, the n-well's sheet
resistance and the licon's cut resistance from the kit's Magic tech file
(nominal extraction style). This script writes doc/qvco_wiring.md, which
says that it is generated; run it after any change of layout/qvco.py:

    $PYTHON_EXE layout/wiring.py [doc/qvco_wiring.md]

The model, segment by segment: a met3 track, a met4 riser or a met2 stub is
R_sheet x length / width, from one pin's centre to the other's; a cut array is
R_cut / cuts; a transistor's strips take a distributed load, so each strip
counts a third of its length; an n-well driven from tap rows takes the
uniform load of its diffusion, solved as a ladder with each tap behind its
contacts and straps. The Q half is the I half's mirror image, cut for cut, so
its figures are the I half's.

Current density at 125 C: the LEF gives each layer's average DC limit at
Tj = 90 C. It is carried to 125 C by Black's equation with Ea = 0.9 eV and
n = 2 (the same lifetime at 125 C), a factor of 0.28; a row is within the
rule with margin at a ratio of 0.8 or less.
"""

import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")     # one core
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import qvco  # noqa: E402

ROOT = HERE.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
TLEF = PDK / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
MAGIC = PDK / "libs.tech" / "magic" / "sky130A.tech"

EA, N_BLACK, KB = 0.9, 2.0, 8.617e-5
DERATE = math.exp(EA / (N_BLACK * KB) * (1 / 398.15 - 1 / 363.15))
MARGIN = 0.8

# currents (mA), from the schematic's operating point: 3 mA a tail, 1.5 mA a
# pair device
I_TAIL, I_PAIR = 3.0, 1.5
TAIL_ROWS = 5


def kit():
    """Sheet (ohm/sq) and cut (ohm) resistances, DC limits at 90 C (mA/um or
    mA a cut), by LEF layer name; nwell and licon from Magic's tech file."""
    out, layer = {}, None
    for line in TLEF.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "LAYER" and len(w) == 2:
            layer = w[1]
            out[layer] = {}
        elif w[0] == "END" and len(w) == 2 and w[1] == layer:
            layer = None
        elif layer and w[0] == "RESISTANCE":
            out[layer]["r"] = float(w[2] if w[1] == "RPERSQ" else w[1])
        elif layer and w[0] == "DCCURRENTDENSITY":
            out[layer]["j90"] = float(w[2])
    magic = MAGIC.read_text().splitlines()
    at = next(i for i, line in enumerate(magic) if line.strip().startswith("style ngspice"))
    for line in magic[at:]:
        w = line.split()
        if len(w) >= 3 and w[0] == "resist" and w[1] == "(nwell)/well":
            out["nwell"] = {"r": float(w[2]) / 1000}
        if len(w) >= 3 and w[0] == "contact" and w[1] == "ndc,nsc":
            out["licon_n"] = {"r": float(w[2]) / 1000}
        if "nwell" in out and "licon_n" in out:
            break
    return out


K = kit()
LAYER = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5",
         "via1": "via", "via2": "via2", "via3": "via3", "mcon": "mcon"}


def rsh(layer):
    return K[LAYER[layer]]["r"]


def jmax(layer):
    """The limit at 125 C: mA/um for a metal, mA a cut for a via."""
    return K[LAYER[layer]]["j90"] * DERATE


def ncut(size, space, w, h):
    """Cuts that qvco.cut_array places in a w x h box."""
    nx = max(1, int((w + space + 1e-9) // (size + space)))
    ny = max(1, int((h + space + 1e-9) // (size + space)))
    return nx * ny


def wire(layer, length, width):
    return rsh(layer) * abs(length) / width


# -----------------------------------------------------------------------------
# the drawn cell
# -----------------------------------------------------------------------------
class Drawn:
    def __init__(self):
        import tempfile
        with tempfile.TemporaryDirectory() as tmp:
            self.ly, self.top, self.placed = qvco.build(Path(tmp) / "qvco.gds")
        b = self.top.cell.dbbox()
        self.size = (b.width(), b.height())
        self.extent = qvco.build.extent
        self.stubs = qvco.build.stubs
        self.sch = qvco.schematic()
        self.cells = {name: pl.cell for _, pl, name in self.placed}
        self.where = {name: pl for _, pl, name in self.placed}

    def track(self, ch, net):
        x1, x2, t1, t2 = self.extent[(ch, net)]
        return t1, t2

    def stubs_of(self, net):
        return [s for s in self.stubs if s[4] == net]

    def stub(self, pin):
        found = [s for s in self.stubs if s[5] == pin]
        if len(found) != 1:
            raise SystemExit(f"wiring.py: {len(found)} stubs for {pin}")
        return found[0]

    def landing(self, stub):
        """Via2 cuts where a stub meets its track, and their resistance."""
        t1, t2 = self.track(stub[6], stub[4])
        n = ncut(0.2, 0.2, stub[2] - stub[0] - 0.1, t2 - t1 - 0.13)
        return n, K["via2"]["r"] / n

    def stub_r(self, stub):
        return wire("m2", stub[3] - stub[1], stub[2] - stub[0])

    def along(self, ch, net, xa, xb):
        t1, t2 = self.track(ch, net)
        return wire("m3", xb - xa, t2 - t1)

    def riser(self, net, ch_a, ch_b):
        """A met4 riser between two channels' tracks, with its via3 arrays;
        returns (x, ohm)."""
        xr = qvco.RISERS[net][0]
        w = qvco.RISER_WIDE.get(net, 1.2 if net in qvco.WIDE else 0.6)
        r = 0.0
        for ch in (ch_a, ch_b):
            t1, t2 = self.track(ch, net)
            r += K["via3"]["r"] / ncut(0.2, 0.2, w - 0.18, t2 - t1 - 0.13)
        ya = sum(self.track(ch_a, net)) / 2
        yb = sum(self.track(ch_b, net)) / 2
        return xr, r + wire("m4", yb - ya, w)


def strips(cell, pin, current):
    """A transistor's source or drain strips: the worst strip's current and
    the resistance of all in parallel (via1 at the bar, met1 with met2 over it
    where drawn, a third of the diffusion's length for a distributed load)."""
    g = cell.geometry
    n = g["n_d"] if pin == "D" else g["n_s"]
    over = pin in g["over"]
    bar = g["bar_d"] if pin == "D" else g["bar_s"]
    cuts_bar = ncut(0.15, 0.17, 0.15, bar - 0.11)
    cuts_strip = ncut(0.15, 0.17, 0.15, g["wf"] - 0.3) if over else 0
    width = g["strip"] + (0.26 if over else 0.0)
    per_finger = current / g["nf"]
    worst = 2 * per_finger if g["nf"] > 1 else per_finger
    r_one = K["via"]["r"] / (cuts_bar + cuts_strip / 3) + rsh("m1") * (g["wf"] / 3) / width
    return {"n": n, "worst_mA": worst, "width": width, "cuts": cuts_bar + cuts_strip,
            "r": r_one / n}


def well(cell, taps):
    """The n-well of a back-gated device: resistance from its B pin's via to
    the diffusion's uniform load, through the tap bar, the contacts and the
    well, solved on a 0.25 um grid with taps = 4 (two rows and two columns, as
    drawn) or 1 (the lower row alone)."""
    g = cell.geometry
    X, wf = g["X"], g["wf"]
    y_t1 = g["y_t1"]
    u1 = g["y_g"] + 0.33 + 0.3
    s1, s2 = cell.tap_cols
    n_row = len(qvco.cuts_line(None, "licon", 0.17, 0.17, 0.12, X - 0.12, 0)[0])
    n_col = ncut(0.17, 0.17, 0.17, s2 - s1 - 0.24)
    n_licon = n_row * (2 if taps == 4 else 1) + (2 * n_col if taps == 4 else 0)
    n_mcon = max(1, int((n_row * 0.34 + 0.19 + 1e-9) // 0.36)) * (2 if taps == 4 else 1) + \
        (2 * ncut(0.17, 0.19, 0.17, s2 - s1 - 0.2) if taps == 4 else 0)
    contacts = K["licon_n"]["r"] / n_licon + K["mcon"]["r"] / n_mcon
    bar_r = rsh("m1") * (0.6 + X / 3) / 0.26         # pin to the tap bar's middle
    rs = K["nwell"]["r"]
    h = 0.25
    xl, xr = -0.27, X + 0.27                          # the tap columns' inner edges
    yb, yt = y_t1 + 0.41, u1                          # the tap rows' inner edges
    nx, ny = int(round((xr - xl) / h)), int(round((yt - yb) / h))
    xs = xl + (np.arange(nx) + 0.5) * (xr - xl) / nx
    ys = yb + (np.arange(ny) + 0.5) * (yt - yb) / ny
    idx = np.arange(nx * ny).reshape(ny, nx)
    G = np.zeros((nx * ny, nx * ny))
    gs = 1 / rs                                       # square cells
    for j in range(ny):
        for i in range(nx):
            k = idx[j, i]
            for dj, di in ((0, 1), (1, 0)):
                if j + dj < ny and i + di < nx:
                    m = idx[j + dj, i + di]
                    G[k, k] += gs
                    G[m, m] += gs
                    G[k, m] -= gs
                    G[m, k] -= gs
    for i in range(nx):                               # rows: along x over the diffusion
        if 0 <= xs[i] <= X:
            G[idx[0, i], idx[0, i]] += 2 * gs
            if taps == 4:
                G[idx[ny - 1, i], idx[ny - 1, i]] += 2 * gs
    if taps == 4:
        for j in range(ny):                           # columns: along y beside it
            if s1 <= ys[j] <= s2:
                G[idx[j, 0], idx[j, 0]] += 2 * gs
                G[idx[j, nx - 1], idx[j, nx - 1]] += 2 * gs
    load = np.zeros(nx * ny)
    for j in range(ny):
        for i in range(nx):
            if 0 <= xs[i] <= X and 0 <= ys[j] <= wf:
                load[idx[j, i]] = 1.0
    load /= load.sum()
    v = np.linalg.solve(G, load)
    return bar_r + contacts + float(v @ load)


def report():
    d = Drawn()
    lines = []
    say = lines.append
    w, h = d.size
    say("# The drawn qvco's wiring: resistance and current density")
    say("")
    say("Generated by layout/wiring.py from layout/qvco.py and the kit's figures; do not edit. "
        f"Cell {w:.1f} x {h:.1f} um.")
    say("")
    say("Kit figures (" + TLEF.name + ", sky130A.tech nominal style): sheet resistance "
        f"met1, met2 {rsh('m1'):.3f}, met3, met4 {rsh('m3'):.3f} ohm/sq, n-well "
        f"{K['nwell']['r']:.0f} ohm/sq; cuts mcon {K['mcon']['r']:.2f}, via {K['via']['r']:.2f}, "
        f"via2 {K['via2']['r']:.2f}, via3 {K['via3']['r']:.2f}, licon on n-tap "
        f"{K['licon_n']['r']:.0f} ohm. DC limits at 90 C: met1, met2 {K['met1']['j90']} mA/um, "
        f"met3, met4 {K['met3']['j90']} mA/um, via {K['via']['j90']}, via2 {K['via2']['j90']}, "
        f"via3 {K['via3']['j90']} mA a cut; at 125 C x{DERATE:.3f} (Black, Ea {EA} eV, n "
        f"{N_BLACK:g}).")
    say("")

    # ---- tank ----------------------------------------------------------------
    say("## Tank: port to each MIM and pair drain (I half; the Q half is its mirror)")
    say("")
    say("| node | to | path | ohm |")
    say("|---|---|---|---|")
    tank = {}
    for net in qvco.TANK_PORTS:
        px = d.extent[(qvco.PORT_CHANNEL, net)][0] + 0.3
        for s in sorted(d.stubs_of(net), key=lambda s: s[5]):
            name, pin = s[5].split(".")
            if d.where[name].box().center().x > 0 or pin == "G":
                continue
            sx = (s[0] + s[2]) / 2
            n, rv = d.landing(s)
            r = rv + d.stub_r(s)
            if s[6] == qvco.PORT_CHANNEL:
                r += d.along(s[6], net, px, sx)
                path = f"met3 ch{s[6]} {abs(sx - px):.1f} um"
            else:
                xr, rr = d.riser(net, qvco.PORT_CHANNEL, s[6])
                r += d.along(qvco.PORT_CHANNEL, net, px, xr) + rr + d.along(s[6], net, xr, sx)
                path = (f"met3 ch{qvco.PORT_CHANNEL} {abs(xr - px):.1f} um, met4 riser, met3 "
                        f"ch{s[6]} {abs(sx - xr):.1f} um")
            kind = d.sch[name][0]
            c = d.cells[name]
            if kind == "mim":
                wt, ht = c.tab
                nc = ncut(0.2, 0.2, wt - 0.13, ht - 0.13)
                r += K["via2"]["r"] / nc + K["via3"]["r"] / nc + wire("m4", 3.5, wt)
                path += f", {n} via2 at the track, {nc} via2 and {nc} via3 at the plate's tab"
            else:
                st = strips(c, pin, I_PAIR)
                r += st["r"]
                path += f", {n} via2, bar and {st['n']} strips"
            tank[(net, name)] = r
            say(f"| {net} | {name}.{pin} | {path} | {r:.2f} |")
    say("")

    # ---- back gate -------------------------------------------------------------
    say("## Back-gate path: coupling resistor end to the device's body (per well)")
    say("")
    say("| well | device | wiring (ohm) | n-well and taps, as drawn (ohm) | total (ohm) "
        "| n-well and taps, lower row alone (ohm) |")
    say("|---|---|---|---|---|---|")
    bg = {}
    for net in ("wip", "win"):
        res = next(n for n, (k, nets, _) in d.sch.items() if k == "res" and nets.get("B") == net
                   and n.startswith("XKR"))
        dev = next(n for n, (k, nets, _) in d.sch.items() if k == "plvt" and nets["B"] == net)
        a = d.stub(res + ".B")
        b = d.stub(dev + ".B")
        my1, my2 = d.cells[res].head_m1
        head_cuts = ncut(0.15, 0.17, 0.15, min(my2 - my1, 1.5) - 0.11)
        ra = K["via"]["r"] / head_cuts + d.stub_r(a) + d.landing(a)[1]
        rb = d.landing(b)[1] + d.stub_r(b) + K["via"]["r"] / 1
        xa, xb = (a[0] + a[2]) / 2, (b[0] + b[2]) / 2
        if a[6] == b[6]:
            rt = d.along(a[6], net, xa, xb)
        else:
            xr, rr = d.riser(net, a[6], b[6])
            rt = d.along(a[6], net, xa, xr) + rr + d.along(b[6], net, xr, xb)
        wiring = ra + rt + rb
        two = well(d.cells[dev], 4)
        one = well(d.cells[dev], 1)
        bg[net] = (wiring, two)
        twin = qvco.q_net(net)
        say(f"| {net} (and {twin}) | {dev} | {wiring:.1f} | {two:.1f} | {wiring + two:.1f} | "
            f"{one:.1f} |")
    say("")
    say("The n-well figure is the resistance that the diffusion's distributed load sees, "
        "from the B pin's via through the tap bar, the contacts and the well (a 0.25 um grid "
        "of the kit's n-well sheet, the taps at the well's edges: two rows above and below "
        "the fingers, two columns beside them); the last column is the same well tapped "
        "along its lower edge alone, as the cell was drawn before. Each total is in series with the schematic's coupling "
        "resistor of that well (XKRIP, XKRIN and their Q twins), whose value sets the coupling lag.")
    say("")

    # ---- DC paths and current density ---------------------------------------------------
    say("## DC paths: current density at 125 C")
    say("")
    say("| path | element | layer | current (mA) | width (um) or cuts | density | limit at 125 C "
        "| ratio |")
    say("|---|---|---|---|---|---|---|---|")
    rows = []

    def metal(path, elem, layer, i, width):
        j = i / width
        rows.append((path, elem, layer, i, f"{width:.2f}", f"{j:.2f} mA/um", jmax(layer),
                     j / jmax(layer)))

    def cuts(path, elem, layer, i, n):
        j = i / n
        rows.append((path, elem, layer, i, f"{n}", f"{j:.3f} mA/cut", jmax(layer),
                     j / jmax(layer)))

    tails = d.cells["TAILS"]
    t_vdd = d.track(1, "VDD")
    metal("VDD", "track ch1, each side of the axis", "m3", I_TAIL, t_vdd[1] - t_vdd[0])
    vdd_pin = [s for s in d.stubs if s[5] == "TAILS.VDD"][0]
    cuts("VDD", "via2, track to a tail spine", "via2", I_TAIL, d.landing(vdd_pin)[0])
    metal("VDD", "tail spine", "m3", I_TAIL, 3.0)
    i_row = 2 * I_TAIL / TAIL_ROWS / 2
    metal("VDD", "a tail row's source bar, each end", "m2", i_row, 1.2)
    cuts("VDD", "via2, spine to a row's source bar", "via2", i_row,
         ncut(0.2, 0.2, 3.0 - 0.4, 1.2 - 0.13))
    metal("topi", "a tail row's drain bar", "m2", I_TAIL / TAIL_ROWS, 1.2)
    cuts("topi", "via2, drain bar to the spine", "via2", I_TAIL / TAIL_ROWS,
         ncut(0.2, 0.2, 3.0 - 0.4, 1.2 - 0.13))
    metal("topi", "tail spine", "m3", I_TAIL, 3.0)
    topi_pin = [s for s in d.stubs if s[5] == "TAILS.topi"][0]
    cuts("topi", "via2, spine to the track", "via2", I_TAIL, d.landing(topi_pin)[0])
    t = d.track(1, "topi")
    metal("topi", "track ch1", "m3", I_TAIL, t[1] - t[0])
    for dev, pin, net in (("XPIP", "S", "topi"), ("XPIP", "D", "IP"), ("XNIP", "D", "IP"),
                          ("XNIP", "S", "footi"), ("XFTI", "D", "footi"), ("XFTI", "S", "VSS")):
        i = I_TAIL if dev.startswith("XFT") else I_PAIR
        s = d.stub(f"{dev}.{pin}")
        n, _ = d.landing(s)
        cuts(net, f"via2, {dev}.{pin} stub to the track", "via2", i, n)
        metal(net, f"{dev}.{pin} stub", "m2", i, s[2] - s[0])
        st = strips(d.cells[dev], pin, i)
        over = pin in d.cells[dev].geometry["over"]
        metal(net, f"{dev}.{pin} worst strip, met1{' and met2' if over else ''}",
              "m1", st["worst_mA"], st["width"])
        cuts(net, f"{dev}.{pin} worst strip's via1", "via1", st["worst_mA"], st["cuts"])
    t = d.track(2, "IP")
    metal("IP", "track ch2 between the pair drains", "m3", I_PAIR, t[1] - t[0])
    t = d.track(1, "footi")
    metal("footi", "track ch1", "m3", I_TAIL, t[1] - t[0])
    t = d.track(2, "VSS")
    metal("VSS", "track ch2", "m3", I_TAIL, t[1] - t[0])
    xr, _ = d.riser("VSS", 1, 2)
    wv = qvco.RISER_WIDE["VSS"]
    metal("VSS", "riser to ch1 (all of a half's current in one)", "m4", I_TAIL, wv)
    cuts("VSS", "via3 at the riser's ends", "via3", I_TAIL,
         ncut(0.2, 0.2, wv - 0.18, d.track(2, "VSS")[1] - d.track(2, "VSS")[0] - 0.13))
    t = d.track(1, "VSS")
    metal("VSS", "track ch1 to the port", "m3", I_TAIL, t[1] - t[0])
    for path, elem, layer, i, wtxt, jtxt, lim, ratio in rows:
        unit = "mA/um" if layer.startswith("m") else "mA/cut"
        flag = "" if ratio <= MARGIN else (" over margin" if ratio <= 1 else " **over the rule**")
        say(f"| {path} | {elem} | {LAYER[layer]} | {i:.2f} | {wtxt} | {jtxt} | {lim:.3f} {unit} "
            f"| {ratio:.2f}{flag} |")
    say("")

    # ---- DC path resistance -------------------------------------------------------------
    say("## DC path resistance (wiring only, I half)")
    say("")
    say("| path | ohm |")
    say("|---|---|")
    # the foot: the N pair's sources to the foot's drain, and the foot's source to the port
    sn = [d.stub(f"{n}.S") for n in ("XNIP", "XNIN")]
    fd, fs = d.stub("XFTI.D"), d.stub("XFTI.S")
    xs = sum((s[0] + s[2]) / 2 for s in sn) / 2
    r_pair_side = strips(d.cells["XNIP"], "S", I_PAIR)["r"] / 2 + \
        sum(d.landing(s)[1] + d.stub_r(s) for s in sn) / 4
    r_foot_d = d.along(1, "footi", xs, (fd[0] + fd[2]) / 2) + d.landing(fd)[1] + d.stub_r(fd) + \
        strips(d.cells["XFTI"], "D", I_TAIL)["r"]
    r_foot_s = strips(d.cells["XFTI"], "S", I_TAIL)["r"] + d.stub_r(fs) + d.landing(fs)[1]
    xr, rr = d.riser("VSS", 2, 1)
    r_vss = d.along(2, "VSS", (fs[0] + fs[2]) / 2, xr) + rr + d.along(1, "VSS", xr, 0.0)
    say(f"| N pair sources to the foot's drain (footi) | {r_pair_side + r_foot_d:.2f} |")
    say(f"| foot's source to the VSS port on the axis (one riser) | {r_foot_s + r_vss:.2f} |")
    say(f"| the foot path's wiring in all (the schematic's foot is about 4 ohm) | "
        f"{r_pair_side + r_foot_d + r_foot_s + r_vss:.2f} |")
    tp = d.stub("TAILS.topi")
    sp = d.stub("XPIP.S")
    r_top = d.along(1, "topi", (tp[0] + tp[2]) / 2, (sp[0] + sp[2]) / 2) + d.landing(tp)[1] + \
        d.landing(sp)[1] + d.stub_r(sp) + strips(d.cells["XPIP"], "S", I_PAIR)["r"]
    say(f"| tail spine (topi) to the P pair's sources | {r_top:.2f} |")
    vp = [s for s in d.stubs if s[5] == "TAILS.VDD"][0]
    r_vdd = d.along(1, "VDD", 0.0, (vp[0] + vp[2]) / 2) + d.landing(vp)[1]
    say(f"| VDD port on the axis to a tail spine | {r_vdd:.2f} |")
    say("")
    return "\n".join(lines) + "\n", tank, bg, rows


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "qvco_wiring.md"
    text, tank, bg, rows = report()
    out.write_text(text)
    worst = max(rows, key=lambda r: r[-1])
    print(f"wiring.py: wrote {out}: tank {min(tank.values()):.2f} to {max(tank.values()):.2f} "
          f"ohm; back gate " + ", ".join(f"{k} {a:.1f} + {b:.1f} ohm" for k, (a, b) in bg.items())
          + f"; worst density {worst[-1]:.2f} of the 125 C limit ({worst[0]}, {worst[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
