# ---------------------------------------------------------------------------
# loopmeas.py: edge, count and lock measurements of the closed loop
# ---------------------------------------------------------------------------
"""Measurements on closed-loop runs.

Phase error is t_div - t_ref at the PFD inputs, so a late divider edge is a
positive error and must draw a positive (UP) net charge into the filter.
"""

import numpy as np


class MeasureError(ValueError):
    pass


def _clean(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    if any(a.ndim != 1 for a in out) or len({a.size for a in out}) != 1:
        raise MeasureError("arrays must be one-dimensional and of equal length")
    if out[0].size < 2:
        raise MeasureError("fewer than two samples")
    if any(not np.all(np.isfinite(a)) for a in out):
        raise MeasureError("samples hold NaN or infinity")
    if np.any(np.diff(out[0]) < 0):
        raise MeasureError("time is not monotonic")
    return out


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time, value = _clean(time, value)
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def counts_between(fast_edges, slow_edges):
    """Fast edges in each interval [slow[k], slow[k+1])."""
    fast = np.asarray(fast_edges, dtype=float)
    slow = np.asarray(slow_edges, dtype=float)
    if slow.size < 2:
        raise MeasureError("need at least two slow edges")
    positions = np.searchsorted(fast, slow, side="left")
    return np.diff(positions)


def phase_errors(ref_edges, div_edges):
    """t_div - t_ref for every reference edge, paired with the nearest divider edge."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise MeasureError("no edges")
    index = np.clip(np.searchsorted(div, ref), 1, div.size - 1) if div.size > 1 else np.zeros(ref.size, int)
    if div.size > 1:
        before, after = div[index - 1], div[index]
        nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    else:
        nearest = np.full(ref.size, div[0])
    return nearest - ref


def correction_signs(errors, charges, threshold=20e-12):
    """Share of cycles with a clear phase error whose net charge has its sign.

    Returns (right, counted).
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size or errors.size == 0:
        raise MeasureError("errors and charges must pair up")
    clear = np.abs(errors) > threshold
    right = np.sign(errors[clear]) == np.sign(charges[clear])
    return int(right.sum()), int(clear.sum())
