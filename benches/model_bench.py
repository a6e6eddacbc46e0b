# ---------------------------------------------------------------------------
# model_bench.py: loop model fitted at the corner, logic closed around it
# ---------------------------------------------------------------------------
"""Bench model: block runs at the corner, the fitted loop model, the cocotb
cases of the logic around it and the fractional spur.

Every block run is a plain deck under benches/ (model_*.sp) with its .param
lines filled in, one ngspice thread each and three at a time. Nothing is read
from another bench and nothing is kept between runs.
"""

import concurrent.futures
import json
import subprocess
import sys
import threading
import time

import numpy as np

import loopdeck
import spicerun

sys.path.insert(0, str(loopdeck.ROOT))
from model import blocks as measure
from model import events, loop, spur, tuning

WORKERS          = 3
SPICE_CPU_LIMIT  = 900
COCOTB_CPU_LIMIT = 1800
COCOTB_WORKERS   = 4
BENCHES          = loopdeck.ROOT / "benches"

# Usable control range and the ring runs. The table runs keep the guessed
# time step and the window from 6.5 ns, because band 1's gain count at vlo
# sits 0.03 % in frequency above its step at slow, and the trim code moves
# with it.
VCTRL_FLOOR    = 0.8
VCTRL_HEADROOM = 0.9
RING_STOP      = 11e-9
RING_WINDOW    = 6.5e-9
CHECK_STOP     = 30e-9
CHECK_WINDOW   = 20e-9
STEPS_A_CYCLE  = 50

# The divider run takes its time step from the measured vmid frequency of
# its band, whose top point runs up to 9 % above vmid.
STEP_MARGIN    = 1.1

# Pump law: 20 ps steps within 0.3 ns of zero, 100 ps steps out to 1.5 ns.
# Each run starts one step early, and that first cycle is dropped. A cycle's
# charge still carries up to 1 fC from a large error step before it, and the
# spur of each word moves with the outer points, so they keep 100 ps steps.
LAW_RUNS       = ((-1.5e-9, 100e-12, 12), (-0.3e-9, 20e-12, 16), (0.02e-9, 20e-12, 15),
                  (0.4e-9, 100e-12, 12))
LAW_FIRST_EDGE = 4e-9

# Divider delay run. At fast the first div_clk edge comes 7.7 ns after the
# ring starts, so two more periods at ratio 16 need 19 ns.
DIVIDER_STOP   = 19e-9
DIVIDER_START  = 5e-9

RAMP_COLD      = -40.0
RAMP_HOT       = 125.0
TEMPERATURE_N  = 24 + 314573 / 2 ** 20


def ring_guess(band):
    """Rough ring frequency of a band, for the time step only."""
    return 4.6e9 / (1 + 0.05 * band)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
class Runner:
    def __init__(self, folder, header):
        self.folder = folder
        self.header = header
        self.cpu = 0.0
        self.lock = threading.Lock()
        self.pool = concurrent.futures.ThreadPoolExecutor(WORKERS)

    def submit(self, name, deck, parameters):
        return self.pool.submit(self._run, name, deck, parameters)

    def _run(self, name, deck, parameters):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        target = loopdeck.fill_deck(BENCHES / deck, parameters, self.header, folder / deck)
        cpu, _ = loopdeck.run_ngspice(target, folder, SPICE_CPU_LIMIT)
        (folder / "cpu_s.txt").write_text(f"{cpu:.2f}\n")
        with self.lock:
            self.cpu += cpu
        return folder


def ring_points(vdd33, taps):
    """The usable range's ends and the three preset taps as measured."""
    return [VCTRL_FLOOR, *taps, vdd33 - VCTRL_HEADROOM]


