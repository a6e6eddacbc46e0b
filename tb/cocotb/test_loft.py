# ---------------------------------------------------------------------------
# test_loft.py: logic cases closed around the loop model
# ---------------------------------------------------------------------------
import json
import math
import os
import pathlib
import sys
import traceback

import cocotb
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

import closed_loop
from closed_loop import (ADDRESS_CTRL, ADDRESS_FREQ, ADDRESS_STATUS, CTRL_ENABLE, CTRL_OUTPUT, CTRL_RELOCK,
                         CTRL_START, CTRL_STOP, STATE_FAIL, STATE_SEARCH, ClosedLoop, word_for)
from model import events, loop, pll_sim

BLOCKS = events.LoopBlocks.from_dict(json.loads(pathlib.Path(os.environ["LOFT_BLOCKS"]).read_text()))
OUT    = pathlib.Path(os.environ["LOFT_OUT"])
F_REF  = BLOCKS.f_ref
PERIOD = 1 / F_REF

JUDGED         = (19.2, 24.3, 25.6)
QUIET_WORDS    = {"quiet_judged": (19.2, 25.6), "quiet_middle": (24.3, 24 + 157287 / 2 ** 20),
                  "quiet_integer": (22.0,)}
QUIET_CYCLES   = 20000
LOCK_LIMIT     = 5000
AFTER_LOCK     = 600
ONSETS         = tuple(range(0, 256, 32))
DETECT_LIMIT   = 2000
DETECT_ROW     = 1024
RELOCK_ONSET   = 100
MONITOR_ERROR  = 0.005
RAMP_CYCLES    = 5000
RAMP_HOLD      = 1000
RAMP_COLD      = -40.0
RAMP_HOT       = 125.0
RAMP_N         = 24 + 314573 / 2 ** 20
STOP_TIME_PS   = 2_000_000
STOP_HIGH_PS   = 2_012_000
STOP_SHORT_PS  = 16_000
STOP_SETTLE    = 100
VCTRL_FLOOR    = 0.8
VCTRL_HEADROOM = 0.9

CTRL_RUN = CTRL_ENABLE | CTRL_START | CTRL_OUTPUT

# STATUS state field of the two gain windows (vlo and vhi)
STATE_GAIN = (5, 7)


# ---------------------------------------------------------------------------
# Results of one case group
# ---------------------------------------------------------------------------
class Record:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failures = []
        self.figures = {}
        self.false_flags = 0
        self.flag_lines = []

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures.append(what)
        return ok

    def save(self):
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / f"{self.name}.json").write_text(json.dumps(dict(
            name=self.name, checks=self.checks, failures=self.failures, figures=self.figures,
            false_flags=self.false_flags, flag_lines=self.flag_lines), indent=1))


def case(function):
    """A cocotb test that always leaves its record, even when it crashes."""
    async def wrapper(dut):
        record = Record(function.__name__)
        closed_loop.BENCHES.clear()
        try:
            await function(dut, record)
        except Exception as error:
            record.check(False, f"crashed: {error!r}")
            OUT.mkdir(parents=True, exist_ok=True)
            (OUT / f"{function.__name__}.trace").write_text(traceback.format_exc())
        finally:
            unknown = sum(bench.unknown_outputs for bench in closed_loop.BENCHES)
            record.check(unknown == 0, f"{unknown} reads of the outputs held x or z")
            record.save()
    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__qualname__
    return cocotb.test()(wrapper)


# ---------------------------------------------------------------------------
# Watching the logic
# ---------------------------------------------------------------------------
class Watch:
    """Cycle-by-cycle view of the status pins and STATUS."""

    def __init__(self, bench):
        self.search_start = None
        self.lock_time = None
        self.lock_cycle = None
        self.gain_windows = 0
        self.in_lock = False
        self.flags = []
        self.previous = None
        bench.on_cycle.append(self)

    def __call__(self, bench):
        pins = bench.pins
        if bench.status_valid and self.search_start is None and pins.state == STATE_SEARCH:
            self.search_start = bench.time - PERIOD
        if pins.locked and self.lock_time is None:
            self.lock_time = bench.time
            self.lock_cycle = bench.cycle
        if (bench.status_valid and pins.state in STATE_GAIN and self.previous is not None
                and self.previous.state != pins.state):
            self.gain_windows += 1
        if self.in_lock and self.previous is not None:
            before = self.previous
            if pins.ref_lost and not before.ref_lost:
                self.flags.append((bench.cycle, "ref_lost"))
            if before.locked and not pins.locked:
                self.flags.append((bench.cycle, "loss of lock"))
            if bench.status_valid and pins.monitor_flag and not before.monitor_flag:
                self.flags.append((bench.cycle, "monitor"))
            if bench.status_valid and pins.loss_flag and not before.loss_flag:
                self.flags.append((bench.cycle, "loss of lock (sticky)"))
        if bench.status_valid:
            self.previous = pins

    def restart(self):
        self.search_start = None
        self.lock_time = None
        self.lock_cycle = None


