#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# outbuf_post.py: clk_out cycles counted against ring cycles
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

from gate_post import MeasurementError, crossings, period_of, pulses, read_waves

# The enable passes the gate's synchroniser within 3.6 ns at the slow corner
# (bench gate), so cycles are judged from 6 ns on.
JUDGE_START = 6e-9
CHAINS = (("a", 2.4e9), ("b", 3.2e9))


def missed_cycles(time, ring, output, vdd, start=JUDGE_START):
    """Ring cycles after start without exactly one complete clk_out cycle.

    clk_out lags the ring by a fixed delay that can fall on a ring edge, so
    each cycle is judged in a window of one ring period centred on where
    clk_out's rising edges lie on average (their circular mean phase against
    the ring). Each runt of clk_out after start also counts as a missed
    cycle. Returns the misses and the number of ring cycles judged.
    """
    judged = time >= start
    if judged.sum() < 2:
        raise MeasurementError("the run ends before the judged window")
    time, ring, output = time[judged], ring[judged], output[judged]
    if ring.max() - ring.min() <= 0:
        raise MeasurementError("the ring stand-in does not toggle")
    level = 0.5 * (ring.max() + ring.min())
    times, rising = crossings(time, ring, level)
    edges = times[rising]
    if len(edges) < 3:
        raise MeasurementError("fewer than two ring cycles in the judged window")
    period = float(np.median(np.diff(edges)))
    found, runts = pulses(time, output, vdd)
    starts = np.array([begin for begin, _, high in found if high])

    centre = 0.0
    if starts.size:
        angle = 2 * np.pi * (starts - edges[0]) / period
        centre = float(np.angle(np.mean(np.exp(1j * angle)))) / (2 * np.pi) * period
    # A window is judged only where the pulse that starts in it can end
    # before the run does.
    windows = edges + centre - period / 2
    windows = windows[(windows >= time[0]) & (windows + 1.5 * period <= time[-1])]
    missed = runts
    for begin in windows:
        count = int(np.count_nonzero((starts >= begin) & (starts < begin + period)))
        if count != 1:
            missed += 1
    return missed, len(windows)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    waves = read_waves(folder / "outbuf_wave.data")
    time = waves["time"]

    total_missed = 0
    total_cycles = 0
    for chain, frequency in CHAINS:
        ring = waves[f"v(ring{chain}_p)"]
        period = period_of(time, ring)
        if abs(period * frequency - 1) > 0.02:
            raise MeasurementError(f"chain {chain} runs at {1e-9 / period:.3f} GHz, "
                                   f"not {frequency * 1e-9} GHz")
        missed, cycles = missed_cycles(time, ring, waves[f"v(clk_out{chain})"], vdd)
        total_missed += missed
        total_cycles += cycles

    print(f"missed_cycles = {total_missed}")
    print(f"judged_cycles = {total_cycles}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"outbuf_post: {error}", file=sys.stderr)
        sys.exit(1)