def preset_source(folder):
    taps, resistances = [], []
    for sel in range(3):
        opened = measure.read_table(folder / f"preset_{sel}_open.txt", 3)[0]
        loaded = measure.read_table(folder / f"preset_{sel}_one.txt", 3)[0]
        taps.append(float(opened[1]))
        resistances.append(measure.preset_resistance(opened[2], opened[1], loaded[2], loaded[1], 20e-6))
    r_ladder = float(np.mean([r[0] for r in resistances]))
    r_switch = float(np.mean([r[1] for r in resistances]))
    return measure.PresetSource(tuple(taps), r_ladder, r_switch)


def ring_run(runner, name, band, volts, temperature, stop=RING_STOP):
    step = 1 / (STEPS_A_CYCLE * ring_guess(band))
    return runner.submit(name, "model_ring.sp", dict(band=band, vc=f"{volts:.4f}", tdie=temperature,
                                                     tstep=f"{step:.4g}", tstop=f"{stop:.4g}"))


def ring_result(job, start=RING_WINDOW):
    data = measure.read_table(job.result() / "ring.txt", 2)
    return measure.ring_frequency(data[:, 0], data[:, 1], start)


def ring_point(job, swings):
    """Frequency of a table point, 0 where the ring does not run."""
    data = measure.read_table(job.result() / "ring.txt", 2)
    swings.append(measure.swing(data[:, 0], data[:, 1], RING_WINDOW))
    try:
        return measure.ring_frequency(data[:, 0], data[:, 1], RING_WINDOW)
    except measure.NoOscillation as error:
        print(f"ring stops at {job.result().name}: {error}", file=sys.stderr)
        return 0.0