async def start(dut, n, control=CTRL_RUN, temperature=None):
    bench = ClosedLoop(dut, BLOCKS, temperature)
    watch = Watch(bench)
    await bench.reset()
    bench.write(ADDRESS_FREQ, word_for(n))
    bench.write(ADDRESS_CTRL, control)
    return bench, watch


async def lock(bench, watch, record, label, limit=LOCK_LIMIT):
    locked = await bench.run(until=lambda b: b.pins.locked == 1, limit=limit)
    record.check(locked, f"{label}: no lock within {limit} reference cycles")
    return locked


def vctrl_window(bench, cycles=200):
    values = bench.model.ref_vctrl[-cycles:]
    return min(values), max(values)


def check_range(bench, record, label):
    low, high = vctrl_window(bench)
    vdd33 = BLOCKS.vdd33
    record.check(low >= VCTRL_FLOOR and high <= vdd33 - VCTRL_HEADROOM,
                 f"{label}: vctrl {low:.3f} to {high:.3f} V after lock, outside "
                 f"{VCTRL_FLOOR} to {vdd33 - VCTRL_HEADROOM:.3f} V")
    return low, high


def lock_time(bench, watch, n):
    """Band-search start to the end of the first 0.5 us window after which
    the ring stays within 100 ppm of N f_ref (s), or inf."""
    model = bench.model
    settled = pll_sim.settle_time(np.array(model.ref_times), np.array(model.ref_phase), n, F_REF)
    if watch.search_start is None or not math.isfinite(settled):
        return math.inf
    return settled - watch.search_start


def loop_figures(bench, n):
    """Unity-gain frequency and phase margin at the band, code and vctrl reached."""
    model = bench.model
    vctrl = float(np.mean(model.ref_vctrl[-200:]))
    ring = BLOCKS.ring
    scale = ring.factor(model.temperature) / ring.factor(ring.temperature)
    kv = ring.segment(bench.pins.band, vctrl)[1] * scale
    params = loop.LoopParameters(kv=kv, icp=BLOCKS.pump.current(bench.pins.cp_code),
                                 unit_current=BLOCKS.pump.unit, filter=BLOCKS.filter, f_ref=F_REF,
                                 tuning=BLOCKS.tuning)
    return loop.bandwidth(params, n), loop.phase_margin(params, n), loop.closed_loop_3db(params, n), kv


def count_flags(record, watch, label):
    for cycle, what in watch.flags:
        record.false_flags += 1
        record.flag_lines.append(f"{label}: {what} at cycle {cycle}")
    record.check(not watch.flags, f"{label}: {len(watch.flags)} flags raised in lock")


def tag(n):
    return f"n{n:g}".replace(".", "p")


# ---------------------------------------------------------------------------
# Cold start, bandwidth and margin at the judged ratios
# ---------------------------------------------------------------------------
@case
async def lock_judged(dut, record):
    for n in JUDGED:
        bench, watch = await start(dut, n)
        if not await lock(bench, watch, record, f"N = {n}"):
            continue
        watch.in_lock = True
        await bench.run(AFTER_LOCK)
        settled = lock_time(bench, watch, n)
        record.check(math.isfinite(settled), f"N = {n}: ring not within 100 ppm after lock")
        bandwidth, margin, closed, kv = loop_figures(bench, n)
        low, high = check_range(bench, record, f"N = {n}")
        record.check(bench.pins.out_en == 1 and bench.pins.cal_fail == 0,
                     f"N = {n}: out_en {bench.pins.out_en}, cal_fail {bench.pins.cal_fail} in lock")
        count_flags(record, watch, f"N = {n}")
        record.figures[tag(n)] = dict(lock_time_us=settled * 1e6, bw_mhz=bandwidth / 1e6, pm_deg=margin,
                                      cl3db_mhz=closed / 1e6, kv_mhz_per_v=kv / 1e6, band=bench.pins.band,
                                      code=bench.pins.cp_code, vctrl_low=low, vctrl_high=high,
                                      lock_pin_us=(watch.lock_time - watch.search_start) * 1e6)


