# ---------------------------------------------------------------------------
# loop_post.py: closed loop at one corner, in two runs
# ---------------------------------------------------------------------------
"""Closed loop from preset band, pump code and vctrl with a 1 ns phase error.

Run A settles the loop with the PFD, pump, filter, preset and bias as
transistors and a behavioural ring (d_osc on the tuning table measured here)
and divider (loop_counter.sv).  Run B starts the whole loop on transistors in
lock, for ten reference cycles, with the modulator in d_cosim.
"""

import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loopmeas
import spicerun
from model import loop as loop_model
from model import pll_sim

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------
F_REF        = 125e6
N_INT        = 24
WORD         = 314573
N_MEAN       = N_INT + WORD / 2 ** 20
PHASE_STEP   = 1e-9
SETTLE_TIME  = 3.5e-6
CHECK_CYCLES = 10


def corner():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd33 = float(os.environ.get("SIGNOFF_VDD33", "3.3"))
    return vdd, vdd33


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
# ngspice finds no operating point for the top: the CML 2/3 cell's holding
# latches sit at their metastable point and defeat gmin and source stepping.
# The settling run and the rest run of the transistor loop therefore start
# from zero (uic) with the supplies ramped over 2 ns, and wait about 0.5 us
# for the bias to start.
RAMP       = 2e-9
BIAS_START = 0.55e-6


def supplies(ramped=True):
    if not ramped:
        return "\nvsup33 vdd33 0 {vdd33}\nvsup   vdd   0 {vdd}\nvhigh  lhi   0 {vdd}\n"
    return f"""
vsup33 vdd33 0 pwl(0 0 {RAMP:.1e} {{vdd33}})
vsup   vdd   0 pwl(0 0 {RAMP:.1e} {{vdd}})
vhigh  lhi   0 pwl(0 0 {RAMP:.1e} {{vdd}})
"""


def kick(prefix, at):
    """A 100 ps current pulse into one ring node, which starts the balanced ring."""
    return f"ikick 0 {prefix}xring.s1p pulse(0 200u {at:.4e} 10p 10p 100p 1)\n"


def levels(value, bits):
    return " ".join("lhi" if (value >> bit) & 1 else "0" for bit in range(bits - 1, -1, -1))


def includes():
    return "".join(f".include {ROOT / 'spice' / name}\n" for name in ("ring.sp", "divider.sp", "loft_top.sp"))


def bridges(vdd):
    return f"""
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p input_load=1f)
.model to_digital adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1f fall_delay=1f)
"""


def compile_logic(folder, top, parameters):
    sources = [ROOT / "benches" / "loop" / name for name in
               ("loop_behav.sv", "loop_ref.sv", "loop_counter.sv")]
    sources += [ROOT / "rtl" / "loft_dsm.sv", ROOT / "rtl" / "loft_ratio.sv"]
    image = folder / top
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    subprocess.run(command + [str(source) for source in sources], check=True)
    return image.name


def read_table(path):
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise spicerun.SpiceError(f"{path} holds no samples")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Ring frequency, as the ring bench measures it at this corner
# ---------------------------------------------------------------------------
def ring_frequency(header, band, vctrl, tag):
    """Ring with its buffer loads, 50 uA bias inputs and a held vctrl."""
    folder = spicerun.run_folder()
    bits = "".join(f"vbit{bit} b{bit} 0 {{vdd33*{(band >> bit) & 1}}}\n" for bit in range(4))
    deck = f"""* ring at band {band}, vctrl {vctrl:.3f} V
{header}
.include {ROOT / 'spice' / 'ring.sp'}
vsup33  vdd33 0 {{vdd33}}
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
.ic v(xring.s1p)={{vdd33}} v(xring.s1n)={{vdd33-0.3}}
.options gminsteps=0 method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 10n 0 4p
wrdata {folder / tag}.txt v(ckp) v(ckn)
.endc
.end
"""
    spicerun.run(deck, tag)
    table = read_table(folder / f"{tag}.txt")
    time, swing = table["time"], table["v(ckp)"] - table["v(ckn)"]
    keep = time > 4e-9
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


