# ---------------------------------------------------------------------------
# divider_post.py: counts and delays of the divider bench
# ---------------------------------------------------------------------------
"""Reads the chain runs of the divider bench and prints its figures."""

import os
import pathlib
import sys

import numpy as np

RATIO_MIN = 16
RATIO_MAX = 31
SETTLE_PERIODS = 1

# The deck drives the chain at 1.1 times the ring top and then at LADDER
# times that, in one run. The post finds both parts from the clock itself.
LADDER = 1.2
STEP_TOLERANCE = 0.05

# Columns of divider.dat after the time column
COLUMNS = ("ck", "div_clk", "p3", "p2", "p1", "p0", "out1", "mod", "ck2")


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    below = value < level
    index = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, value, instants, threshold):
    """Logic level of a waveform at the given instants."""
    return np.interp(instants, time, value) > threshold


def read_columns(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 2 * len(COLUMNS):
        raise MeasureError(f"{path} has {data.shape} values, expected {2 * len(COLUMNS)} columns")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def period_counts(clock_edges, divider_edges):
    """Input rising edges inside each interval (div edge k, div edge k+1]."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if len(divider_edges) < 2:
        raise MeasureError("fewer than two div_clk edges")
    if np.any(np.diff(divider_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("edge times must increase")
    if clock_edges[0] > divider_edges[0] or clock_edges[-1] < divider_edges[-1]:
        raise MeasureError("input edges do not cover the div_clk edges")
    position = np.searchsorted(clock_edges, divider_edges, side="right")
    return np.diff(position)


def expected_ratios(loaded_codes):
    """Ratio of period k, loaded on the div_clk edge before it starts."""
    codes = np.asarray(loaded_codes, dtype=int)
    if np.any((codes < 0) | (codes > 15)):
        raise ValueError("ratio code outside 0..15")
    return RATIO_MIN + codes[:-1]


def count_errors(counts, expected, ratios):
    """Ratios of the run that were never seen or showed a wrong count at least once."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.shape != expected.shape or counts.size == 0:
        raise MeasureError("no periods to judge")
    bad = set(int(ratio) for ratio in expected[counts != expected])
    missing = set(ratios) - set(int(ratio) for ratio in expected)
    return len(bad | missing), sorted(bad), sorted(missing)


def launch_delays(launch_edges, arrival_edges):
    """Delay from each launch edge to the first arrival edge after it."""
    launch_edges = np.asarray(launch_edges, dtype=float)
    arrival_edges = np.asarray(arrival_edges, dtype=float)
    index = np.searchsorted(arrival_edges, launch_edges, side="right")
    valid = index < len(arrival_edges)
    if not np.any(valid):
        raise MeasureError("no arrival edge after any launch edge")
    return arrival_edges[index[valid]] - launch_edges[valid]


def last_before(edges, instants):
    """Latest edge strictly before each instant."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, instants, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an instant has no edge before it")
    return edges[index]


def pulse_widths(rising, falling):
    """High time of every pulse that starts at a rising edge and ends in the data."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    index = np.searchsorted(falling, rising, side="right")
    valid = index < len(falling)
    if not np.any(valid):
        raise MeasureError("no complete div_clk pulse")
    return falling[index[valid]] - rising[valid]


def counted_edges(divider_edges, clock_edges):
    """div_clk edges from the first to the last input edge.

    An edge outside them cannot be given its count. The one before the first
    input edge is the short pulse that the chain gives while the supplies
    ramp, before the input clock starts.
    """
    divider_edges = np.asarray(divider_edges, dtype=float)
    if len(clock_edges) == 0:
        return divider_edges[:0]
    return divider_edges[(divider_edges >= clock_edges[0]) & (divider_edges <= clock_edges[-1])]


def evaluate(time, waves, vdd, ratios):
    """Every figure of the bench from the waveforms."""
    half = vdd / 2
    clock = crossings(time, waves["ck"], 0.0)
    divider = counted_edges(crossings(time, waves["div_clk"], half), clock)
    divider_fall = crossings(time, waves["div_clk"], half, rising=False)
    out1 = crossings(time, waves["out1"], 0.0)
    modulus = crossings(time, waves["mod"], 0.0)
    if len(clock) < 10 or len(divider) < SETTLE_PERIODS + 4:
        raise MeasureError(f"too few edges: {len(clock)} input, {len(divider)} div_clk")
    period = float(np.median(np.diff(clock)))

    # p read in the middle of each period; counts judged after start-up
    middle = (divider[:-1] + divider[1:]) / 2
    bits = [level_at(time, waves[name], middle, half) for name in ("p3", "p2", "p1", "p0")]
    codes = 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]
    counts = period_counts(clock, divider)[1:][SETTLE_PERIODS - 1:]
    expected = expected_ratios(codes)[SETTLE_PERIODS - 1:]
    errors, bad, missing = count_errors(counts, expected, ratios)
    divider = divider[SETTLE_PERIODS:]

    # round trip: cell 1 output edge that clocks cell 2, to mod back at cell 1
    cell2_clock = crossings(time, waves["ck2"], half)
    launch = last_before(out1, last_before(cell2_clock, divider))
    roundtrip = launch_delays(launch, modulus)
    latch_delay = launch_delays(last_before(clock, launch), launch)

    ck_to_div = divider - last_before(clock, launch)
    widths = pulse_widths(divider, divider_fall)
    return {
        "count_errors": errors,
        "periods_judged": len(counts),
        "roundtrip_ps": float(np.max(roundtrip)) * 1e12,
        "setup_estimate_ps": float(np.max(latch_delay)) * 1e12,
        "ck_to_div_ps": float(np.mean(ck_to_div)) * 1e12,
        "div_pulse_ps": float(np.min(widths)) * 1e12,
        "input_ghz": 1e-9 / period,
    }, bad, missing


