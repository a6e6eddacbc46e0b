#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gate_post.py: output pulse widths, duty cycle and stuck-low check
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

# Thresholds as fractions of the supply. A pulse must cross the middle level
# and reach the far one, otherwise it is counted as a runt of zero width.
MIDDLE = 0.5
FAR_LOW = 0.2
FAR_HIGH = 0.8

# Chain A runs at the top of the output range, chain B at the ring top
MAIN_FREQUENCY = 3.2e9


class MeasurementError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------
def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time is not increasing or values are not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Crossings and pulses
# ---------------------------------------------------------------------------
def crossings(time, value, level):
    """Interpolated times where value crosses level, and whether each rises."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return time[index] + (level - value[index]) / slope, above[index + 1]


def pulses(time, value, vdd):
    """Complete pulses as (start, width, is_high), plus the number of runts.

    A runt is an excursion that crosses FAR_LOW (or FAR_HIGH) from its resting
    level and returns without completing the swing, or a pulse that crosses the
    middle but never reaches the far threshold.
    """
    times, rising = crossings(time, value, MIDDLE * vdd)
    result = []
    runts = 0
    for k in range(len(times) - 1):
        start, end = times[k], times[k + 1]
        inside = (time > start) & (time < end)
        segment = value[inside]
        if rising[k]:
            complete = segment.size > 0 and segment.max() >= FAR_HIGH * vdd
        else:
            complete = segment.size > 0 and segment.min() <= FAR_LOW * vdd
        if complete:
            result.append((start, end - start, bool(rising[k])))
        else:
            runts += 1
    runts += sub_threshold_runts(time, value, vdd)
    return result, runts


def sub_threshold_runts(time, value, vdd):
    """Excursions past a far threshold that turn back before the middle."""
    count = 0
    for level, toward_middle in ((FAR_LOW * vdd, True), (FAR_HIGH * vdd, False)):
        times, rising = crossings(time, value, level)
        middle_times, _ = crossings(time, value, MIDDLE * vdd)
        for k in range(len(times) - 1):
            leaves = rising[k] if toward_middle else not rising[k]
            if not leaves:
                continue
            between = (middle_times > times[k]) & (middle_times < times[k + 1])
            if not between.any():
                count += 1
    return count


def period_of(time, value):
    """Median period of a free-running waveform, from its rising mid crossings."""
    level = 0.5 * (value.max() + value.min())
    times, rising = crossings(time, value, level)
    edges = times[rising]
    if len(edges) < 3 or value.max() - value.min() <= 0:
        raise MeasurementError("reference waveform does not toggle")
    return float(np.median(np.diff(edges)))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def min_pulse_pct(time, value, vdd, period):
    found, runts = pulses(time, value, vdd)
    if not found:
        raise MeasurementError("no complete output pulse")
    if runts:
        return 0.0
    return 100.0 * min(width for _, width, _ in found) / period


def duty_pct(time, value, vdd, period):
    """Mean high share of the cycles inside bursts, first and last pulse left out."""
    found, _ = pulses(time, value, vdd)
    shares = []
    for k in range(1, len(found) - 2):
        before, high, low = found[k - 1], found[k], found[k + 1]
        if not high[2]:
            continue
        if max(before[1], high[1], low[1]) > 0.8 * period:
            continue
        after = found[k + 2]
        if after[1] > 0.8 * period:
            continue
        shares.append(high[1] / (high[1] + low[1]))
    if len(shares) < 3:
        raise MeasurementError("fewer than three steady cycles for the duty cycle")
    return 100.0 * float(np.mean(shares))


def enable_latency(time, enable, output, vdd):
    """Longest time from a rising enable to the next complete high pulse."""
    edges, rising = crossings(time, enable, MIDDLE * vdd)
    found, _ = pulses(time, output, vdd)
    starts = np.array([start for start, _, high in found if high])
    worst = None
    for edge in edges[rising]:
        later = starts[starts > edge]
        if later.size == 0:
            raise MeasurementError(f"no output pulse after the enable at {edge:.3e} s")
        delay = later[0] - edge
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasurementError("enable never rises")
    return worst


def enabled_power(time, enable, current, vdd, period, settle=1.5e-9):
    """Mean supply power over whole periods of the longest enabled interval."""
    edges, rising = crossings(time, enable, MIDDLE * vdd)
    spans = [(edges[k], edges[k + 1]) for k in range(len(edges) - 1) if rising[k]]
    if not spans:
        raise MeasurementError("no enabled interval")
    start, end = max(spans, key=lambda span: span[1] - span[0])
    cycles = int((end - start - settle) / period)
    if cycles < 2:
        raise MeasurementError("enabled interval too short for a power figure")
    window = (time >= start + settle) & (time <= start + settle + cycles * period)
    return -vdd * float(np.trapezoid(current[window], time[window]) / (cycles * period))


def stuck_low(time, clock, output, vdd, frequency):
    """1 if the output stays low while the clock toggles at full swing."""
    times, rising = crossings(time, clock, MIDDLE * vdd)
    expected = (time[-1] - time[0]) * frequency
    if rising.sum() < 0.9 * expected or clock.max() - clock.min() < 0.8 * vdd:
        raise MeasurementError("the fast clock does not toggle, so the check is void")
    return 1 if output.max() < FAR_LOW * vdd else 0


# ---------------------------------------------------------------------------
# Bench run
# ---------------------------------------------------------------------------
def clock_start(time, clock, vdd, steady=8, tolerance=0.2):
    """Start of the first run of steady periods that crosses both far levels.

    The period is taken from the second half of the run. Power-up edges and
    the settling of the AC-coupled buffer come before the start.
    """
    times, rising = crossings(time, clock, MIDDLE * vdd)
    edges = times[rising]
    if len(edges) < 2 * steady:
        raise MeasurementError("the clock does not toggle")
    intervals = np.diff(edges)
    reference = float(np.median(intervals[len(intervals) // 2:]))
    for index in range(len(intervals) - steady + 1):
        window = (time >= edges[index]) & (time <= edges[index + steady])
        regular = np.all(np.abs(intervals[index:index + steady] / reference - 1) < tolerance)
        full = clock[window].min() < FAR_LOW * vdd and clock[window].max() > FAR_HIGH * vdd
        if regular and full:
            return edges[index]
    raise MeasurementError("the clock never settles to a full swing")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = read_waves(folder / "gate_wave.data")

    # Both chains start from zero with the supplies. Everything is judged from
    # the moment both clocks first swing fully, which leaves out power-up (the
    # start-up bench's case) and keeps every enable, disable and idle period.
    start = max(clock_start(waves["time"], waves["v(cka)"], vdd),
                clock_start(waves["time"], waves["v(ckb)"], vdd))
    settled = waves["time"] >= start
    waves = {name: wave[settled] for name, wave in waves.items()}
    time = waves["time"]
    edges, rising = crossings(time, waves["v(ena)"], MIDDLE * vdd)
    if not rising.any():
        raise MeasurementError("enable never rises after the clocks start")

    period = period_of(time, waves["v(ringa_p)"])
    fast_period = period_of(time, waves["v(ringb_p)"])
    if abs(period * MAIN_FREQUENCY - 1) > 0.02:
        raise MeasurementError(f"chain A runs at {1e-9 / period:.3f} GHz, not {MAIN_FREQUENCY * 1e-9} GHz")
    if fast_period >= period:
        raise MeasurementError("chain B, at the ring top, is not faster than chain A")
    output = waves["v(clk_outa)"]

    print(f"min_pulse_pct = {min_pulse_pct(time, output, vdd, period):.2f}")
    print(f"duty_pct = {duty_pct(time, output, vdd, period):.2f}")
    latency = enable_latency(time, waves["v(ena)"], output, vdd)
    print(f"latency_ns = {latency * 1e9:.3f}")
    print(f"latency_cycles = {latency / period:.2f}")
    power = enabled_power(time, waves["v(ena)"], waves["i(vsupa)"], vdd, period)
    print(f"out_power_mw = {power * 1e3:.3f}")
    print(f"main_ghz = {1e-9 / period:.4f}")
    print(f"fast_ghz = {1e-9 / fast_period:.4f}")
    print(f"stuck_low_ok = {stuck_low(time, waves['v(ckb)'], waves['v(clk_outb)'], vdd, 1 / fast_period)}")
    print(f"outbuf_duty_pct = {duty_pct(time, waves['v(ckb)'], vdd, fast_period):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"gate_post: {error}", file=sys.stderr)
        sys.exit(1)