# ---------------------------------------------------------------------------
# Run A: settling with behavioural ring and divider
# ---------------------------------------------------------------------------
WAIT_CYCLES = 72
REST_TIME   = 0.7e-6
BIAS_LOADS  = ("ib_ring", "ib_buf", "ib_obuf", "ib_dum", "ib_div", "ib_lsd", "ib_lsu", "ib_lsp", "ib_out")


def filter_start(prefix, volts):
    return "".join(f".ic v({prefix}{name})={volts:.5f}\n" for name in ("vctrl", "xcore.cpout", "xcore.c1node"))


def settling_run(header, vdd, band, table, code):
    folder = spicerun.run_folder()
    image = compile_logic(folder, "loop_behav", {"N_INT": N_INT, "X": WORD, "WAIT_CYCLES": WAIT_CYCLES,
                                                 "OFFSET": -PHASE_STEP * 1e12})
    volts = " ".join(f"{v:.4f}" for v in table[0])
    hertz = " ".join(f"{f:.6e}" for f in table[1])
    loads = "".join(f"xload_{net} {net} {net} 0 0 sg13_hv_nmos w=4u l=1u ng=1\n" for net in BIAS_LOADS)
    stop = WAIT_CYCLES / F_REF + SETTLE_TIME
    deck = f"""* loop settling run
{header}
{includes()}
{supplies()}
{bridges(vdd)}
.model ring_model d_osc(cntl_array=[{volts}] freq_array=[{hertz}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
.model logic_model d_cosim simulation="ivlng" sim_args=["./{image}"]
aring vctrl dring ring_model
alogic [dring] [dref ddiv den] logic_model
adac [dref ddiv den] [ref_raw div_raw en_raw] to_analog
xbref ref_pfd ref_raw vdd 0 sg13g2_buf_1
xbdiv div_pfd div_raw vdd 0 sg13g2_buf_1
xben  pfd_en  en_raw  vdd 0 sg13g2_buf_1
* The preset holds the filter on vmid while the bias starts, then lets go
vpreset preset_en 0 pwl(0 0 {RAMP:.1e} {{vdd}} {BIAS_START:.4e} {{vdd}} {BIAS_START + 0.1e-9:.4e} 0)
xcore ref_pfd div_pfd vctrl {levels(band, 4)} {levels(code, 6)} 0 lhi preset_en lhi lhi pfd_en
+     b3 b2 b1 b0 {' '.join(BIAS_LOADS)} vdd33 vdd 0 loft_core
* diode loads stand for the ring, divider and output bias inputs
{loads}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 200p uic
wrdata {folder / 'settle'}.txt v(ref_pfd) v(div_pfd) v(vctrl) v(pfd_en)
.endc
.end
"""
    spicerun.run(deck, "settle", timeout=5400)
    return read_table(folder / "settle.txt")


def counter_log(path):
    edges, ratios = [], []
    for line in path.read_text().splitlines():
        word, time, ratio = line.split()
        if word != "edge":
            raise spicerun.SpiceError(f"unexpected line in {path}: {line}")
        edges.append(float(time) * 1e-12)
        ratios.append(int(ratio))
    return np.array(edges), np.array(ratios)


