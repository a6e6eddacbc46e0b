# ---------------------------------------------------------------------------
# pfd_post.py: PFD pulse widths, dead zone and gain
# ---------------------------------------------------------------------------
import glob
import os
import sys

import numpy as np

TRACK_TOLERANCE = 0.25
TRACK_FLOOR_PS = 3.0


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise MeasureError("waveform is empty or garbled")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_after(time, value, level, start, stop):
    """Width of the first pulse that rises in [start, stop), 0 if none."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        return 0.0
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise MeasureError("pulse never falls")
    return later[0] - rises[0]


def load_columns(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 5:
        raise MeasureError(f"{path}: expected time, ref, div, up, dn")
    return data


# ---------------------------------------------------------------------------
# One phase step
# ---------------------------------------------------------------------------
def measure_step(data, vdd):
    """Phase error, up width and dn width (s) of the last reference cycle."""
    time, ref, div, up, dn = data.T
    level = vdd / 2
    ref_edges = crossings(time, ref, level)
    div_edges = crossings(time, div, level)
    if ref_edges.size < 2 or div_edges.size < 2:
        raise MeasureError("too few clock edges")
    period = np.median(np.diff(ref_edges))
    last = ref_edges[-1]
    nearest = div_edges[np.argmin(np.abs(div_edges - last))]
    phase = nearest - last
    start = min(last, nearest) - 0.1 * period
    stop = max(last, nearest) + 0.1 * period
    return phase, pulse_after(time, up, level, start, stop), pulse_after(time, dn, level, start, stop)


# ---------------------------------------------------------------------------
# Figures over the sweep
# ---------------------------------------------------------------------------
def summarize(steps):
    """steps: (phase, up width, dn width) in s. Returns figures in ps."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 2 or steps.shape[0] < 5 or steps.shape[1] != 3:
        raise MeasureError("need at least five phase steps")
    phase = steps[:, 0] * 1e12
    net = (steps[:, 1] - steps[:, 2]) * 1e12
    centre = np.argmin(np.abs(phase))
    reset = 0.5 * (steps[centre, 1] + steps[centre, 2]) * 1e12
    if reset <= 0:
        raise MeasureError("no reset pulse at zero phase")

    # A step tracks when the net width has the sign and size of the phase.
    dead = 0.0
    for p, n in zip(phase, net):
        if abs(p) < TRACK_FLOOR_PS:
            continue
        if abs(n - p) > max(TRACK_FLOOR_PS, TRACK_TOLERANCE * abs(p)):
            dead = max(dead, abs(p))

    slope = np.polyfit(phase, net, 1)[0]
    span = np.max(np.abs(phase))
    linearity = np.max(np.abs(net - slope * phase)) / span * 100
    return {"reset_pulse_ps": reset, "dead_zone_ps": dead,
            "gain": slope, "linearity_pct": linearity}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    files = sorted(glob.glob(os.path.join(folder, "pfd_step_*.txt")))
    if not files:
        raise MeasureError(f"no pfd_step files in {folder}")
    steps = [measure_step(load_columns(path), vdd) for path in files]
    for name, value in summarize(steps).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pfd_post: {error}", file=sys.stderr)
        sys.exit(1)
