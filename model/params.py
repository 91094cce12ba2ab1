#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# params.py : the model parameter file, written and read
# -----------------------------------------------------------------------------
"""One `name value` pair a line, SI units; `#` starts a comment line.

The tuning table holds every band on one grid (nv, v_K, f_B_K). A band
may also carry a finer grid for its slope at lock (nv_fine, v_fine_K,
f_fine_B_K); the loop model reads a band's finer grid where it has one.

A name that a reader needs and does not find is an error, never a default,
and so is a value that is not a finite number or a name given twice.
"""

import math
import re
import sys

BANDS = 32
BITS = 5

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# names every whole parameter set holds, besides the tuning table
SCALARS = (
    "f_ref", "n_div", "vdd", "temp",
    "vcal_a", "vcal_m", "vcal_b",
    "i_unit",
    *(f"icp_up_bit{k}" for k in range(BITS)),
    *(f"icp_dn_bit{k}" for k in range(BITS)),
    "q_offset", "t_reset", "t_pfd", "q_code", "k_pd", "ng",
    "r1", "c1", "c2", "r3", "c3", "r_feed",
    "n_wake", "t_wake_ckd", "t_wake_cko", "t_start", "i_leak", "t_wake",
    "t_tap_delay", "t_taps",
)

# the pump, the pfd and the filter: what a loop run needs besides its band
LOOP = (
    "f_ref", "n_div", "vdd", "temp", "i_unit",
    *(f"icp_up_bit{k}" for k in range(BITS)),
    *(f"icp_dn_bit{k}" for k in range(BITS)),
    "q_offset", "t_reset", "t_pfd", "q_code", "k_pd", "ng",
    "r1", "c1", "c2", "r3", "c3", "r_feed",
)


class ParamsError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------
def format_value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"not a number: {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"not a finite number: {value!r}")
    if isinstance(value, int):
        return str(value)
    return f"{value:.9g}"


def write(path, values, comments=()):
    """values maps names to numbers; comments head the file, one a line."""
    lines = [f"# {line}" for line in comments]
    for name, value in values.items():
        if not NAME.match(name):
            raise ParamsError(f"bad name {name!r}")
        try:
            lines.append(f"{name} {format_value(value)}")
        except ParamsError as error:
            raise ParamsError(f"{name}: {error}") from None
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def table_values(levels, curves, fine=False):
    """nv, v_K and f_B_K of a tuning table; levels ascending.

    With fine, the names of the finer grid: nv_fine, v_fine_K, f_fine_B_K.
    """
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ParamsError(f"VTUNE grid not ascending: {levels}")
    tag = "_fine" if fine else ""
    values = {f"nv{tag}": len(levels)}
    values.update({f"v{tag}_{k}": float(v) for k, v in enumerate(levels)})
    for band in sorted(curves):
        freqs = curves[band]
        if len(freqs) != len(levels):
            raise ParamsError(f"band {band}: {len(freqs)} frequencies for {len(levels)} levels")
        values.update({f"f{tag}_{band}_{k}": float(f) for k, f in enumerate(freqs)})
    return values