# ---------------------------------------------------------------------------
# Run B: ten reference cycles on transistors, started in lock
# ---------------------------------------------------------------------------
def read_ascii_raw(path):
    """Names and samples (one row a time point) of an ASCII ngspice raw file."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        values = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise spicerun.SpiceError(f"{path} is not an ASCII raw file: {error}") from error
    if not values or len(values) % (count + 1):
        raise spicerun.SpiceError(f"{path} holds {len(values)} values for {count} variables")
    return names, np.array(values).reshape(-1, count + 1)[:, 1:]


def transistor_deck(header, vdd, band, code, image, start, analysis, saves):
    return f"""* loop on transistors
{header}
{includes()}
{supplies(ramped=start == "zero")}
{bridges(vdd)}
.model logic_model d_cosim simulation="ivlng" sim_args=["./{image}"]
adiv [div_clk] [ddiv] to_digital
alogic [ddiv] [dref den dp3 dp2 dp1 dp0] logic_model
adac [dref den dp3 dp2 dp1 dp0] [ref_raw en_raw p3_raw p2_raw p1_raw p0_raw] to_analog
xbref ref_pfd ref_raw vdd 0 sg13g2_buf_1
xben  pfd_en  en_raw  vdd 0 sg13g2_buf_1
xbp3  p3  p3_raw      vdd 0 sg13g2_buf_1
xbp2  p2  p2_raw      vdd 0 sg13g2_buf_1
xbp1  p1  p1_raw      vdd 0 sg13g2_buf_1
xbp0  p0  p0_raw      vdd 0 sg13g2_buf_1
xtop  ref_pfd div_clk p3 p2 p1 p0 {levels(band, 4)} {levels(code, 6)}
+     0 0 0 lhi lhi pfd_en lhi clk_out vdd33 vdd 0 loft_top
cload clk_out 0 100f
{analysis}
.control
set num_threads=1
{saves}
.endc
.end
"""


def transistor_run(header, vdd, band, code, vctrl, offset):
    """Ten reference cycles from lock, on transistors.

    The top has no operating point that ngspice finds unaided, so a first run
    starts it from zero (Gear, which also keeps the ring at its balanced
    point) and waits for the bias. Its last state, with the ring balanced and
    the divider at rest, is a DC solution, and it seeds the operating point
    of the measured run as nodesets.
    """
    folder = spicerun.run_folder()
    rest = compile_logic(folder, "loop_ref", {"N_INT": N_INT, "X": WORD, "WAIT_CYCLES": 1000000})
    (folder / "loop_rest").write_bytes((folder / rest).read_bytes())
    # The rest run only seeds the next operating point, so an ideal source may
    # hold vctrl there while the pump wakes up with the bias.
    analysis = f"""{filter_start("xtop.", vctrl)}
vhold xtop.vctrl 0 {vctrl:.5f}
.options method=gear"""
    saves = f"""set filetype=ascii
tran 100p {REST_TIME:.3e} {REST_TIME - 5e-9:.3e} 100p uic
write {folder / 'rest.raw'}"""
    spicerun.run(transistor_deck(header, vdd, band, code, "loop_rest", "zero", analysis, saves), "rest")
    names, data = read_ascii_raw(folder / "rest.raw")
    nodesets = []
    for name, volts in zip(names, data[-1]):
        name = name[2:-1] if name.lower().startswith("v(") else name
        if "#" in name or name.lower().startswith(("i(", "time")) or name in ("vdd33", "vdd", "lhi"):
            continue
        if name.startswith(("vctrl", "xtop.vctrl", "xtop.xcore.cpout", "xtop.xcore.c1node", "xtop.xcore.xlpf.")):
            continue
        nodesets.append(f".nodeset v({name})={volts:.6f}")

    image = compile_logic(folder, "loop_ref", {"N_INT": N_INT, "X": WORD, "OFFSET": offset * 1e12,
                                               "WAIT_CYCLES": 2})
    stop = (4 + CHECK_CYCLES) / F_REF
    analysis = "\n".join(nodesets) + f"""
{filter_start("xtop.", vctrl)}
{kick("xtop.", 0.3e-9)}
.options method=trap rshunt=1e12"""
    saves = f"""set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 4p