# ---------------------------------------------------------------------------
# Block measurements
# ---------------------------------------------------------------------------
def measure_blocks(runner, corner):
    vdd33, temperature = corner.vdd33, corner.temp

    # The taps come first, because the ring table and the trim use them.
    preset = preset_source(runner.submit("preset", "model_preset.sp", {}).result())
    vlo, vmid, vhi = preset.taps
    points = ring_points(vdd33, preset.taps)
    vmid_index = 2

    hertz = np.zeros((16, len(points)))
    done = np.zeros((16, len(points)), dtype=bool)
    swings = []
    ring_jobs = {}

    def collect():
        for (band, index), job in list(ring_jobs.items()):
            try:
                hertz[band, index] = ring_point(job, swings)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"band {band} at {points[index]:.3f} V: {error}") from None
            done[band, index] = True
            del ring_jobs[(band, index)]

    def submit_points(band, indices):
        for index in indices:
            if not done[band, index] and (band, index) not in ring_jobs:
                ring_jobs[(band, index)] = ring_run(runner, f"ring_b{band}_v{index}", band, points[index],
                                                    temperature)

    # Every band at vmid first, then the taps of the band that the trim picks
    # at N = 24.3, so that the pump law, the longest run, starts early.
    for band in range(16):
        submit_points(band, [vmid_index])
    collect()
    law_band = events.choose_band(lambda b: hertz[b, vmid_index], 24.3 * loop.F_REF)
    submit_points(law_band, range(len(points)))
    collect()
    row = events.RingTables(points, hertz[law_band:law_band + 1], temperature)
    count_lo = loop.gain_count(row.frequency(0, vlo))
    count_hi = loop.gain_count(row.frequency(0, vhi))
    law_code = loop.pump_code(24.3, count_lo, count_hi)
    law_jobs = []
    for index, (first, slide, cycles) in enumerate(LAW_RUNS):
        law_jobs.append(runner.submit(f"law{index}", "model_pump.sp", dict(
            code=law_code, vhold=f"{vmid:.4f}", error0=f"{first - slide:.4g}", slide=f"{slide:.4g}",
            cycles=cycles + 1, tfirst=f"{LAW_FIRST_EDGE:.4g}")))

    filter_job = runner.submit("lpf", "model_lpf.sp", dict(vbias=f"{vmid:.4f}"))
    unit_job = runner.submit("unit", "model_unit.sp", dict(codea=16, codeb=48, vhold=f"{vmid:.4f}"))
    divider_step = 1 / (STEPS_A_CYCLE * STEP_MARGIN * hertz[law_band, vmid_index])
    def divider_run(name, stop):
        return runner.submit(name, "model_divider.sp",
                             dict(band=law_band, vc=f"{vmid:.4f}", tstep=f"{divider_step:.4g}",
                                  tstop=f"{stop:.4g}"))

    divider_job = divider_run("divider", DIVIDER_STOP)
    for band in range(16):
        submit_points(band, range(len(points)))
    collect()
    for band in range(16):
        running = hertz[band][hertz[band] > 0]
        if np.any(np.diff(running) <= 0):
            raise measure.MeasureError(f"band {band} does not tune upward: {hertz[band] / 1e9}")
    tables = events.RingTables(points, hertz, temperature)
    trims = {n: events.predicted_trim(tables, n, preset.taps) for n in loop.JUDGED_RATIOS}

    # drift of the band in use at its lock point, and a long run to confirm
    # the window of the short ones
    ramp_band, _ = events.predicted_trim(tables, TEMPERATURE_N, preset.taps)
    ramp_volts = tables.voltage_for(ramp_band, TEMPERATURE_N * loop.F_REF)
    if ramp_volts is None:
        raise measure.MeasureError(f"band {ramp_band} does not reach {TEMPERATURE_N:.4f} x f_ref")
    drift_jobs = {t: ring_run(runner, f"drift_{t:+.0f}", ramp_band, ramp_volts, t)
                  for t in (RAMP_COLD, RAMP_HOT) if abs(t - temperature) > 1}
    drift_jobs[temperature] = ring_run(runner, "drift_corner", ramp_band, ramp_volts, temperature)
    tuning_job = runner.submit("tuning", "model_tuning.sp", dict(band=ramp_band, vc=f"{ramp_volts:.4f}",
                                                                  tdie=temperature))
    check_job = ring_run(runner, "ring_long", law_band, vmid, temperature, stop=CHECK_STOP)

    # filter, preset, pump unit and divider
    data = measure.read_table(filter_job.result() / "lpf.txt", 7)
    network, misfit = measure.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2],
                                         data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6])
    currents = measure.read_table(unit_job.result() / "unit.txt", 3)[0]
    unit = measure.unit_current(16, currents[1], 48, currents[2])
    data = measure.read_table(divider_job.result() / "divider.txt", 3)
    # At slow and -40 C the chain's first edge comes at 13.8 ns, so a run
    # that holds fewer than two edges after DIVIDER_START is run again for
    # twice as long.
    edges = measure.rising_edges(data[:, 0], data[:, 2], corner.vdd / 2)
    if np.count_nonzero(edges >= DIVIDER_START) < 2:
        data = measure.read_table(divider_run("divider_long", 2 * DIVIDER_STOP).result() / "divider.txt", 3)
    # A chain that miscounts leaves the model without a divider. The other
    # blocks are still printed before the bench fails.
    try:
        delay = measure.divider_delay(data[:, 0], data[:, 1], data[:, 2], DIVIDER_START, corner.vdd / 2)
        divider_error = None
    except measure.MeasureError as error:
        delay, divider_error = 0.0, f"divider chain at ratio 16: {error}"

    errors, charges = [], []
    for (first, slide, cycles), job in zip(LAW_RUNS, law_jobs):
        data = measure.read_table(job.result() / "pump.txt", 2)
        charge = measure.cycle_charges(data[:, 0], data[:, 1], LAW_FIRST_EDGE, 1 / loop.F_REF, cycles + 1)
        errors.extend(first + slide * np.arange(cycles))
        charges.extend(charge[1:])
    law = measure.PumpLaw(law_code, errors, charges, unit)

    drift_hertz = {t: ring_result(job) for t, job in drift_jobs.items()}
    drift = tuple((t, drift_hertz[t] / drift_hertz[temperature]) for t in sorted(drift_hertz))
    tables = events.RingTables(points, hertz, temperature, drift)
    long_hertz = ring_result(check_job, CHECK_WINDOW)
    window_error = (tables.frequency(law_band, vmid) / long_hertz - 1) * 100

    response, tuning_figures = tuning_response(tuning_job.result() / "tuning.txt")

    found = events.LoopBlocks(tables, law, network, preset, delay, vdd33, tuning=response)
    figures = dict(filter_misfit=misfit, window_error_pct=window_error, ramp_band=ramp_band,
                   tuning=tuning_figures,
                   divider_error=divider_error,
                   min_swing=min(swings), stopped_points=int(np.count_nonzero(hertz == 0)),
                   ramp_vctrl=ramp_volts, trims=trims)
    return found, figures