def check_status(record, status, label, reference_loss):
    """STATUS after a relock: loss of lock and monitor failure clear, and
    reference loss set when the case stopped the reference."""
    if not record.check(status is not None, f"{label}: STATUS read gave no value"):
        return
    record.check((status >> 1) & 1 == 0, f"{label}: STATUS loss of lock set ({status:#06x})")
    record.check((status >> 4) & 1 == 0, f"{label}: STATUS monitor failure set ({status:#06x})")
    if reference_loss is not None:
        record.check((status >> 2) & 1 == reference_loss,
                     f"{label}: STATUS reference loss {(status >> 2) & 1}, expected {reference_loss}")


# ---------------------------------------------------------------------------
# Monitor on a divider frequency error
# ---------------------------------------------------------------------------
async def onset(dut, record, n, sign, label, wait, control=CTRL_RUN):
    """Cycles from a 0.5 % error's onset, wait cycles after lock, to the
    monitor flag, or None where the case found no flag."""
    bench, watch = await start(dut, n, control=control)
    if not await lock(bench, watch, record, label):
        return None
    watch.in_lock = True
    await bench.run(AFTER_LOCK + wait)
    record.check(not watch.flags, f"{label}: flags before the error: {watch.flags}")
    begin = bench.cycle
    bench.model.forced_frequency = n * F_REF * (1 + sign * MONITOR_ERROR)
    flagged = await bench.run(until=lambda b: b.status_valid and b.pins.monitor_flag == 1,
                              limit=DETECT_LIMIT)
    if not record.check(flagged, f"{label}: no monitor flag within {DETECT_LIMIT} cycles"):
        return None

    # STATUS shows the flag one cycle after it is set
    return bench.cycle - 1 - begin


async def monitor_onsets(dut, record, sign):
    n = 24.3
    name = f"{'+' if sign > 0 else '-'}0.5 %"

    # With automatic relock the loss of lock opens the loop about 300
    # cycles after the onset.
    label = f"{name} with automatic relock"
    cycles = await onset(dut, record, n, sign, label, RELOCK_ONSET, CTRL_RUN | CTRL_RELOCK)
    if cycles is not None:
        record.check(cycles <= DETECT_ROW, f"{label}: flagged {cycles} cycles after the onset")
        record.figures["relock_detect_cycles"] = cycles

    detected = []
    for offset in ONSETS:
        cycles = await onset(dut, record, n, sign, f"{name} at offset {offset}", offset)
        if cycles is not None:
            detected.append(cycles)
    record.figures["detect_cycles"] = detected
    record.figures["onsets"] = len(ONSETS)


@case
async def monitor_fast(dut, record):
    await monitor_onsets(dut, record, +1)


@case
async def monitor_slow(dut, record):
    await monitor_onsets(dut, record, -1)


# ---------------------------------------------------------------------------
# Long runs in lock
# ---------------------------------------------------------------------------
async def quiet(dut, record, words):
    for n in words:
        bench, watch = await start(dut, n)
        if not await lock(bench, watch, record, f"N = {n:.6f}"):
            continue
        watch.in_lock = True
        await bench.run(QUIET_CYCLES)
        count_flags(record, watch, f"N = {n:.6f}")
        check_range(bench, record, f"N = {n:.6f}")
        record.check(bench.pins.locked == 1, f"N = {n:.6f}: not locked after {QUIET_CYCLES} cycles")
        record.figures[f"{n:.6f}_cycles"] = QUIET_CYCLES


@case
async def quiet_judged(dut, record):
    await quiet(dut, record, QUIET_WORDS["quiet_judged"])


@case
async def quiet_middle(dut, record):
    await quiet(dut, record, QUIET_WORDS["quiet_middle"])


@case
async def quiet_integer(dut, record):
    await quiet(dut, record, QUIET_WORDS["quiet_integer"])