wrdata {folder / 'check'}.txt v(xtop.ckp) v(xtop.ckn) v(ref_pfd) v(div_clk) v(pfd_en) v(xtop.xcore.cpout) v(xtop.xcore.c1node) v(xtop.vctrl)"""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spicerun.run(transistor_deck(header, vdd, band, code, image, "on", analysis, saves), "check")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    return read_table(folder / "check.txt"), cpu


def ref_log(path):
    div = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[0] == "div":
            div.append((float(fields[1]) * 1e-12, int(fields[2])))
        elif fields[0] != "ref":
            raise spicerun.SpiceError(f"unexpected line in {path}: {line}")
    return div


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def settle_and_compare(header, vdd, vdd33, band, volts, hertz, code, params, tuning, taps):
    """Run A and the model from the same start; prints their figures."""
    folder = spicerun.run_folder()
    # Run A
    vmid = taps[1]
    settle = settling_run(header, vdd, band, (volts, hertz), code)
    div_edges, ratios = counter_log(folder / "loop_counter.log")
    time = settle["time"]
    after_preset = time > BIAS_START
    enabled = time[after_preset][np.argmax(settle["v(pfd_en)"][after_preset] > vdd / 2)]
    ref_edges = loopmeas.crossings(time, settle["v(ref_pfd)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > enabled]
    div_pfd = loopmeas.crossings(time, settle["v(div_pfd)"], vdd / 2)
    errors = loopmeas.phase_errors(ref_edges, div_pfd)

    # Ring cycles at each counter edge from the first compared one on
    first = int(np.searchsorted(div_edges, ref_edges[0] - 2e-9))
    edges = div_edges[first:]
    ring_phase = np.concatenate([[0.0], np.cumsum(ratios[first + 1:])])
    count = min(edges.size, errors.size)
    verdict = pll_sim.judge_lock(edges[:count], ring_phase[:count], errors[:count], N_MEAN, F_REF)
    settle_at = pll_sim.settle_time(edges[:count], ring_phase[:count], N_MEAN, F_REF)
    print(f"settle_ppm = {verdict.frequency_error_ppm:.1f}")
    print(f"settle_phase_ps = {verdict.worst_phase_error * 1e12:.1f}")
    print(f"settle_locked = {int(verdict.locked)}")
    print(f"settle_us = {(settle_at - ref_edges[0]) * 1e6:.3f}")

    # Model from the same start, with the same ratio sequence, both averaged over 16 cycles
    sequence = ratios[first + 1:].astype(int)
    duration = min(sequence.size, errors.size) / F_REF - 0.1e-6
    model_run = pll_sim.simulate(params, tuning, sequence, duration, vmid, float(errors[0]),
                                 rails=(0.0, vdd33), n_mean=N_MEAN)
    count = min(errors.size, model_run.phase_error.size)
    kernel = np.ones(16) / 16
    measured = np.convolve(errors[:count], kernel, mode="valid")
    modelled = np.convolve(model_run.phase_error[:count], kernel, mode="valid")
    step_error = np.max(np.abs(measured - modelled)) / PHASE_STEP * 100
    print(f"step_error_pct = {step_error:.1f}")
    np.savetxt(folder / "phase_response.txt", np.column_stack([measured, modelled]),
               header="run_a_phase_error_s model_phase_error_s (16-cycle means)")
    return verdict


def main():
    folder = spicerun.run_folder()
    header = spicerun.header()
    vdd, vdd33 = corner()
    target = N_MEAN * F_REF

    # Band and tuning table on the preset taps, as the calibration measures them
    taps = loop_model.ladder(vdd33)
    found = {}

    def at_vmid(band):
        if band not in found:
            found[band] = ring_frequency(header, band, taps[1], f"band{band}")
        return found[band]

    band = choose_band(at_vmid, target)
    volts = np.array(taps)
    hertz = np.array([ring_frequency(header, band, taps[0], "tap_low"), at_vmid(band),
                      ring_frequency(header, band, taps[2], "tap_high")])
    for index, frequency in sorted(found.items()):
        print(f"band{index}_vmid_ghz = {frequency / 1e9:.4f}")
    if not (hertz[0] < target < hertz[-1]):
        raise spicerun.SpiceError(f"band {band} spans {hertz[0] / 1e9:.4f} to "
                                  f"{hertz[-1] / 1e9:.4f} GHz on the taps, not {target / 1e9:.4f} GHz")
    tuning = pll_sim.TuningCurve(volts, hertz)
    lock_vctrl = float(np.interp(target, hertz, volts))
    kv = float((hertz[-1] - hertz[0]) / (volts[-1] - volts[0]))
    print(f"band = {band}")
    print(f"lock_vctrl = {lock_vctrl:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")

    # Pump code by the trim law
    params = loop_model.LoopParameters(kv=kv, f_ref=F_REF)
    params, code, spread = loop_model.trim(params, N_MEAN, hertz[0], hertz[-1])
    print(f"pump_code = {code}")
    print(f"model_bw_mhz = {loop_model.bandwidth(params, N_MEAN) / 1e6:.3f}")
    print(f"model_pm_deg = {loop_model.phase_margin(params, N_MEAN):.2f}")

    if SETTLING_ONLY:
        settle_and_compare(header, vdd, vdd33, band, volts, hertz, code, params, tuning, taps)
        return

    # Run B first, because it is the longer, from the tuning table's lock voltage
    check, cpu = transistor_run(header, vdd, band, code, lock_vctrl, offset=-60e-12)
    print(f"transistor_cpu_s = {cpu:.0f}")
    time = check["time"]
    enabled = time[np.argmax(check["v(pfd_en)"] > vdd / 2)]
    ring_edges = loopmeas.crossings(time, check["v(xtop.ckp)"] - check["v(xtop.ckn)"], 0.0)
    div_edges = loopmeas.crossings(time, check["v(div_clk)"], vdd / 2)
    ref_edges = loopmeas.crossings(time, check["v(ref_pfd)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > enabled][:CHECK_CYCLES]
    if ref_edges.size < CHECK_CYCLES:
        raise spicerun.SpiceError(f"only {ref_edges.size} reference cycles after enable")

    # Each divider period against the ratio loaded at its start
    loaded = ref_log(folder / "loop_ref.log")
    judged = div_edges[(div_edges > ref_edges[0] - 4e-9) & (div_edges < ref_edges[-1] + 4e-9)]
    counts = loopmeas.counts_between(ring_edges, judged)
    expected = []
    for edge in judged[:-1]:
        nearest = min(loaded, key=lambda item: abs(item[0] - edge))
        if abs(nearest[0] - edge) > 0.5e-9:
            raise spicerun.SpiceError(f"no logged ratio at the divider edge at {edge * 1e9:.3f} ns")
        expected.append(nearest[1])
    count_errors = int(np.sum(counts != np.array(expected)))
    print(f"periods_checked = {counts.size}")
    print(f"count_errors = {count_errors}")
    print(f"ratio_sequence = {''.join(f'{value:3d}' for value in counts)}")

    # Net charge of each cycle against its phase error
    charge = (48e-12 * check["v(xtop.xcore.c1node)"] + 1.5e-12 * check["v(xtop.xcore.cpout)"]
              + 0.3e-12 * check["v(xtop.vctrl)"])
    div_pfd = div_edges
    errors = loopmeas.phase_errors(ref_edges, div_pfd)
    window = 0.5 / F_REF
    charges = np.array([np.interp(edge + window, time, charge) - np.interp(edge - window, time, charge)
                        for edge in ref_edges])
    right, counted = loopmeas.correction_signs(errors, charges)
    print(f"correction_right = {right}")
    print(f"correction_counted = {counted}")

    # Run A and the model
    verdict = settle_and_compare(header, vdd, vdd33, band, volts, hertz, code, params, tuning, taps)
    locked = verdict.locked and count_errors == 0 and counted > 0 and right == counted
    print(f"locked = {int(locked)}")


SETTLING_ONLY = "--settling-only" in sys.argv

if __name__ == "__main__":
    main()
