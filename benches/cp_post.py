# ---------------------------------------------------------------------------
# cp_post.py: pump currents, matching, compliance and lock charge
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

CODES       = (14, 32, 38)
LOCK_CODES  = (15, 38)
MAIN_CODE   = 32
USABLE_LOW  = 0.8
HEADROOM    = 0.9
COMPLIANCE  = 0.01
REFERENCE   = 125e6


class MeasureError(RuntimeError):
    pass


def load(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected {columns} numeric columns")
    return data


# ---------------------------------------------------------------------------
# Static currents
# ---------------------------------------------------------------------------
def current_at(voltage, current, target):
    if not voltage[0] <= target <= voltage[-1]:
        raise MeasureError(f"{target} V is outside the sweep")
    return float(np.interp(target, voltage, current))


def worst_mismatch(voltage, up, down, low, high):
    """Largest |up - dn| over their mean within [low, high], in percent."""
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points in the usable range")
    mean = 0.5 * (up[inside] + down[inside])
    if np.any(mean <= 0):
        raise MeasureError("pump current is not positive in the usable range")
    return float(np.max(np.abs(up[inside] - down[inside]) / mean) * 100)


def compliance(voltage, current, centre, tolerance=COMPLIANCE):
    """Widest range around centre where current stays within tolerance of its value there."""
    nominal = current_at(voltage, current, centre)
    good = np.abs(current - nominal) <= tolerance * abs(nominal)
    middle = int(np.argmin(np.abs(voltage - centre)))
    if not good[middle]:
        raise MeasureError("current is off its own value at the centre")
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < voltage.size - 1 and good[high + 1]:
        high += 1
    return float(voltage[low]), float(voltage[high])


def summarize_static(sweeps, vdd33):
    """sweeps: {(code, 'up' or 'dn'): (voltage, current into the held output)}."""
    low, high = USABLE_LOW, vdd33 - HEADROOM
    centre = 0.5 * (low + high)
    figures = {}
    mismatch = []
    currents = {}
    for code in CODES:
        try:
            voltage, up = sweeps[(code, "up")]
            check, down = sweeps[(code, "dn")]
        except KeyError as error:
            raise MeasureError(f"missing sweep {error}") from error
        if voltage.shape != check.shape or np.any(voltage != check):
            raise MeasureError(f"code {code}: up and dn sweeps differ")
        down = -down
        mismatch.append(worst_mismatch(voltage, up, down, low, high))
        currents[code] = (current_at(voltage, up, centre), current_at(voltage, down, centre))
        if code == MAIN_CODE:
            up_range = compliance(voltage, up, centre)
            down_range = compliance(voltage, down, centre)
            figures["i_up_ua"] = currents[code][0] * 1e6
            figures["i_dn_ua"] = currents[code][1] * 1e6
            figures["compliance_low_v"] = max(up_range[0], down_range[0])
            figures["compliance_high_v"] = min(up_range[1], down_range[1])
    figures["mismatch_pct"] = max(mismatch)
    first, last = min(CODES), max(CODES)
    step = [(currents[last][k] - currents[first][k]) / (last - first) for k in (0, 1)]
    figures["i_unit_ua"] = float(np.mean(step)) * 1e6
    for code in CODES:
        figures[f"i_up_{code}_ua"] = currents[code][0] * 1e6
    return figures


# ---------------------------------------------------------------------------
# Lock-like charge
# ---------------------------------------------------------------------------
def net_charge(time, current, period=1 / REFERENCE):
    """Charge into the held output over the last whole period of the record."""
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    stop = time[-1]
    start = stop - period
    if start < time[0]:
        raise MeasureError("record is shorter than one period")
    grid = np.linspace(start, stop, 20001)
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def summarize_lock(records):
    """records: {code: (time, current into the held output)}; worst keeps its sign."""
    figures = {}
    for code in LOCK_CODES:
        if code not in records:
            raise MeasureError(f"missing lock run at code {code}")
        time, current = records[code]
        figures[f"q_net{code}_fc"] = net_charge(time, current) * 1e15
    charges = [figures[f"q_net{code}_fc"] for code in LOCK_CODES]
    figures["q_net_fc"] = max(charges, key=abs)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "static":
        vdd33 = float(os.environ.get("SIGNOFF_VDD33", "3.3"))
        sweeps = {}
        for code in CODES:
            for side in ("up", "dn"):
                data = load(os.path.join(folder, f"cp_{side}_{code}.txt"), 2)
                sweeps[(code, side)] = (data[:, 0], data[:, 1])
        figures = summarize_static(sweeps, vdd33)
    elif mode == "lock":
        records = {}
        for code in LOCK_CODES:
            data = load(os.path.join(folder, f"cp_lock_{code}.txt"), 3)
            records[code] = (data[:, 0], data[:, 1])
        figures = summarize_lock(records)
    else:
        raise MeasureError("usage: cp_post.py static|lock")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"cp_post: {error}", file=sys.stderr)
        sys.exit(1)
