#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# fingers.py : Magic's extraction with each device's fingers merged
# -----------------------------------------------------------------------------
"""The qvco's extracted netlist as the benches simulate it.

Magic extracts every gate finger as a transistor of its own: the drawn qvco
gives 636 fingers for the schematic's 53 transistors, and ngspice spends
about eight times as long on it (the qvco alone at tt, 40 ns: 40.1 s against
5.2 s merged, KLU, one thread). Fingers of one model, one length and one
finger width that share gate, bulk and the pair of source and drain are one
device of the schematic's kind: this writes them as one instance with
w = the fingers' sum, nf = their count and the summed junction areas and
perimeters. Each merged device takes the name, and the drain and source
order, of the schematic's device with its model, nets and sizes (the benches
that step a gate or copy a device find it by that name); one with no such
device keeps the first finger's order and the name XF<k>. Every capacitor,
resistor, MIM and net of the extraction is kept as Magic wrote it.

    python3 layout/fingers.py build/extracted/qvco.spice build/layout/qvco.spice [spice/qvco.sp]
"""

import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


def is_fet(words):
    return words[0][:1] in "Xx" and any(w.startswith("sky130_fd_pr__") and "fet" in w
                                        for w in words)


def schematic_fets(text):
    """Transistors of a SPICE netlist: name -> (model, d, g, s, b, w, l)."""
    fets = {}
    for raw in text.splitlines():
        words = raw.split("$")[0].split()
        if not words or not is_fet(words):
            continue
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        at = words.index(model)
        params = {k.lower(): v for k, v in (w.split("=") for w in words[at + 1:] if "=" in w)}
        fets[words[0]] = (model, *words[1:5], float(params["w"]), float(params["l"]))
    return fets


def named(model, d, g, s, b, width, length, reference):
    """The reference device that this merged one is, with its d and s, or None.
    The widths agree to 0.1%: a finger is drawn on the 5 nm grid, so that
    26 um in nine fingers is drawn as 26.01."""
    for name, (m, rd, rg, rs, rb, rw, rl) in reference.items():
        if (m, rg, rb) == (model, g, b) and {rd, rs} == {d, s} and \
                abs(rw - width) < 1e-3 * rw and abs(rl - length) < 1e-9:
            return name, rd, rs
    return None


def merge(lines, reference=None):
    """The netlist's lines with parallel fingers merged, in order; merged
    devices named after the reference's transistors where one matches."""
    groups = {}
    order = []
    out = []
    subckts = 0
    for line in lines:
        words = line.split()
        if not words:
            out.append(line)
            continue
        if words[0].lower() == ".subckt":
            subckts += 1
        if line.startswith("+"):
            raise ValueError(f"fingers.py: continuation lines are not read: {line.strip()}")
        if is_fet(words):
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            at = words.index(model)
            if at != 5:
                raise ValueError(f"fingers.py: a transistor needs four nets: {line.strip()}")
            d, g, s, b = words[1:5]
            try:
                params = {k.lower(): float(v) for k, v in (w.split("=") for w in words[at + 1:])}
            except ValueError as err:
                raise ValueError(f"fingers.py: unreadable parameters: {line.strip()}") from err
            missing = [k for k in ("w", "l") + JUNCTIONS if k not in params]
            if missing:
                raise ValueError(f"fingers.py: {', '.join(missing)} missing: {line.strip()}")
            if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
                raise ValueError(f"fingers.py: expected single fingers: {line.strip()}")
            key = (model, g, b, frozenset((d, s)), params["l"], params["w"])
            if key not in groups:
                groups[key] = {"d": d, "s": s, "n": 0, **{k: 0.0 for k in JUNCTIONS}}
                order.append(key)
            group = groups[key]
            if d == group["d"]:
                pairs = (("ad", "ad"), ("as", "as"), ("pd", "pd"), ("ps", "ps"))
            else:
                pairs = (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd"))
            for mine, theirs in pairs:
                group[mine] += params[theirs]
            group["n"] += 1
            continue
        if words[0].lower() == ".ends":
            for k, key in enumerate(order):
                model, g, b, _, length, width = key
                grp = groups[key]
                name, d, s, junctions = f"XF{k}", grp["d"], grp["s"], dict(grp)
                match = named(model, d, g, s, b, width * grp["n"], length, reference or {})
                if match:
                    name, d, s = match
                    if d != grp["d"]:
                        junctions.update(ad=grp["as"], pd=grp["ps"], **{"as": grp["ad"]},
                                         ps=grp["pd"])
                out.append(f"{name} {d} {g} {s} {b} {model} "
                           f"w={width * grp['n']:.6g} l={length:g} nf={grp['n']} "
                           + " ".join(f"{j}={junctions[j]:.6g}" for j in JUNCTIONS) + "\n")
            groups, order = {}, []
        out.append(line)
    if subckts != 1:
        raise ValueError(f"fingers.py: expected one subcircuit, read {subckts}")
    return out


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__)
        return 2
    src, dst = Path(argv[1]), Path(argv[2])
    reference = schematic_fets(Path(argv[3]).read_text()) if len(argv) == 4 else None
    lines = merge(src.read_text().splitlines(keepends=True), reference)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("* generated by layout/fingers.py from " + str(src) + "\n" + "".join(lines))
    fets = [line.split()[0] for line in lines if line.startswith("X") and is_fet(line.split())]
    unnamed = [n for n in fets if n not in (reference or {})]
    print(f"fingers.py: wrote {dst}: {len(fets)} transistors, {len(unnamed)} without a "
          f"schematic name")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
