#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# step.py : time-domain charge-pump loop, phase error per REF cycle
# -----------------------------------------------------------------------------
"""Event-driven phase model of the Posqua loop.

The pump drives the third-order filter of loop.py; the oscillator integrates
f0 + Kvco (VTUNE - v_lock); the divider gives an FB edge every N oscillator
cycles. The detector is tri-state with a reset width. The filter is advanced
exactly over each time step (matrix exponential of its state equations).
"""

import argparse
import math
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from loop import FILTER, F_REF, N_DIV  # noqa: E402


def filter_matrices(filt, c_vtune):
    """x = [v(C1), v(CPOUT), v(VTUNE)];  x' = A x + B i_pump."""
    r1, c1, c2, r3 = filt["r1"], filt["c1"], filt["c2"], filt["r3"]
    c3 = filt["c3"] + c_vtune
    a = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
        [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])
    b = np.array([0.0, 1 / c2, 0.0])
    return a, b


def discretise(a, b, dt):
    """Exact zero-order-hold step of x' = A x + B u."""
    n = a.shape[0]
    m = np.zeros((n + 1, n + 1))
    m[:n, :n] = a * dt
    m[:n, n] = b * dt
    # matrix exponential by scaling and squaring of a Taylor series
    norm = np.abs(m).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    ms = m / (2 ** squarings)
    e = np.eye(n + 1)
    term = np.eye(n + 1)
    for k in range(1, 20):
        term = term @ ms / k
        e = e + term
    for _ in range(squarings):
        e = e @ e
    return e[:n, :n], e[:n, n]


def simulate(icp, kvco, c_vtune, ref_lead_s, cycles, filt=FILTER,
             reset_s=200e-12, mismatch=0.0, dt=1e-12, n=N_DIV, f_ref=F_REF):
    """Phase error (FB edge minus REF edge, s) for each REF cycle.

    Starts in lock with VTUNE at the lock voltage and the first REF edge
    ref_lead_s ahead of the FB edge. mismatch is (I_dn - I_up) / Icp.
    """
    a, b = filter_matrices(filt, c_vtune)
    phi, gam = discretise(a, b, dt)
    t_ref = 1.0 / f_ref
    f_lock = n * f_ref

    x = np.zeros(3)                      # deviation from the lock voltage
    osc_phase = 0.0                      # oscillator cycles since the start
    t = 0.0
    first_fb = t_ref                     # FB edges sit at k t_ref when locked
    next_ref = first_fb - ref_lead_s
    next_fb_count = n
    osc_phase = n - first_fb * f_lock    # the first FB edge lands at first_fb
    up = dn = False
    reset_at = None
    ref_times, fb_times = [], []
    t_end = (cycles + 1.5) * t_ref

    def advance(x, phase, span, current):
        """Filter and oscillator over span with a constant pump current."""
        if span <= 0:
            return x, phase
        if abs(span - dt) < 1e-18:
            p, g = phi, gam
        else:
            p, g = discretise(a, b, span)
        freq_start = f_lock + kvco * x[2]
        x_new = p @ x + g * current
        freq_end = f_lock + kvco * x_new[2]
        return x_new, phase + 0.5 * (freq_start + freq_end) * span

    while t < t_end:
        t_next = t + dt
        current = icp * (float(up) - (1.0 + mismatch) * float(dn))
        # trial step to see whether the divider fires inside it
        x_try, phase_try = advance(x, osc_phase, dt, current)
        events = []
        if next_ref <= t_next:
            events.append((next_ref, "ref"))
        if phase_try >= next_fb_count:
            frac = (next_fb_count - osc_phase) / (phase_try - osc_phase)
            events.append((t + frac * dt, "fb"))
        if reset_at is not None and reset_at <= t_next:
            events.append((reset_at, "reset"))
        if not events:
            x, osc_phase, t = x_try, phase_try, t_next
            continue

        # split the step at each event, in time order
        for t_event, kind in sorted(events):
            t_event = max(t_event, t)
            current = icp * (float(up) - (1.0 + mismatch) * float(dn))
            x, osc_phase = advance(x, osc_phase, t_event - t, current)
            t = t_event
            if kind == "ref":
                ref_times.append(t_event)
                up = True
                next_ref += t_ref
            elif kind == "fb":
                fb_times.append(t_event)
                dn = True
                next_fb_count += n
            else:
                up = dn = False
                reset_at = None
            if up and dn and reset_at is None:
                reset_at = t + reset_s
        current = icp * (float(up) - (1.0 + mismatch) * float(dn))
        x, osc_phase = advance(x, osc_phase, t_next - t, current)
        t = t_next

    count = min(len(ref_times), len(fb_times))
    return [fb_times[k] - ref_times[k] for k in range(count)]


def settle_time(errors, tolerance, hold_cycles=10, t_ref=1.0 / F_REF):
    """Time of the first REF cycle after which |error| stays within tolerance."""
    for k in range(len(errors)):
        tail = errors[k:]
        if len(tail) >= hold_cycles and all(abs(e) <= tolerance for e in tail):
            return k * t_ref
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--icp-ma", type=float, required=True)
    parser.add_argument("--kvco-mhz", type=float, required=True)
    parser.add_argument("--cvtune-pf", type=float, required=True)
    parser.add_argument("--lead-ps", type=float, default=50.0)
    parser.add_argument("--cycles", type=int, default=80)
    args = parser.parse_args(argv)
    errors = simulate(args.icp_ma * 1e-3, args.kvco_mhz * 1e6, args.cvtune_pf * 1e-12,
                      args.lead_ps * 1e-12, args.cycles)
    for k, e in enumerate(errors):
        print(f"{k:3d} {e * 1e12:8.2f}")
    ts = settle_time(errors, 5e-12)
    print(f"settle_ns = {ts * 1e9:.1f}" if ts is not None else "settle_ns = none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
