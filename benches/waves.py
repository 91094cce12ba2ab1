# -----------------------------------------------------------------------------
# waves.py : edge and cycle measurements on ngspice wrdata output
# -----------------------------------------------------------------------------
"""Crossing times, periods and duty cycles from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file (time, value pairs) by name.

    wrdata writes a time column before every vector; all share one time axis.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable waveform file: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few or non-finite samples")
    # ngspice repeats the time of a breakpoint; keep the later sample
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    data = data[np.append(step > 0, True)]
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal-length arrays of two or more")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def first_rise(time, value, low, high, after):
    """Time of the first rising edge after `after` from low to high (a 10 to 90 % rise)."""
    starts = crossings(time, value, low)
    starts = starts[starts > after]
    if starts.size == 0:
        raise MeasureError(f"no rising edge through {low:g} after {after:g} s")
    ends = crossings(time, value, high)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise MeasureError(f"the edge at {starts[0]:g} s never reaches {high:g}")
    return float(ends[0] - starts[0])


def pair_edges(ref_edges, fb_edges, t_ref):
    """Each FB edge with the REF edge nearest to it (within half a period).

    Returns (ref, fb) arrays of equal length; FB edges with no REF edge
    near them are dropped only at the ends of the record.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    pairs = []
    for t_fb in fb_edges:
        if ref_edges.size == 0:
            break
        k = int(np.argmin(np.abs(ref_edges - t_fb)))
        if abs(ref_edges[k] - t_fb) < t_ref / 2:
            pairs.append((ref_edges[k], t_fb))
    if not pairs:
        raise MeasureError("no FB edge lies within half a REF period of a REF edge")
    ref, fb = np.array(pairs).T
    return ref, fb


def cycles_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = np.asarray(edges)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def duty_cycle(time, value, level, start, stop):
    """High time over period, in percent, averaged over whole cycles in [start, stop]."""
    rise = crossings(time, value, level, rising=True)
    fall = crossings(time, value, level, rising=False)
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 3:
        raise MeasureError("fewer than three rising edges in the duty window")
    first, last = rise[0], rise[-1]
    fall = fall[(fall > first) & (fall < last)]
    if fall.size != rise.size - 1:
        raise MeasureError("rising and falling edges do not alternate")
    high = np.sum(fall - rise[:-1])
    return 100.0 * high / (last - first)


def worst_from_half(duties):
    """The duty cycle (percent) farthest from 50 %."""
    if not duties:
        raise MeasureError("no duty cycles to compare")
    return max(duties, key=lambda d: abs(d - 50.0))