# ---------------------------------------------------------------------------
# Targets across band boundaries
# ---------------------------------------------------------------------------
def boundary_targets():
    """Ratios just either side of the midpoint of each adjacent pair of bands
    at vmid, within 19.2 to 25.6."""
    vmid = BLOCKS.preset.taps[1]
    ring = BLOCKS.ring
    targets = []
    for band in range(ring.bands - 1):
        middle = 0.5 * (ring.frequency(band, vmid) + ring.frequency(band + 1, vmid)) / F_REF
        for side in (-0.002, 0.002):
            n = round(middle * (1 + side) * 2 ** 20) / 2 ** 20
            if 19.2 <= n <= 25.6:
                targets.append(n)
    return targets


def window_targets():
    """Ratios where the calibration windows of adjacent bands meet: midway
    between the slower band's vhi frequency and the faster band's vlo
    frequency, within 19.2 to 25.6."""
    vlo, _, vhi = BLOCKS.preset.taps
    ring = BLOCKS.ring
    targets = []
    for band in range(ring.bands - 1):
        middle = 0.5 * (ring.frequency(band + 1, vhi) + ring.frequency(band, vlo)) / F_REF
        n = round(middle * 2 ** 20) / 2 ** 20
        if 19.2 <= n <= 25.6:
            targets.append(n)
    return targets


async def calibrate_each(dut, record, targets):
    record.figures["targets"] = targets
    for n in targets:
        label = f"N = {n:.6f}"
        bench, watch = await start(dut, n)
        if not await lock(bench, watch, record, label):
            continue
        watch.in_lock = True
        await bench.run(AFTER_LOCK)
        low, high = check_range(bench, record, label)
        count_flags(record, watch, label)
        record.figures[f"{n:.6f}"] = dict(band=bench.pins.band, code=bench.pins.cp_code, vctrl_low=low,
                                          vctrl_high=high)


@case
async def bands_even(dut, record):
    await calibrate_each(dut, record, boundary_targets()[0::2])


@case
async def bands_odd(dut, record):
    await calibrate_each(dut, record, boundary_targets()[1::2])


@case
async def bands_windows(dut, record):
    await calibrate_each(dut, record, window_targets())


def rejection_targets(per_zone=3):
    """Ratios that the band search may hand first to a band whose gain
    window misses them, within 19.2 to 25.6.

    The search keeps whichever of two adjacent bands has the 64-cycle vmid
    count nearer 4 N, and each count is its ring's 4 f / f_ref less up to one
    edge. So the faster band may be kept for any 4 N above the mean of the
    two floored counts, and is rejected below its vlo frequency; the slower
    band may be kept below the mean of the two raised counts, and is rejected
    above its vhi frequency. per_zone targets are spread over each such zone.
    """
    vlo, vmid, vhi = BLOCKS.preset.taps
    ring = BLOCKS.ring
    targets = []
    for band in range(ring.bands - 1):
        faster = 4 * ring.frequency(band, vmid) / F_REF
        slower = 4 * ring.frequency(band + 1, vmid) / F_REF
        zones = ((0.5 * (math.floor(faster) + math.floor(slower)), 4 * ring.frequency(band, vlo) / F_REF),
                 (4 * ring.frequency(band + 1, vhi) / F_REF, 0.5 * (math.ceil(faster) + math.ceil(slower))))
        for low, high in zones:
            if high <= low:
                continue
            for k in range(per_zone):
                n = round((low + (k + 1) * (high - low) / (per_zone + 1)) / 4 * 2 ** 20) / 2 ** 20
                if 19.2 <= n <= 25.6:
                    targets.append(n)
    return targets


@case
async def lock_rejected(dut, record):
    """Lock time where the first band measured is rejected by its gain window."""
    targets = rejection_targets()
    record.figures["targets"] = targets
    times = []
    for n in targets:
        label = f"N = {n:.6f}"
        bench, watch = await start(dut, n)
        if not await lock(bench, watch, record, label):
            times.append(math.inf)
            continue
        watch.in_lock = True
        await bench.run(AFTER_LOCK)
        settled = lock_time(bench, watch, n)
        record.check(math.isfinite(settled), f"{label}: ring not within 100 ppm after lock")
        low, high = check_range(bench, record, label)
        count_flags(record, watch, label)
        times.append(settled * 1e6)
        record.figures[f"{n:.6f}"] = dict(lock_time_us=settled * 1e6, band=bench.pins.band,
                                          gain_windows=watch.gain_windows, vctrl_low=low, vctrl_high=high)
    record.figures["lock_times_us"] = times
    record.figures["rejections"] = sum(1 for n in targets if record.figures.get(f"{n:.6f}", {}).get("gain_windows", 0) > 2)


