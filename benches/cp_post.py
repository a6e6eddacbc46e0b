# ---------------------------------------------------------------------------
# cp_post.py: pump currents, dump node and charge law
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

CODES       = (14, 32, 38, 63)
MAIN_CODE   = 32
UNIT_CODES  = (14, 38)
FULL_SCALE  = 63
USABLE_LOW  = 0.8
HEADROOM    = 0.9
COMPLIANCE  = 0.01
LAW_LIMIT   = 1e4
WHOLE_LAW   = 1500
WINDOW      = 200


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
def usable(voltage, low, high):
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points in the usable range")
    return inside


def current_at(voltage, current, target):
    if not voltage[0] <= target <= voltage[-1]:
        raise MeasureError(f"{target} V is outside the sweep")
    return float(np.interp(target, voltage, current))


def worst_mismatch(voltage, up, down, low, high):
    """Largest |up - dn| over their mean within [low, high], in percent."""
    inside = usable(voltage, low, high)
    mean = 0.5 * (up[inside] + down[inside])
    if np.any(mean <= 0):
        raise MeasureError("pump current is not positive in the usable range")
    return float(np.max(np.abs(up[inside] - down[inside]) / mean) * 100)


def worst_offset(voltage, offset, low, high):
    """Largest |dump - cpout| within [low, high], in volts."""
    inside = usable(voltage, low, high)
    return float(np.max(np.abs(offset[inside])))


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
    """sweeps: {(code, 'up' or 'dn'): (voltage, current into the held output, dump - cpout)}."""
    low, high = USABLE_LOW, vdd33 - HEADROOM
    centre = 0.5 * (low + high)
    figures = {}
    mismatch = []
    currents = {}
    for code in CODES:
        try:
            voltage, up, up_offset = sweeps[(code, "up")]
            check, down, down_offset = sweeps[(code, "dn")]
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
        if code == FULL_SCALE:
            # UP held: the buffer sources the DN current; DN held: it sinks UP.
            figures["dump_source_mv"] = worst_offset(voltage, up_offset, low, high) * 1e3
            figures["dump_sink_mv"] = worst_offset(voltage, down_offset, low, high) * 1e3
            figures["dump_err_mv"] = max(figures["dump_source_mv"], figures["dump_sink_mv"])
            figures["i_full_ua"] = currents[code][0] * 1e6
    figures["mismatch_pct"] = max(mismatch)
    first, last = UNIT_CODES
    step = [(currents[last][k] - currents[first][k]) / (last - first) for k in (0, 1)]
    figures["i_unit_ua"] = float(np.mean(step)) * 1e6
    for code in CODES:
        figures[f"i_up_{code}_ua"] = currents[code][0] * 1e6
    return figures


# ---------------------------------------------------------------------------
# Charge law
# ---------------------------------------------------------------------------
def load_law(path):
    """Code, phase errors (ps) and charges (fC) of cp_law.txt."""
    data = load(path, 3)
    codes = np.unique(data[:, 0])
    if codes.size != 1:
        raise MeasureError(f"{path}: more than one code")
    error, charge = data[:, 1], data[:, 2]
    if np.any(np.abs(charge) > LAW_LIMIT):
        raise MeasureError(f"{path}: charge beyond {LAW_LIMIT:g} fC, a failed measure")
    if np.any(np.abs(error) > LAW_LIMIT):
        raise MeasureError(f"{path}: phase error beyond {LAW_LIMIT:g} ps, a failed measure")
    return int(codes[0]), error, charge


def checked_sweep(error, charge, least):
    error = np.asarray(error, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if error.size < least or error.shape != charge.shape:
        raise MeasureError(f"need at least {least} law points")
    if np.any(np.diff(error) <= 0):
        raise MeasureError("phase errors do not increase")
    if not error[0] <= 0 <= error[-1]:
        raise MeasureError("the sweep does not cross zero error")
    return error, charge


def zero_charge(error, charge):
    """Charge at zero phase error, from the points on either side."""
    error, charge = checked_sweep(error, charge, 3)
    return float(np.interp(0.0, error, charge))


def summarize_law(error, charge):
    """Mean slope, worst local slope against it, and the charge at zero error.

    error in ps (div edge after ref edge positive), charge in fC onto the
    filter. The steps may differ along the sweep. The mean slope weights
    each point by the span it stands for, as a uniform grid would. The local
    slope at each point is the least-squares slope of the five points
    centred on it: 80 ps at 20 ps steps, which holds the simulator's scatter
    of about 0.1 fC a point to about 2 % at code 8, and 400 ps at 100 ps.
    """
    error, charge = checked_sweep(error, charge, 7)
    if error[0] > 1 - WHOLE_LAW or error[-1] < WHOLE_LAW - 1:
        raise MeasureError(f"the law does not reach +-{WHOLE_LAW:g} ps")

    span = np.empty_like(error)
    span[1:-1] = 0.5 * (error[2:] - error[:-2])
    span[0], span[-1] = error[1] - error[0], error[-1] - error[-2]
    slope = np.polyfit(error, charge, 1, w=np.sqrt(span))[0]
    if slope <= 0:
        raise MeasureError("charge does not rise with phase error")

    local = np.array([np.polyfit(error[k:k + 5], charge[k:k + 5], 1)[0]
                      for k in range(error.size - 4)])
    deviation = np.abs(local / slope - 1)
    worst = int(np.argmax(deviation))
    return {"slope_fc_ns": slope * 1e3,
            "gain_dev_pct": float(deviation[worst] * 100),
            "gain_dev_at_ps": float(error[worst + 2]),
            "q_net_fc": zero_charge(error, charge),
            "law_points": error.size}


def summarize_lock(error, charge):
    """The whole law, or the charge alone from a window around zero error."""
    error = np.asarray(error, dtype=float)
    if error.size and np.min(error) >= -WINDOW and np.max(error) <= WINDOW:
        return {"q_net_fc": zero_charge(error, charge), "law_points": error.size}
    return summarize_law(error, charge)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "static":
        vdd33 = float(os.environ.get("SIGNOFF_VDD33", "3.3"))
        sweeps = {}
        for code in CODES:
            for side in ("up", "dn"):
                data = load(os.path.join(folder, f"cp_{side}_{code}.txt"), 3)
                sweeps[(code, side)] = (data[:, 0], data[:, 1], data[:, 2])
        figures = summarize_static(sweeps, vdd33)
    elif mode == "lock":
        code, error, charge = load_law(os.path.join(folder, "cp_law.txt"))
        figures = {"code": code}
        figures.update(summarize_lock(error, charge))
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
