# ---------------------------------------------------------------------------
# startup_post.py: gate stress, filter hold and bias start
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

CASES        = ("together", "vdd33_first", "vdd_first")
SUPPLY_UP    = 0.99
SETTLE       = 1e-6
BIAS_READY   = 0.9
MIN_SAMPLES  = 10

# Thin-oxide devices whose gates or channels meet a node driven from vdd33,
# and the clamp's pull-down on the bias detector:
# name, then the gate, drain, source and bulk columns ("0" is ground).
THIN_OXIDE = (
    ("ls_down M3",  "v(xlsd.gp)",   "v(xlsd.dn)",   "v(xlsd.ts)", "0"),
    ("ls_down M4",  "v(xlsd.gn)",   "v(xlsd.dp)",   "v(xlsd.ts)", "0"),
    ("ls_down M7",  "v(xlsd.dn)",   "v(xlsd.dn)",   "v(vdd)",     "v(vdd)"),
    ("ls_down M8",  "v(xlsd.dn)",   "v(xlsd.dp)",   "v(vdd)",     "v(vdd)"),
    ("ls_down M9",  "v(xlsd.dp)",   "v(xlsd.yb)",   "v(vdd)",     "v(vdd)"),
    ("ls_down M10", "v(xlsd.dp)",   "v(xlsd.yb)",   "0",          "0"),
    ("ls_down M11", "v(xlsd.x2)",   "0",            "v(xlsd.gp)", "v(xlsd.gp)"),
    ("ls_down M12", "v(xlsd.x2)",   "0",            "v(xlsd.gn)", "v(xlsd.gn)"),
    ("ls_down M22", "v(xlsd.idle)", "v(xlsd.x2)",   "0",          "0"),
    ("outbuf MP1p", "v(xobuf.ap)",  "v(xobuf.bp)",  "v(vdd)",     "v(vdd)"),
    ("outbuf MN1p", "v(xobuf.ap)",  "v(xobuf.bp)",  "0",          "0"),
    ("outbuf MP1n", "v(xobuf.an)",  "v(xobuf.bn)",  "v(vdd)",     "v(vdd)"),
    ("outbuf MN1n", "v(xobuf.an)",  "v(xobuf.bn)",  "0",          "0"),
)

COLUMNS = ("time", "v(vdd33)", "v(vdd)", "v(lhi)", "v(bias_en)", "v(xcore.cpout)", "v(vctrl)",
           "v(vmid_ref)", "i(vmring)") + tuple(sorted({node for device in THIN_OXIDE
                                                       for node in device[1:] if node != "0"}))


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read_case(path):
    """Columns of one wrdata file, by name."""
    path = pathlib.Path(path)
    try:
        with path.open() as stream:
            names = stream.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < MIN_SAMPLES or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def node(columns, name):
    return np.zeros_like(columns["time"]) if name == "0" else columns[name]


# ---------------------------------------------------------------------------
# Figures of one case
# ---------------------------------------------------------------------------
def gate_stress(columns):
    """Largest gate-to-terminal voltage of any listed device: (volts, device, time)."""
    worst = (-1.0, "", 0.0)
    for device, gate, *terminals in THIN_OXIDE:
        stress = np.max([np.abs(node(columns, gate) - node(columns, other)) for other in terminals], axis=0)
        index = int(np.argmax(stress))
        if stress[index] > worst[0]:
            worst = (float(stress[index]), device, float(columns["time"][index]))
    return worst


def supplies_up(columns):
    """First instant at which both supplies stand at their final value."""
    up = np.ones_like(columns["time"], dtype=bool)
    for supply in ("v(vdd33)", "v(vdd)"):
        up &= columns[supply] >= SUPPLY_UP * columns[supply][-1]
    if not up[-1]:
        raise MeasureError("the supplies are not up at the end of the run")
    low = np.flatnonzero(~up)
    return float(columns["time"][0 if low.size == 0 else low[-1] + 1])


def filter_hold(columns):
    """Largest distance of cpout and vctrl from the unloaded vmid while the
    preset holds them, from SETTLE after the supplies are up."""
    time = columns["time"]
    window = (time >= supplies_up(columns) + SETTLE) & (columns["v(lhi)"] > 0.9 * columns["v(vdd)"])
    if np.count_nonzero(window) < MIN_SAMPLES:
        raise MeasureError("too few samples with the supplies up and the preset on")
    vmid = columns["v(vmid_ref)"][window]
    return float(max(np.max(np.abs(columns["v(xcore.cpout)"][window] - vmid)),
                     np.max(np.abs(columns["v(vctrl)"][window] - vmid))))


def bias_start(columns):
    """Time from the first bias_en edge after the supplies are up to 90 % of
    the final bias current, or None when bias_en rose with the supply."""
    time, enable, current = columns["time"], columns["v(bias_en)"], columns["i(vmring)"]
    high = enable > columns["v(vdd)"] / 2
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    edges = edges[time[edges] >= supplies_up(columns)]
    if edges.size == 0:
        return None
    start = edges[0]
    if current[-1] <= 0 or not high[-1]:
        raise MeasureError("the bias is not running at the end of the run")
    ready = np.flatnonzero(current[start:] >= BIAS_READY * current[-1])
    if ready.size == 0:
        raise MeasureError("the bias current never reaches 90 % of its final value")
    return float(time[start + ready[0]] - time[start])


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
def summarize(cases):
    """Worst of every case; cases maps a case name to its columns."""
    if not cases:
        raise MeasureError("no case to judge")
    stress = {name: gate_stress(columns) for name, columns in cases.items()}
    worst = max(stress, key=lambda name: stress[name][0])
    starts = [value for value in (bias_start(columns) for columns in cases.values()) if value is not None]
    if not starts:
        raise MeasureError("no case raises bias_en after the supplies")
    figures = {
        "lv_gate_max_v":  stress[worst][0],
        "filter_hold_mv": max(filter_hold(columns) for columns in cases.values()) * 1e3,
        "bias_start_us":  max(starts) * 1e6,
    }
    volts, device, instant = stress[worst]
    note = f"worst thin-oxide gate: {device}, case {worst}, {instant * 1e6:.3f} us"
    return figures, note


def temperature(environ):
    """Temperature of the run in C, from SIGNOFF_TEMP."""
    text = environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_TEMP: {text!r} is not a temperature") from error
    if not np.isfinite(value):
        raise MeasureError(f"SIGNOFF_TEMP: {text!r} is not a temperature")
    return value


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = temperature(os.environ)
    cases = {name: read_case(folder / f"startup_{name}.txt") for name in CASES}
    figures, note = summarize(cases)
    print(f"{note}, {temp:g} C")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