def mid_values(freqs):
    """fm_B of the bands counted at V_CAL_M alone: {band: Hz}."""
    values = {}
    for band in sorted(freqs):
        if not 0 <= band < BANDS:
            raise ParamsError(f"band {band} outside 0 to {BANDS - 1}")
        values[f"fm_{band}"] = float(freqs[band])
    return values


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def read(path, required=SCALARS):
    """Every name of the file as a float; required names must be present."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParamsError(f"{path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split()
        if len(parts) != 2 or not NAME.match(parts[0]):
            raise ParamsError(f"{path}:{number}: not a `name value` line: {line!r}")
        name, text_value = parts
        try:
            value = float(text_value)
        except ValueError:
            raise ParamsError(f"{path}:{number}: {name}: not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise ParamsError(f"{path}:{number}: {name}: not finite: {text_value!r}")
        if name in values:
            raise ParamsError(f"{path}:{number}: {name} given twice")
        values[name] = value
    need(values, required, path)
    return values


def need(values, names, source="parameters"):
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamsError(f"{source}: missing {', '.join(missing)}")


def grid(values, fine=False):
    """The VTUNE grid of the tuning table (or its finer grid), ascending."""
    tag = "_fine" if fine else ""
    need(values, [f"nv{tag}"])
    count = values[f"nv{tag}"]
    if count != int(count) or count < 2:
        raise ParamsError(f"nv{tag} must be a whole number of 2 or more, not {count}")
    names = [f"v{tag}_{k}" for k in range(int(count))]
    need(values, names)
    levels = [values[name] for name in names]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ParamsError(f"VTUNE grid not ascending: {levels}")
    return levels


def curve(values, band):
    """Frequencies (Hz) of one band at each grid point."""
    count = len(grid(values))
    names = [f"f_{band}_{k}" for k in range(count)]
    need(values, names, f"band {band}")
    return [values[name] for name in names]


def fine_curve(values, band):
    """(levels, frequencies) of a band's finer grid, or None when it has none."""
    if "nv_fine" not in values or f"f_fine_{band}_0" not in values:
        return None
    levels = grid(values, fine=True)
    names = [f"f_fine_{band}_{k}" for k in range(len(levels))]
    need(values, names, f"band {band}, finer grid")
    return levels, [values[name] for name in names]


def curves(values, bands=range(BANDS)):
    return {band: curve(values, band) for band in bands}


def bands_present(values):
    """Bands whose whole curve is in the file."""
    count = len(grid(values))
    return [b for b in range(BANDS) if all(f"f_{b}_{k}" in values for k in range(count))]


def mid_only(values):
    """{band: Hz at V_CAL_M} of the bands counted there alone (fm_B, no whole curve)."""
    whole = set(bands_present(values))
    return {b: values[f"fm_{b}"] for b in range(BANDS) if f"fm_{b}" in values and b not in whole}


def bit_currents(values):
    """(up, dn) lists of each DAC bit's current, bit 0 first."""
    names = [f"icp_up_bit{k}" for k in range(BITS)] + [f"icp_dn_bit{k}" for k in range(BITS)]
    need(values, names)
    return ([values[f"icp_up_bit{k}"] for k in range(BITS)],
            [values[f"icp_dn_bit{k}"] for k in range(BITS)])


def gain_curve(values):
    """(errors, charges) of the detector's gain: ng points, g_err_K (s)
    ascending with both signs and no zero, g_q_K the net charge a cycle (C)."""
    need(values, ["ng"])
    count = values["ng"]
    if count != int(count) or count < 2:
        raise ParamsError(f"ng must be a whole number of 2 or more, not {count}")
    names = [f"g_err_{k}" for k in range(int(count))] + [f"g_q_{k}" for k in range(int(count))]
    need(values, names, "detector gain")
    errors = [values[f"g_err_{k}"] for k in range(int(count))]
    charges = [values[f"g_q_{k}"] for k in range(int(count))]
    if any(b <= a for a, b in zip(errors, errors[1:])) or 0.0 in errors:
        raise ParamsError(f"gain errors not ascending or one is zero: {errors}")
    if errors[0] >= 0 or errors[-1] <= 0:
        raise ParamsError(f"gain errors need both signs: {errors}")
    return errors, charges


def gain_values(values):
    """ng, g_err_K and g_q_K of a set, checked, for another set to carry."""
    errors, charges = gain_curve(values)
    out = {"ng": len(errors)}
    out.update({f"g_err_{k}": e for k, e in enumerate(errors)})
    out.update({f"g_q_{k}": q for k, q in enumerate(charges)})
    return out


def filter_values(values):
    names = ("r1", "c1", "c2", "r3", "c3")
    need(values, names)
    return {name: values[name] for name in names}


def main(argv):
    if len(argv) != 1:
        print("usage: params.py PARAMS", file=sys.stderr)
        return 2
    try:
        values = read(argv[0])
        levels = grid(values)
        bands = bands_present(values)
    except ParamsError as error:
        print(f"params.py: {error}", file=sys.stderr)
        return 1
    print(f"{len(values)} values, VTUNE grid {levels}, bands {bands}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
