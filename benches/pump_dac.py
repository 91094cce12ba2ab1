#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pump_dac.py : the pump DAC's bit weights at one corner
# -----------------------------------------------------------------------------
"""Bit weights of the charge pump's 5-bit binary-weighted current DAC.

The specification asks for a binary-weighted DAC, and the trim picks its
code as if bit k carried 2^k units. Each bit alone drives UP and then DN
into OUT held at the ends and the middle of the VTUNE range (0.40, 0.85 and
1.30 V), with the bias block feeding the pump as in the top level
(pump.currents_deck, one operating point each). A bit's weight is its
current over bit 0's, on the same side at the same OUT voltage; it is
binary when it rounds to 2^k.

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP
and SIGNOFF_CORNER. Prints misweighted_bits (bits, sides and OUT voltages
whose weight does not round to 2^k), weight_error_units (the largest
|weight - 2^k|), each weight and cpu_minutes. A failed run exits non-zero.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump  # noqa: E402
from spice import SpiceError, cpu_minutes, run  # noqa: E402

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
               "SIGNOFF_TEMP", "SIGNOFF_CORNER")
LEVELS = (0.40, 0.85, 1.30)   # OUT: the pump's VTUNE range and its middle
BITS = 5
SIDES = ("up", "dn")


def weights(currents):
    """{(side, bit): weight in units of bit 0} of one OUT voltage's bit currents.

    currents maps icp_up_bitK and icp_dn_bitK to amperes.
    """
    out = {}
    for side in SIDES:
        unit = currents[f"icp_{side}_bit0"]
        if not unit > 0:
            raise pump.PumpError(f"bit 0 on {side} carries {unit} A")
        for bit in range(BITS):
            out[side, bit] = currents[f"icp_{side}_bit{bit}"] / unit
    return out


def misweighted(table):
    """Entries of {key: weight} whose weight does not round to 2^bit; key ends in the bit."""
    return sorted(key for key, weight in table.items() if round(weight) != 2 ** key[-1])


def weight_error(table):
    """Largest |weight - 2^bit| in units."""
    return max(abs(weight - 2 ** key[-1]) for key, weight in table.items())


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"pump_dac.py: set {', '.join(missing)} (see the file's docstring)", file=sys.stderr)
        return 2
    env = {name: os.environ[name] for name in ENVIRONMENT}
    work = Path(env["SIGNOFF_DIR"]).resolve()
    table = {}
    try:
        for level in LEVELS:
            result = run(work / f"out_{level:.2f}", pump.currents_deck(env, level))
            figures = result.figures()
            names = [f"icp_{side}_bit{bit}" for side in SIDES for bit in range(BITS)]
            absent = [n for n in names if n not in figures]
            if absent:
                raise pump.PumpError(f"{result.folder}: no {', '.join(absent)} in the log")
            for (side, bit), weight in weights(figures).items():
                table[level, side, bit] = weight
    except (SpiceError, pump.PumpError, OSError) as error:
        print(f"pump_dac.py: {error}", file=sys.stderr)
        return 1
    for (level, side, bit), weight in sorted(table.items()):
        print(f"weight_{side}_bit{bit}_{level * 100:.0f} = {weight:.5f}")
    wrong = misweighted(table)
    for level, side, bit in wrong:
        print(f"pump_dac.py: bit {bit} on {side} at OUT {level:.2f} V weighs "
              f"{table[level, side, bit]:.3f} units, not {2 ** bit}", file=sys.stderr)
    print(f"weight_error_units = {weight_error(table):.4f}")
    print(f"misweighted_bits = {len(wrong)}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