def tuning_response(path):
    """H_tune of the path that lags more, steered (itune) or fixed (ifix).

    The two tails move in opposite directions and the ring frequency follows
    both, so its own response lies between theirs. The model takes the later
    one, which bounds the loop's phase margin from below. A path that leads
    over the check band cannot be the later one and is not fitted.
    """
    data = measure.read_table(path, 5)
    frequency = data[:, 0]
    paths = dict(steered=data[:, 1] + 1j * data[:, 2], fixed=data[:, 3] + 1j * data[:, 4])
    figures, fits = {}, []
    for name, response in paths.items():
        figures[name] = tuning.lag_deg(frequency, response)
        if tuning.lags(frequency, response):
            fits.append(tuning.fit_response(frequency, response))
    if not fits:
        raise measure.MeasureError("neither path of the tuning response lags in the check band")
    response, misfit = max(fits, key=lambda fit: fit[0].lag_deg())
    figures["misfit"] = misfit
    return response, figures


def print_blocks(found, figures):
    ring = found.ring
    vmid = found.preset.taps[1]
    for band in range(ring.bands):
        print(f"band{band}_vmid_ghz = {ring.frequency(band, vmid) / 1e9:.4f}")
    print(f"ring_fmin_usable_ghz = {min(min(f for f in row if f > 0) for row in ring.hertz) / 1e9:.4f}")
    print(f"ring_fmax_usable_ghz = {max(max(row) for row in ring.hertz) / 1e9:.4f}")
    print(f"ring_window_error_pct = {figures['window_error_pct']:.3f}")
    print(f"ring_min_swing_v = {figures['min_swing']:.3f}")
    print(f"ring_stopped_points = {figures['stopped_points']}")
    for temperature, factor in ring.drift:
        print(f"ring_drift_{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}c_pct = {(factor - 1) * 100:.3f}")
    for n, (band, code) in figures["trims"].items():
        tag = f"n{n:g}".replace(".", "p")
        print(f"{tag}_band_predicted = {band}")
        print(f"{tag}_code_predicted = {code}")
    law = found.pump
    print(f"pump_unit_ua = {law.unit * 1e6:.4f}")
    print(f"pump_law_code = {law.code}")
    print(f"pump_law_slope_ua = {law.slope * 1e6:.3f}")
    print(f"pump_law_offset_fc = {law.charge(law.code, 0.0) * 1e15:.3f}")
    print(f"pump_law_local_gain_pct = {law.local_gain() * 100:.2f}")
    network = found.filter
    print(f"lpf_r1_kohm = {network.r1 / 1e3:.4f}")
    print(f"lpf_c1_pf = {network.c1 * 1e12:.4f}")
    print(f"lpf_c2_pf = {network.c2 * 1e12:.4f}")
    print(f"lpf_r3_kohm = {network.r3 / 1e3:.4f}")
    print(f"lpf_c3_pf = {network.c3 * 1e12:.4f}")
    print(f"lpf_fit_misfit = {figures['filter_misfit']:.4f}")
    for name, tap in zip(("vlo", "vmid", "vhi"), found.preset.taps):
        print(f"preset_{name}_v = {tap:.4f}")
    print(f"preset_r_ladder_ohm = {found.preset.r_ladder:.1f}")
    print(f"preset_r_switch_ohm = {found.preset.r_switch:.1f}")
    if figures["divider_error"] is None:
        print(f"divider_delay_ps = {found.delay * 1e12:.1f}")
    print(f"tuning_steered_lag_2mhz_deg = {figures['tuning']['steered']:.3f}")
    print(f"tuning_fixed_lag_2mhz_deg = {figures['tuning']['fixed']:.3f}")
    print(f"tuning_pole_mhz = {found.tuning.pole / 1e6:.3f}")
    print(f"tuning_delay_ns = {found.tuning.delay * 1e9:.3f}")
    print(f"tuning_zero_mhz = {found.tuning.zero / 1e6:.3f}")
    print(f"tuning_lag_2mhz_deg = {found.tuning.lag_deg(2e6):.3f}")
    print(f"tuning_fit_misfit_deg = {figures['tuning']['misfit']:.3f}")