# ---------------------------------------------------------------------------
# Reference loss
# ---------------------------------------------------------------------------
@case
async def reference_stops_in_search(dut, record):
    n = 24.3
    bench, watch = await start(dut, n)
    await bench.run(until=lambda b: b.status_valid and b.pins.state == STATE_SEARCH, limit=1000)
    await bench.run(100)
    bench.stop_reference()
    await bench.run(elapsed_ps=STOP_TIME_PS)
    pins = bench.pins
    record.check(pins.ref_lost == 1, "search: ref_lost not raised while the reference is stopped")
    record.check(pins.cp_en == 0 and pins.pfd_en == 0,
                 f"search: cp_en {pins.cp_en}, pfd_en {pins.pfd_en} with the reference stopped")
    record.check(pins.out_en == 0, "search: out_en high with the reference stopped")
    bench.start_reference()
    watch.restart()
    out_early = []
    bench.on_cycle.append(lambda b: out_early.append(b.pins.out_en and not b.pins.locked))
    locked = await lock(bench, watch, record, "search: after the reference returns")
    record.check(not any(out_early), "search: out_en high before lock after the reference returned")
    if locked:
        await bench.run(AFTER_LOCK)
        record.check(bench.pins.ref_lost == 0, "search: ref_lost still high after relock")
        record.check(math.isfinite(lock_time(bench, watch, n)), "search: ring not within 100 ppm after relock")
        check_status(record, await bench.read(ADDRESS_STATUS), "search", 1)


@case
async def reference_stops_in_lock(dut, record):
    n = 24.3
    bench, watch = await start(dut, n, control=CTRL_RUN | CTRL_STOP)
    if not await lock(bench, watch, record, "holdover"):
        return
    await bench.run(AFTER_LOCK)
    band, code = bench.pins.band, bench.pins.cp_code
    vctrl = bench.model.vctrl
    # held high for 2,016 ns from the last rising edge to the next falling one
    bench.stop_reference(level=1)
    stopped = bench.time
    await bench.run(elapsed_ps=STOP_HIGH_PS)
    pins = bench.pins
    record.check(pins.ref_lost == 1, "holdover: ref_lost not raised")
    record.check(pins.cp_en == 0 and pins.pfd_en == 0, f"holdover: cp_en {pins.cp_en}, pfd_en {pins.pfd_en}")
    record.check(pins.band == band and pins.cp_code == code,
                 f"holdover: band {band} and code {code} became {pins.band} and {pins.cp_code}")
    record.check(pins.out_en == 0, "holdover: out_en high with stop on reference loss")
    drift = bench.model.vctrl - vctrl
    record.figures["holdover_vctrl_step_mv"] = drift * 1e3
    record.figures["holdover_s"] = bench.time - stopped
    record.check(abs(drift) < 0.1, f"holdover: vctrl moved {drift * 1e3:.1f} mV")
    bench.start_reference()
    watch.restart()
    out_early = []
    bench.on_cycle.append(lambda b: out_early.append(b.pins.out_en and not b.pins.locked))
    if await lock(bench, watch, record, "holdover: after the reference returns"):
        await bench.run(AFTER_LOCK)
        record.check(math.isfinite(lock_time(bench, watch, n)), "holdover: ring not within 100 ppm after relock")
        record.check(bench.pins.out_en == 1, "holdover: out_en low after relock")
        check_status(record, await bench.read(ADDRESS_STATUS), "holdover, stopped high", 1)
    record.check(not any(out_early), "holdover: out_en high before lock after the reference returned")
    if not record.check(bench.pins.locked == 1, "short stop: not locked before the stop"):
        return

    # Two falling edges missed with ref_clk high: ref_lost rises after the
    # reference is back, with the edges of the stop already on their way.
    bench.write(ADDRESS_STATUS, 0x16)
    await bench.run(4)
    bench.stop_reference(level=1)
    await bench.run(elapsed_ps=STOP_SHORT_PS)
    bench.start_reference()
    await bench.run(STOP_SETTLE)
    check_status(record, await bench.read(ADDRESS_STATUS), "short stop, high", None)


