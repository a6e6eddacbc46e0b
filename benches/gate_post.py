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


def sweep_cycles(time, clock, enable, output, vdd, period):
    """Each enable cycle of the sweep run: offsets of its edges and its pulses.

    clock is clk_ring, the gate's clock, and enable the source of out_en. A
    cycle's offsets are the times from the nearest rising edge of clock to
    the enable's rise and to its fall, each within half a period. A cycle runs
    from one rise of the enable to the next (or the end of the run), and its
    pulses are the output's complete pulses that start inside it. A cycle
    without a high pulse while enabled, or with one starting less than 1 ns
    before the next rise (the gate never closed), is a missed cycle.
    """
    clock_times, clock_rising = crossings(time, clock, MIDDLE * vdd)
    clock_edges = clock_times[clock_rising]
    if len(clock_edges) < 3:
        raise MeasurementError("clk_ring does not toggle in the sweep run")
    edges, rising = crossings(time, enable, MIDDLE * vdd)
    rises, falls = edges[rising], edges[~rising]
    if rises.size == 0:
        raise MeasurementError("the sweep's enable never rises")
    found, _ = pulses(time, output, vdd)

    def offset(edge):
        nearest = clock_edges[np.argmin(np.abs(clock_edges - edge))]
        if abs(edge - nearest) > 0.5 * period:
            raise MeasurementError(f"no clock edge near the enable edge at {edge:.4e} s")
        return edge - nearest

    cycles = []
    for index, rise in enumerate(rises):
        last = index + 1 == rises.size
        end = time[-1] if last else rises[index + 1]
        later = falls[(falls > rise) & (falls < end)]
        if later.size != 1:
            raise MeasurementError(f"the enable cycle at {rise:.4e} s has {later.size} falls")
        fall = later[0]
        inside = [p for p in found if rise < p[0] < end]
        highs = [p for p in inside if p[2]]
        enabled = [p for p in highs if p[0] < fall]
        late = [] if last else [p for p in highs if p[0] > end - 1e-9]
        cycles.append({
            "rise_offset": offset(rise),
            "fall_offset": offset(fall),
            "shortest": min((p[1] for p in inside), default=None),
            "missed": not enabled or bool(late),
        })
    return cycles


def pass_margin(time, clock, gate_pass, vdd):
    """Smallest time left between a move of pass and the next rising clock edge.

    The gate's last latch opens when the clock falls, so a move of pass
    (mid-swing) inside a low phase must be over before the clock rises again;
    its margin is the time to that rising edge. A move inside a high phase
    cuts that pulse, and counts as minus its distance to the nearer edge of
    that high phase.
    """
    clock_times, clock_rising = crossings(time, clock, MIDDLE * vdd)
    moves, _ = crossings(time, gate_pass, MIDDLE * vdd)
    margins = []
    for move in moves:
        before = np.nonzero(clock_times < move)[0]
        after = np.nonzero(clock_times > move)[0]
        if before.size == 0 or after.size == 0:
            continue
        to_next = clock_times[after[0]] - move
        if clock_rising[before[-1]]:
            margins.append(-min(move - clock_times[before[-1]], to_next))
        else:
            margins.append(to_next)
    if not margins:
        raise MeasurementError("pass never moves between two clock edges")
    return min(margins)


def sweep_coverage(offsets, reach=25e-12, gap=4e-12):
    """Raise unless the offsets reach +-reach around the edge with no wider gap."""
    ordered = np.sort(np.asarray(offsets))
    if ordered.size < 2 or ordered[0] > -reach or ordered[-1] < reach:
        raise MeasurementError(f"the sweep does not reach {reach * 1e12:.0f} ps on both sides of the edge")
    if np.max(np.diff(ordered)) > gap:
        raise MeasurementError(f"the sweep leaves a gap wider than {gap * 1e12:.0f} ps")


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

    chain_pct = min_pulse_pct(time, output, vdd, period)
    print(f"chain_min_pulse_pct = {chain_pct:.2f}")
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

    # Sweep run: the stand-in drives chain S at 3.2 GHz, and the enable's
    # edges step through clk_ring's rising edge.
    sweep = read_waves(folder / "gate_sweep.data")
    start = clock_start(sweep["time"], sweep["v(cks)"], vdd)
    settled = sweep["time"] >= start
    sweep = {name: wave[settled] for name, wave in sweep.items()}
    ring_period = period_of(sweep["time"], sweep["v(cks)"])
    cycles = sweep_cycles(sweep["time"], sweep["v(cks)"], sweep["v(enable_s)"],
                          sweep["v(clk_outs)"], vdd, ring_period)
    sweep_coverage([cycle["rise_offset"] for cycle in cycles])
    sweep_coverage([cycle["fall_offset"] for cycle in cycles])
    sweep_pct = min_pulse_pct(sweep["time"], sweep["v(clk_outs)"], vdd, ring_period)
    timed = [cycle for cycle in cycles if cycle["shortest"] is not None]
    worst = min(timed, key=lambda cycle: cycle["shortest"])
    print(f"sweep_ghz = {1e-9 / ring_period:.4f}")
    print(f"sweep_min_pulse_pct = {sweep_pct:.2f}")
    print(f"sweep_worst_offset_ps = {worst['rise_offset'] * 1e12:.1f}")
    print(f"sweep_missed = {sum(cycle['missed'] for cycle in cycles)}")
    margin = pass_margin(sweep["time"], sweep["v(cks)"], sweep["v(xgates.pass)"], vdd)
    print(f"sweep_pass_margin_pct = {100 * margin / ring_period:.2f}")
    print(f"min_pulse_pct = {min(chain_pct, sweep_pct):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"gate_post: {error}", file=sys.stderr)
        sys.exit(1)
