# ---------------------------------------------------------------------------
# loop_post.py: closed loop at one corner, in two runs
# ---------------------------------------------------------------------------
"""Closed loop from preset band, pump code and vctrl with a 1 ns phase error.

The ring is fitted at the corner first (band search at vmid with the
neighbour check, then its tuning table over the usable control range), and
the pump code follows from the trim law.  Two runs then go in parallel, one
ngspice thread each: the settling run (loop_settle.py) and ten reference
cycles on transistors started in lock (loop_check.py).
"""

import concurrent.futures
import sys

import numpy as np

import loopdeck
import loopmeas
import spicerun
from loopdeck import F_REF, N_MEAN, PHASE_STEP

sys.path.insert(0, str(loopdeck.ROOT))
from model import blocks
from model import loop as loop_model
from model import pll_sim
from model.filter import LoopFilter

import loop_check
import loop_settle

# Usable control range: 0.8 V to vdd33 - 0.9 V
VCTRL_FLOOR    = 0.8
VCTRL_HEADROOM = 0.9
FIT_WORKERS    = 3


# ---------------------------------------------------------------------------
# Ring fit at this corner, as the ring bench measures it
# ---------------------------------------------------------------------------
def ring_frequency(header, folder, corner, band, vctrl, tag):
    """Ring with its buffer loads, 50 uA bias inputs and a held vctrl."""
    bits = "".join(f"vbit{bit} b{bit} 0 {corner.vdd33 * ((band >> bit) & 1):.4f}\n" for bit in range(4))
    deck = f"""* ring at band {band}, vctrl {vctrl:.3f} V
{header}
.include {loopdeck.ROOT / 'spice' / 'ring.sp'}
vsup33  vdd33 0 {corner.vdd33}
iring   vdd33 ring_bias 50u
ibuf    vdd33 buf_bias  50u
iobuf   vdd33 obuf_bias 50u
idum    vdd33 dum_bias  50u
vctl    vctl_source 0 {vctrl:.4f}
rctl    vctl_source vctrl 1k
{bits}
xring vctrl b3 b2 b1 b0 ring_bias buf_bias obuf_bias dum_bias ckp ckn obp obn vdd33 0 ring
cckp ckp 0 38f
cckn ckn 0 38f
cobp obp 0 38f
cobn obn 0 38f
* A held start of s1p and s1n fails its operating point at the fast corner
* with the ground-referred ring_ctrl, so the ring starts, as in the ring
* bench, from its free operating point and a 2 fF kick 20 ps into the run.
* Gmin stepping stays on, because at the slow corner the plain Newton start
* ends in NaN.
vkick kick 0 pwl(0 0 20p 0 40p 1)
ckick kick xring.s1p 2f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 20n 0 4p
wrdata {folder / tag}.txt v(ckp) v(ckn)
.endc
.end
"""
    spicerun.run(deck, tag, folder)
    table = loopdeck.read_table(folder / f"{tag}.txt")
    time, swing = table["time"], table["v(ckp)"] - table["v(ckn)"]
    # second half of the run, after the start-up mode and the creep
    keep = time > 10e-9
    edges = loopmeas.crossings(time[keep], swing[keep], 0.0)
    if edges.size < 8 or np.ptp(swing[keep]) < 0.2:
        raise spicerun.SpiceError(f"ring at band {band}, vctrl {vctrl:.3f} V does not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def choose_band(frequency, target):
    """Binary search at vmid with the neighbour check, as the band search does."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if frequency(trial) >= target:
            code = trial
    if code < 15 and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code


def fit_ring(header, folder, corner, target):
    """Band, tuning table over the usable range and the trim's tap frequencies."""
    folder = folder / "fit"
    folder.mkdir(exist_ok=True)
    taps = loop_model.ladder(corner.vdd33)
    found = {}

    def at_vmid(band):
        if band not in found:
            found[band] = ring_frequency(header, folder, corner, band, taps[1], f"band{band}")
        return found[band]

    band = choose_band(at_vmid, target)
    points = sorted({VCTRL_FLOOR, taps[0], taps[1], taps[2], corner.vdd33 - VCTRL_HEADROOM})
    with concurrent.futures.ThreadPoolExecutor(FIT_WORKERS) as pool:
        jobs = {volts: pool.submit(ring_frequency, header, folder, corner, band, volts, f"table{index}")
                for index, volts in enumerate(points) if volts != taps[1]}
    hertz = np.array([found[band] if volts == taps[1] else jobs[volts].result() for volts in points])
    for index, frequency in sorted(found.items()):
        print(f"band{index}_vmid_ghz = {frequency / 1e9:.4f}")
    if np.any(np.diff(hertz) <= 0):
        raise spicerun.SpiceError(f"band {band} does not tune monotonically: {hertz / 1e9}")
    if not (hertz[0] < target < hertz[-1]):
        raise spicerun.SpiceError(f"band {band} spans {hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz "
                                  f"over the usable range, not {target / 1e9:.4f} GHz")
    volts = np.array(points)
    tap_hertz = np.interp([taps[0], taps[2]], volts, hertz)
    return band, volts, hertz, taps, tap_hertz


def table_gain(volts, hertz, vctrl):
    """Slope of the tuning table's segment that holds vctrl."""
    volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
    if volts.size < 2 or not volts[0] <= vctrl <= volts[-1]:
        raise spicerun.SpiceError(f"{vctrl:.4f} V lies outside the tuning table")
    upper = int(np.clip(np.searchsorted(volts, vctrl), 1, volts.size - 1))
    return float((hertz[upper] - hertz[upper - 1]) / (volts[upper] - volts[upper - 1]))


# ---------------------------------------------------------------------------
# Loop filter and pump current at this corner
# ---------------------------------------------------------------------------
# The filter is driven at cpout from the lock voltage with 1 V of AC, and
# vctrl carries the ring_ctrl sense device, as in the loop.
FILTER_SWEEP = "dec 5 10k 1g"


def filter_at_corner(header, folder, corner, lock_vctrl):
    """Element values of the lpf cell at the corner, from its AC response."""
    folder = folder / "filter"
    folder.mkdir(exist_ok=True)
    deck = f"""* loop filter at the corner
{header}
vsup33  vdd33 0 {corner.vdd33}
vdrive  cpout 0 dc {lock_vctrl:.4f} ac 1
xlpf    cpout c1node vctrl 0 lpf
xsense  vdd33 vctrl vdd33 vdd33 sg13_hv_pmos w=10u l=1u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac {FILTER_SWEEP}
let current = -i(vdrive)
wrdata {folder / 'filter'}.txt current v(c1node) v(vctrl)
.endc
.end
"""
    spicerun.run(deck, "filter", folder)
    frequency, (current, c1node, vctrl) = read_ac(folder / "filter.txt", 3)
    return filter_elements(frequency, current, c1node, vctrl)


def read_ac(path, count):
    """Frequency and count complex vectors of a wrdata file of an AC run."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spicerun.SpiceError(f"{path} is missing or garbled: {error}") from error
    if data.shape[0] < 4 or data.shape[1] != 1 + 2 * count or not np.all(np.isfinite(data)):
        raise spicerun.SpiceError(f"{path} holds {data.shape} values, not {1 + 2 * count} columns")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def filter_elements(frequency, current, c1node, vctrl):
    """R1, C1, C2, R3, C3 from the current into cpout and the node voltages
    at 1 V on cpout, by the model bench's fit of the same network."""
    current, c1node, vctrl = (np.asarray(a, dtype=complex) for a in (current, c1node, vctrl))
    if not (current.shape == c1node.shape == vctrl.shape) or not np.all(current != 0):
        raise spicerun.SpiceError("the filter response needs equal vectors and a current at every frequency")
    try:
        network, _ = blocks.fit_filter(frequency, 1 / current, c1node / current, vctrl / current)
    except blocks.MeasureError as error:
        raise spicerun.SpiceError(f"filter fit: {error}") from error
    return network


def unit_current(r1, vdd33):
    """Pump unit current at the corner.  The pump's unit is a fraction of
    vdd33 across an rppd resistor, so it follows vdd33 and 1/R1."""
    return loop_model.UNIT_CURRENT * vdd33 / loop_model.VDD33 * LoopFilter().r1 / r1


# ---------------------------------------------------------------------------
# Judging the settling run and comparing it with the model
# ---------------------------------------------------------------------------
def judge_settling(settled, params, tuning, vmid, vdd33):
    """Lock verdict, settle time and model difference of a settling record."""
    count = min(settled.ref_edges.size, settled.ring_phase.size, settled.errors.size)
    verdict = pll_sim.judge_lock(settled.ref_edges[:count], settled.ring_phase[:count],
                                 settled.errors[:count], N_MEAN, F_REF)
    settle_at = pll_sim.settle_time(settled.ref_edges[:count], settled.ring_phase[:count], N_MEAN, F_REF)

    duration = min(settled.ratios.size, settled.errors.size) / F_REF - 0.1e-6
    model_run = pll_sim.simulate(params, tuning, settled.ratios.astype(int), duration, vmid,
                                 float(settled.errors[0]), rails=(0.0, vdd33), n_mean=N_MEAN)
    count = min(settled.errors.size, model_run.phase_error.size)
    kernel = np.ones(16) / 16
    measured = np.convolve(settled.errors[:count], kernel, mode="valid")
    modelled = np.convolve(model_run.phase_error[:count], kernel, mode="valid")
    step_error = float(np.max(np.abs(measured - modelled)) / PHASE_STEP * 100)
    return verdict, settle_at - settled.ref_edges[0], step_error, measured, modelled


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main(mode):
    folder = spicerun.run_folder()
    header = spicerun.header()
    corner = loopdeck.Corner.from_environment()
    target = N_MEAN * F_REF

    band, volts, hertz, taps, tap_hertz = fit_ring(header, folder, corner, target)
    tuning = pll_sim.TuningCurve(volts, hertz)
    lock_vctrl = float(np.interp(target, hertz, volts))
    kv = float((tap_hertz[1] - tap_hertz[0]) / (taps[2] - taps[0]))
    print(f"band = {band}")
    print(f"lock_vctrl = {lock_vctrl:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    for index, (v, f) in enumerate(zip(volts, hertz)):
        print(f"table{index}_v = {v:.4f}")
        print(f"table{index}_ghz = {f / 1e9:.5f}")

    loop_filter = filter_at_corner(header, folder, corner, lock_vctrl)
    unit = unit_current(loop_filter.r1, corner.vdd33)
    print(f"filter_r1_kohm = {loop_filter.r1 / 1e3:.3f}")
    print(f"filter_c1_pf = {loop_filter.c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {loop_filter.c2 * 1e12:.4f}")
    print(f"filter_r3_kohm = {loop_filter.r3 / 1e3:.3f}")
    print(f"filter_c3_pf = {loop_filter.c3 * 1e12:.4f}")
    print(f"pump_unit_ua = {unit * 1e6:.3f}")

    params = loop_model.LoopParameters(kv=kv, f_ref=F_REF, filter=loop_filter, unit_current=unit)
    params, code, _ = loop_model.trim(params, N_MEAN, tap_hertz[0], tap_hertz[1])
    print(f"pump_code = {code}")
    print(f"model_bw_mhz = {loop_model.bandwidth(params, N_MEAN) / 1e6:.3f}")
    print(f"model_pm_deg = {loop_model.phase_margin(params, N_MEAN):.2f}")

    runs = {}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        if mode in ("both", "settling"):
            runs["settle"] = pool.submit(loop_settle.run, header, folder / "settle", corner, band, code,
                                         (volts, hertz), taps)
        if mode in ("both", "transistor"):
            runs["check"] = pool.submit(loop_check.run, header, folder / "check", corner, band, code, lock_vctrl,
                                        table_gain(volts, hertz, lock_vctrl))
    failures = [name for name, job in runs.items() if job.exception() is not None]
    results = {name: job.result() for name, job in runs.items() if name not in failures}

    settle_ok = check_ok = False
    if "settle" in results:
        settled = results["settle"]
        print(f"settle_cpu_s = {settled.cpu_s:.0f}")
        print(f"settle_missing_edges = {settled.missing_edges}")
        print(f"settle_long_pulses = {settled.long_pulses}")
        verdict, settle_us, step_error, measured, modelled = judge_settling(
            settled, params, tuning, taps[1], corner.vdd33)
        print(f"settle_ppm = {verdict.frequency_error_ppm:.1f}")
        print(f"settle_phase_ps = {verdict.worst_phase_error * 1e12:.1f}")
        print(f"settle_locked = {int(verdict.locked)}")
        print(f"settle_us = {settle_us * 1e6:.3f}")
        print(f"step_error_pct = {step_error:.1f}")
        np.savetxt(folder / "phase_response.txt", np.column_stack([measured, modelled]),
                   header="settling_run_phase_error_s model_phase_error_s (16-cycle means)")
        settle_ok = verdict.locked and settled.missing_edges == 0 and settled.long_pulses == 0
    if "check" in results:
        checked = results["check"]
        print(f"transistor_cpu_s = {checked.cpu_s:.0f}")
        print(f"transistor_rest_cpu_s = {checked.rest_cpu_s:.0f}")
        print(f"transistor_rate_s_per_ns = {checked.transient_s / (checked.simulated_s * 1e9):.2f}")
        law = checked.law
        print(f"trim_freq_error_pct = {(checked.trim_hz / target - 1) * 100:.4f}")
        print(f"trim_cpu_s = {checked.trim_cpu_s:.0f}")
        print(f"transistor_lock_vctrl = {checked.lock_vctrl:.4f}")
        print(f"start_freq_error_pct = {(checked.start_hz / target - 1) * 100:.4f}")
        print(f"initial_error_ps = {checked.errors[0] * 1e12:.1f}")
        print(f"periods_checked = {checked.periods_checked}")
        print(f"count_errors = {checked.count_errors}")
        print(f"ring cycles of the judged periods: {' '.join(str(value) for value in checked.counts)}")
        print(f"phase error of each cycle (ps): {' '.join(f'{value * 1e12:.1f}' for value in checked.errors)}")
        print(f"net charge of each cycle (fC): {' '.join(f'{value * 1e15:.2f}' for value in checked.charges)}")
        print(f"charge_gain_fc_per_ps = {law.slope * 1e3:.4f}")
        print(f"charge_offset_ps = {law.offset * 1e12:.1f}")
        print(f"charge_residual_fc = {law.residual * 1e15:.3f}")
        print(f"charge_band_ps = {law.band * 1e12:.1f}")
        print(f"cycles_judged = {int(law.judged.sum())}")
        print(f"correction_right = {int(law.right.sum())}")
        print(f"soa_warnings = {len(checked.soa)}")
        for device, limit in sorted(set(checked.soa)):
            print(f"over its safe operating area: {device} ({limit})")
        for reason in checked.failures:
            print(f"transistor run not locked: {reason}")
        check_ok = not checked.failures
    for name in failures:
        print(f"{name} run failed: {runs[name].exception()}", file=sys.stderr)
    if mode == "both":
        print(f"locked = {int(settle_ok and check_ok)}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main("settling" if "--settling-only" in sys.argv else
         "transistor" if "--transistor-only" in sys.argv else "both")