# ---------------------------------------------------------------------------
# Calibration that cannot succeed
# ---------------------------------------------------------------------------
async def calibration_fails(dut, record, label, fault):
    n = 25.6
    bench = ClosedLoop(dut, BLOCKS)
    fault(bench.model)
    await bench.reset()
    bench.write(ADDRESS_FREQ, word_for(n))
    bench.write(ADDRESS_CTRL, CTRL_RUN)
    failed = await bench.run(until=lambda b: b.pins.cal_fail == 1, limit=LOCK_LIMIT)
    record.check(failed, f"{label}: no cal_fail within {LOCK_LIMIT} cycles")
    await bench.run(50)
    pins = bench.pins
    record.check(pins.cal_fail == 1 and pins.out_en == 0 and pins.locked == 0,
                 f"{label}: cal_fail {pins.cal_fail}, out_en {pins.out_en}, locked {pins.locked}")
    record.check(pins.band == 0, f"{label}: band parked at {pins.band}, not at the fast end (0)")
    record.check(pins.state == STATE_FAIL, f"{label}: state {pins.state}, not FAIL")
    record.figures[f"{label}_band"] = pins.band


@case
async def calibration_out_of_range(dut, record):
    ring = BLOCKS.ring
    fastest = max(max(row) for row in ring.hertz)
    scale = 0.8 * 25.6 * F_REF / fastest

    def slow_ring(model):
        model.ring_scale = scale
    record.figures["ring_scale"] = scale
    await calibration_fails(dut, record, "target above every band", slow_ring)


@case
async def calibration_no_count(dut, record):
    def dead_ring(model):
        model.ring_dead = True
    await calibration_fails(dut, record, "no count", dead_ring)


# ---------------------------------------------------------------------------
# Relock after a ratio change
# ---------------------------------------------------------------------------
@case
async def relock_new_ratio(dut, record):
    bench, watch = await start(dut, 19.2)
    if not await lock(bench, watch, record, "relock: first lock at 19.2"):
        return
    await bench.run(AFTER_LOCK)
    watch.restart()
    bench.write(ADDRESS_FREQ, word_for(25.6))
    bench.write(ADDRESS_CTRL, CTRL_RUN)
    await bench.run(4)
    if not await lock(bench, watch, record, "relock: lock at 25.6"):
        return
    watch.in_lock = True
    await bench.run(AFTER_LOCK)
    settled = lock_time(bench, watch, 25.6)
    record.check(math.isfinite(settled), "relock: ring not within 100 ppm of 25.6 f_ref")
    check_range(bench, record, "relock at 25.6")
    count_flags(record, watch, "relock at 25.6")
    record.figures["relock_time_us"] = settled * 1e6


# ---------------------------------------------------------------------------
# Temperature ramp in lock
# ---------------------------------------------------------------------------
@case
async def temperature_ramp(dut, record):
    bench, watch = await start(dut, RAMP_N, temperature=RAMP_COLD)
    if not await lock(bench, watch, record, "ramp: lock at -40 C"):
        return
    watch.in_lock = True
    await bench.run(AFTER_LOCK)
    first = bench.cycle
    vctrl = []

    def ramp(b):
        share = min(1.0, (b.cycle - first) / RAMP_CYCLES)
        b.model.temperature = RAMP_COLD + share * (RAMP_HOT - RAMP_COLD)
        vctrl.append(b.model.vctrl)
    bench.on_cycle.append(ramp)
    await bench.run(RAMP_CYCLES + RAMP_HOLD)
    # A loss of lock here comes from the ring's drift, so it is a failed
    # case rather than a false flag of the monitor.
    record.check(bench.pins.locked == 1, "ramp: not locked at 125 C")
    record.check(not watch.flags, f"ramp: {len(watch.flags)} flags raised in lock: {watch.flags[:4]}")
    low, high = min(vctrl), max(vctrl)
    record.check(low >= VCTRL_FLOOR and high <= BLOCKS.vdd33 - VCTRL_HEADROOM,
                 f"ramp: vctrl {low:.3f} to {high:.3f} V, outside the usable range")
    record.figures["ramp_vctrl_low"] = low
    record.figures["ramp_vctrl_high"] = high
    record.figures["ramp_band"] = bench.pins.band
