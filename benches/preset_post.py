# ---------------------------------------------------------------------------
# preset_post.py: preset taps, settling and off-state leakage
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

TOLERANCE = 2e-3
TAIL      = 20e-9
GLITCH    = 5e-9
TAPS      = {(0, 0): "vlo", (0, 1): "vmid", (1, 0): "vhi"}


class MeasureError(RuntimeError):
    pass


def load(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected {columns} numeric columns")
    return data


# ---------------------------------------------------------------------------
# Leakage of the switched-off preset
# ---------------------------------------------------------------------------
def worst_leakage(voltage, current, low, high):
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    if not np.any(inside):
        raise MeasureError("no leakage point inside the usable range")
    return float(np.max(np.abs(current[inside])))


# ---------------------------------------------------------------------------
# Segments of constant control
# ---------------------------------------------------------------------------
def segments(time, enable, select1, select0, vdd33):
    """(start, stop, tap code) of every interval with the preset enabled."""
    logic = np.vstack([enable, select1, select0]) > vdd33 / 2
    change = np.nonzero(np.any(logic[:, 1:] != logic[:, :-1], axis=0))[0] + 1
    bounds = np.concatenate([[0], change, [time.size - 1]])
    found = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        # Skip the overlap of two select edges, which lasts a few ps.
        if time[last] - time[first] < GLITCH or not logic[0, first]:
            continue
        code = (int(logic[1, first]), int(logic[2, first]))
        if code not in TAPS:
            raise MeasureError(f"select code {code} is not a tap")
        found.append((time[first], time[last], code))
    if not found:
        raise MeasureError("preset is never enabled")
    return found


def settle(time, value, start, stop, tolerance=TOLERANCE):
    """Final value of a segment and the time it takes to stay within tolerance."""
    inside = (time >= start) & (time <= stop)
    tail = inside & (time >= stop - TAIL)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("segment too short to judge its final value")
    final = float(np.mean(value[tail]))
    outside = np.nonzero(inside & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return final, 0.0
    last = time[outside[-1]]
    if last >= stop - TAIL:
        raise MeasureError(f"no settling before {stop * 1e9:.0f} ns")
    return final, float(last - start)


def summarize(data, leakage, vdd33):
    time, vctrl, c1node, enable, select1, select0 = data.T
    figures = {}
    times = []
    for index, (start, stop, code) in enumerate(segments(time, enable, select1, select0, vdd33)):
        final, delay = settle(time, vctrl, start, stop)
        figures[f"{TAPS[code]}_frac"] = final / vdd33
        if index > 0:
            times.append(delay)
        else:
            figures["settle_start_ns"] = delay * 1e9
    if not times:
        raise MeasureError("no tap-to-tap step")
    missing = set(TAPS.values()) - {name[:-5] for name in figures if name.endswith("_frac")}
    if missing:
        raise MeasureError(f"taps never selected: {sorted(missing)}")
    figures["settle_ns"] = max(times) * 1e9
    figures["leak_pa"] = worst_leakage(leakage[:, 0], leakage[:, 1], 0.8, vdd33 - 0.9) * 1e12
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd33 = float(os.environ.get("SIGNOFF_VDD33", "3.3"))
    data = load(os.path.join(folder, "preset_tran.txt"), 6)
    leakage = load(os.path.join(folder, "preset_leak.txt"), 2)
    for name, value in summarize(data, leakage, vdd33).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"preset_post: {error}", file=sys.stderr)
        sys.exit(1)
