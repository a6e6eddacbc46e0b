# ---------------------------------------------------------------------------
# loopmeas.py: edge, count and lock measurements of the closed loop
# ---------------------------------------------------------------------------
"""Measurements on closed-loop runs.

Phase error is t_div - t_ref at the PFD inputs, so a late divider edge is a
positive error and must draw a positive (UP) net charge into the filter.
"""

import dataclasses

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
    return div[nearest(div, ref)] - ref


def nearest(sorted_times, times):
    """Index of the nearest entry of sorted_times for each of times (the
    earlier one on a tie)."""
    sorted_times = np.asarray(sorted_times, dtype=float)
    times = np.asarray(times, dtype=float)
    if sorted_times.size < 2:
        return np.zeros(times.size, int)
    after = np.clip(np.searchsorted(sorted_times, times), 1, sorted_times.size - 1)
    before = after - 1
    return np.where(np.abs(sorted_times[before] - times) <= np.abs(sorted_times[after] - times), before, after)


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


def cumulative_charge(time, current):
    """Running integral of a current (trapezoids), from zero at the first sample."""
    time, current = _clean(time, current)
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])


# ---------------------------------------------------------------------------
# Charge law of the pump in the loop
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class ChargeLaw:
    slope: float            # net charge per second of phase error (C/s)
    intercept: float        # net charge at zero phase error (C)
    residual: float         # standard error of the fit (C)
    offset: float           # phase error of zero net charge, -intercept / slope (s)
    band: float             # 3 residual / |slope| (s)
    judged: np.ndarray      # cycles further than band from offset
    right: np.ndarray       # judged cycles whose charge has the sign of error - offset


def charge_law(errors, charges, spread=3.0):
    """Straight-line fit q = a e + b over the cycles, and the cycles it can judge.

    A cycle is judged only where its phase error lies further than spread
    times the fit's residual over |a| from the offset -b/a; its charge is
    right when it has the sign of its error less the offset.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise MeasureError("errors and charges must pair up")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("errors or charges hold NaN or infinity")
    if errors.size < 3:
        raise MeasureError("a charge law needs at least three cycles")
    if np.ptp(errors) <= 0:
        raise MeasureError("every cycle has the same phase error")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope == 0:
        raise MeasureError("the net charge does not follow the phase error")
    residual = float(np.sqrt(np.sum((charges - slope * errors - intercept) ** 2) / (errors.size - 2)))
    offset = -intercept / slope
    band = spread * residual / abs(slope)
    judged = np.abs(errors - offset) > band
    right = np.sign(charges[judged]) == np.sign(errors[judged] - offset)
    return ChargeLaw(float(slope), float(intercept), residual, float(offset), float(band), judged, right)


def law_holds(law, minimum=5):
    """Reasons why a charge law fails the lock rule (none when it holds).

    A late divider edge is a positive error and must draw positive charge,
    so the slope must be positive.
    """
    reasons = []
    if not law.slope > 0:
        reasons.append("slope of the wrong sign")
    if law.judged.sum() < minimum:
        reasons.append(f"{int(law.judged.sum())} cycles judged, fewer than {minimum}")
    if not np.all(law.right):
        reasons.append(f"{int(np.count_nonzero(~law.right))} judged cycles of the wrong sign")
    return reasons


# ---------------------------------------------------------------------------
# Edge delivery and pulse width
# ---------------------------------------------------------------------------
def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} must be a one-dimensional list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not in increasing order")
    return edges


def unpaired_edges(logic_edges, pfd_edges, window=(-0.25e-9, 0.5e-9), end=None):
    """Edges of the logic and of the PFD input that cannot be paired one to one.

    A logic edge at t pairs with the first free PFD-input edge in
    [t + window[0], t + window[1]].  Logic edges after end - window[1] are not
    judged, nor are PFD-input edges after the last judged logic edge's window.
    Returns (logic edges that never arrived, PFD-input edges with no logic edge).
    """
    logic = _edges("logic edges", logic_edges)
    pfd = _edges("PFD input edges", pfd_edges)
    early, late = window
    if not early < late:
        raise MeasureError("the pairing window is empty")
    if end is not None:
        logic = logic[logic <= end - late]
        pfd = pfd[pfd <= end]
    if logic.size == 0:
        raise MeasureError("no logic edges to check")
    pfd = pfd[pfd <= logic[-1] + late]

    missing = extra = 0
    index = 0
    for t in logic:
        while index < pfd.size and pfd[index] < t + early:
            extra += 1
            index += 1
        if index < pfd.size and pfd[index] <= t + late:
            index += 1
        else:
            missing += 1
    extra += pfd.size - index
    return missing, extra


def pulses(time, value, level):
    """Start and width of every pulse of value above level.

    A pulse still high at the end of the record ends there, so that a
    stuck output shows as one long pulse.
    """
    time, value = _clean(time, value)
    starts = crossings(time, value, level, rising=True)
    ends = crossings(time, value, level, rising=False)
    if value[0] >= level:
        ends = ends[1:]
    if ends.size < starts.size:
        ends = np.append(ends, time[-1])
    return starts, ends - starts


def reset_pulse(up, down):
    """PFD reset pulse: median over cycles of the shorter of the UP and DN
    pulses that overlap.  up and down are (starts, widths) pairs."""
    (up_starts, up_widths), (dn_starts, dn_widths) = up, down
    up_ends, dn_ends = up_starts + up_widths, dn_starts + dn_widths
    shorter = []
    for start, width, end in zip(up_starts, up_widths, up_ends):
        overlap = (dn_starts < end) & (dn_ends > start)
        if np.any(overlap):
            shorter.append(min(width, float(np.min(dn_widths[overlap]))))
    if not shorter:
        raise MeasureError("no UP pulse overlaps a DN pulse")
    return float(np.median(shorter))


def long_pulses(starts, widths, ref_edges, errors, reset, margin=0.2e-9):
    """Pulses longer than the phase error of their cycle plus the reset pulse
    plus margin.  The cycle of a pulse is that of the nearest reference edge."""
    starts = np.asarray(starts, dtype=float)
    widths = np.asarray(widths, dtype=float)
    ref = _edges("reference edges", ref_edges)
    errors = np.asarray(errors, dtype=float)
    if starts.shape != widths.shape or starts.ndim != 1:
        raise MeasureError("pulse starts and widths must pair up")
    if errors.shape != ref.shape:
        raise MeasureError("one phase error per reference edge is needed")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(widths)) and np.all(np.isfinite(errors))):
        raise MeasureError("pulses or errors hold NaN or infinity")
    if not reset > 0:
        raise MeasureError("the reset pulse must be positive")
    if starts.size == 0:
        return 0
    limit = np.abs(errors[nearest(ref, starts)]) + reset + margin
    return int(np.count_nonzero(widths > limit))