# ---------------------------------------------------------------------------
# Logic around the model, and the fractional spur
# ---------------------------------------------------------------------------
def run_cocotb(folder, blocks_path):
    command = [sys.executable, str(loopdeck.ROOT / "tb" / "cocotb" / "run.py"), "--blocks", str(blocks_path),
               "--out", str(folder / "cocotb"), "--workers", str(COCOTB_WORKERS)]
    with open(folder / "cocotb.log", "w") as log:
        process = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                 preexec_fn=spicerun.cpu_limit(COCOTB_CPU_LIMIT))
    summary = folder / "cocotb" / "summary.json"
    if not summary.exists():
        raise RuntimeError(f"the cocotb cases wrote no summary (exit {process.returncode}); see {folder / 'cocotb.log'}")
    return json.loads(summary.read_text())


def timed(function, *arguments):
    """Result of a call in a pool thread, and the CPU seconds of that thread."""
    start = time.thread_time()
    result = function(*arguments)
    return result, time.thread_time() - start


def main():
    started = time.monotonic()
    folder = spicerun.run_folder()
    header = spicerun.header()
    corner = loopdeck.Corner.from_environment()
    runner = Runner(folder, header)
    try:
        found, figures = measure_blocks(runner, corner)
    finally:
        runner.pool.shutdown(wait=True, cancel_futures=True)
    print_blocks(found, figures)
    if figures["divider_error"]:
        raise measure.MeasureError(figures["divider_error"])
    print(f"spice_cpu_s = {runner.cpu:.0f}")
    print(f"spice_wall_s = {time.monotonic() - started:.0f}")

    blocks_path = folder / "loop_blocks.json"
    blocks_path.write_text(json.dumps(found.to_dict(), indent=1))

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        spur_job = pool.submit(timed, spur.worst_spur, found)
        logic_job = pool.submit(run_cocotb, folder, blocks_path)
        (worst_spur, spur_rows), spur_cpu = spur_job.result()
        summary = logic_job.result()

    for row in spur_rows:
        print(f"spur_{row['tag']}_dbc = {row['dbc']:.2f}")
        print(f"spur_{row['tag']}_mhz = {row['frequency'] / 1e6:.4f}")
    print(f"frac_spur_dbc = {worst_spur:.2f}")

    for name, value in summary["figures"].items():
        print(f"{name} = {value}")
    for line in summary["failures"]:
        print(f"failed: {line}", file=sys.stderr)
    for line in summary.get("unmeasured", []):
        print(f"not measured: {line}", file=sys.stderr)

    print(f"spur_cpu_s = {spur_cpu:.0f}")
    print(f"cocotb_cpu_s = {sum(summary['cpu_s'].values()):.0f}")
    spicerun.print_cpu()
    print(f"bench_wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, measure.MeasureError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