def judge_part(time, waves, vdd, ratios):
    """Figures of one part, or only its count when the chain gives no div_clk.

    A chain that stops dividing has miscounted every ratio of the part, so the
    count is judged and the timing figures, which need div_clk, are left out.
    """
    clock = crossings(time, waves["ck"], 0.0)
    divider = counted_edges(crossings(time, waves["div_clk"], vdd / 2), clock)
    if len(divider) >= SETTLE_PERIODS + 4:
        return evaluate(time, waves, vdd, ratios)
    if len(clock) < 10:
        raise MeasureError(f"only {len(clock)} input edges in a part")
    figures = {
        "count_errors": len(ratios),
        "periods_judged": 0,
        "input_ghz": 1e-9 / float(np.median(np.diff(clock))),
    }
    return figures, [], sorted(ratios)


def count_margin(runs):
    """Period of the first run less the shortest period that counted exactly, in ps.

    runs holds (input period, count errors) with the judged frequency first.
    With no exact run the result is the bound one ladder step below the
    judged frequency, which is negative.
    """
    if not runs:
        raise MeasureError("no chain run to judge")
    periods = [period for period, _ in runs]
    if any(not np.isfinite(period) or period <= 0 for period in periods):
        raise MeasureError("a run has no valid input period")
    judged = periods[0]
    exact = [period for period, errors in runs if errors == 0]
    if not exact:
        return (judged - LADDER * judged) * 1e12, None
    shortest = min(exact)
    return (judged - shortest) * 1e12, shortest


def split_parts(time, clock_wave):
    """Start and end of the two clock parts, from the input clock alone.

    The clock starts where its amplitude first reaches half its peak. The
    change of frequency is the first input period that leaves the first
    part's period by more than STEP_TOLERANCE.
    """
    time = np.asarray(time, dtype=float)
    clock_wave = np.asarray(clock_wave, dtype=float)
    peak = float(np.max(np.abs(clock_wave))) if clock_wave.size else 0.0
    if peak <= 0 or not np.isfinite(peak):
        raise MeasureError("the input clock never moves")
    start = time[np.argmax(np.abs(clock_wave) >= 0.5 * peak)]
    edges = crossings(time, clock_wave, 0.0)
    edges = edges[edges > start]
    if len(edges) < 40:
        raise MeasureError(f"only {len(edges)} input edges")
    intervals = np.diff(edges)
    quarter = len(intervals) // 4
    first = float(np.median(intervals[:quarter]))
    second = float(np.median(intervals[-quarter:]))
    if abs(first / second / LADDER - 1) > STEP_TOLERANCE:
        raise MeasureError(f"the two parts run {first / second:.3f} apart, not {LADDER}")
    away = np.flatnonzero(np.abs(intervals - first) > STEP_TOLERANCE * first)
    if away.size == 0:
        raise MeasureError("no change of input frequency")
    change = edges[away[0]]
    # The second part ends at its last input edge, because a div_clk edge
    # after it cannot be given its count.
    return (edges[0], change), (change, edges[-1])


def ratio_range(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: divider_post.py LOWEST HIGHEST")
    lowest, highest = (int(argument) for argument in arguments)
    if not RATIO_MIN <= lowest <= highest <= RATIO_MAX:
        raise SystemExit(f"ratios must lie within {RATIO_MIN}..{RATIO_MAX}")
    return range(lowest, highest + 1)


def main(arguments):
    ratios = ratio_range(arguments)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    path = folder / "divider.dat"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    time, waves = read_columns(path)

    results = []
    for index, (begin, end) in enumerate(split_parts(time, waves["ck"])):
        inside = (time >= begin) & (time <= end)
        part = {name: wave[inside] for name, wave in waves.items()}
        figures, bad, missing = judge_part(time[inside], part, vdd, ratios)
        if bad or missing:
            print(f"part {index + 1}: wrong ratios {bad}, ratios not seen {missing}", file=sys.stderr)
        results.append(figures)

    margin, shortest = count_margin([(1e-9 / run["input_ghz"], run["count_errors"]) for run in results])
    for name, value in results[0].items():
        print(f"{name} = {value:.6g}")
    print(f"ladder_ghz = {results[1]['input_ghz']:.6g}")
    print(f"ladder_count_errors = {results[1]['count_errors']}")
    if shortest is not None:
        print(f"counted_ghz = {1e-9 / shortest:.6g}")
    print(f"roundtrip_margin_ps = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
