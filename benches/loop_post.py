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
SETTLE_TIME  = 4.0e-6
CHECK_CYCLES = 10
VCTRL_POINTS = 6


def corner():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd33 = float(os.environ.get("SIGNOFF_VDD33", "3.3"))
    return vdd, vdd33


def usable(vdd33):
    return 0.8, vdd33 - 0.9


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
def supplies():
    return """
vsup33 vdd33 0 {vdd33}
vsup   vdd   0 {vdd}
vhigh  lhi   0 {vdd}
"""


def static_control(name, level):
    """A 3.3 V control from a 1.2 V logic level through ls_static."""
    source = "lhi" if level else "0"
    return f"xls_{name} {source} {name} {name}_b vdd33 vdd 0 ls_static\n"


def bias_block():
    return (static_control("bias_en", 1)
            + "xbias bias_en ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp "
              "ib_cp ib_out vdd33 0 bias\n")


def band_controls(band):
    return "".join(static_control(f"b{bit}", (band >> bit) & 1) for bit in range(3, -1, -1))


def pump_controls(code):
    return ("".join(static_control(f"c{bit}", (code >> bit) & 1) for bit in range(5, -1, -1))
            + static_control("cp_en", 1))


def preset_controls():
    # Ladder off: the run starts from .ic voltages and the ladder only leaks
    return static_control("psel1", 0) + static_control("psel0", 1) + static_control("pre_en", 0)


def pump_and_filter():
    return """
xpfd ref_pfd div_pfd pfd_en up dn vdd 0 pfd
xcp  up dn cp_en c5 c4 c3 c2 c1 c0 cpout ib_cp vdd33 vdd 0 cp
xlpf cpout c1node vctrl 0 lpf
xpre psel1 psel0 pre_en cpout c1node vdd33 0 preset
"""


def bridges(vdd):
    return f"""
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p input_load=1f)
.model to_digital adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1f fall_delay=1f)
"""


def ring_and_divider(band):
    return f"""
xring vctrl b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ckp ckn obp obn vdd33 0 ring
xdiv  ckp ckn p3 p2 p1 p0 div_clk ib_div ib_lsd ib_lsu ib_lsp vdd33 vdd 0 divider
xout  obp obn clk_ring ib_out vdd33 vdd 0 outbuf
xgate clk_ring lhi clk_out vdd 0 gate
cload clk_out 0 100f
"""


def includes():
    return f".include {ROOT / 'spice' / 'ring.sp'}\n.include {ROOT / 'spice' / 'divider.sp'}\n"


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
# Ring frequency at one band and vctrl, with its real loads
# ---------------------------------------------------------------------------
def ring_frequency(header, vdd, band, vctrl, tag):
    folder = spicerun.run_folder()
    deck = f"""* ring at band {band}, vctrl {vctrl:.3f}
{header}
{includes()}
{supplies()}
{bias_block()}
{band_controls(band)}
vfix vctrl 0 {vctrl}
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
{ring_and_divider(band)}
.ic v(xring.s1p)={{vdd33}} v(xring.s1n)={{vdd33-0.3}}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 8n
wrdata {folder / tag}.txt v(ckp) v(ckn)
.endc
.end
"""
    spicerun.run(deck, tag)
    table = read_table(folder / f"{tag}.txt")
    time, swing = table["time"], table["v(ckp)"] - table["v(ckn)"]
    keep = time > 3e-9
    edges = loopmeas.crossings(time[keep], swing[keep], 0.0)
    if edges.size < 4:
        raise spicerun.SpiceError(f"ring at band {band}, vctrl {vctrl:.3f} V does not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def choose_band(header, vdd, vmid, target):
    """Binary search at vmid with the neighbour check, as the band search does."""
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = ring_frequency(header, vdd, band, vmid, f"band{band}")
        return cache[band]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if frequency(trial) >= target:
            code = trial
    if code < 15 and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code, cache


# ---------------------------------------------------------------------------
# Run A: settling with behavioural ring and divider
# ---------------------------------------------------------------------------
def settling_run(header, vdd, table, code, vctrl_start):
    folder = spicerun.run_folder()
    image = compile_logic(folder, "loop_behav", {"N_INT": N_INT, "X": WORD,
                                                 "OFFSET": -PHASE_STEP * 1e12})
    volts = " ".join(f"{v:.4f}" for v in table[0])
    hertz = " ".join(f"{f:.6e}" for f in table[1])
    deck = f"""* loop settling run
{header}
{supplies()}
{bias_block()}
{pump_controls(code)}
{preset_controls()}
{bridges(vdd)}
.model ring_model d_osc(cntl_array=[{volts}] freq_array=[{hertz}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
.model logic_model d_cosim simulation="ivlng" sim_args=["./{image}"]
aring vctrl dring ring_model
alogic [dring] [dref ddiv den] logic_model
adac [dref ddiv den] [ref_raw div_raw en_raw] to_analog
xbref ref_raw ref_pfd vdd 0 sg13g2_buf_1
xbdiv div_raw div_pfd vdd 0 sg13g2_buf_1
xben  en_raw  pfd_en  vdd 0 sg13g2_buf_1
{pump_and_filter()}
.ic v(vctrl)={vctrl_start:.4f} v(cpout)={vctrl_start:.4f} v(c1node)={vctrl_start:.4f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {SETTLE_TIME:.3e}
wrdata {folder / 'settle'}.txt v(ref_pfd) v(div_pfd) v(vctrl) v(pfd_en)
.endc
.end
"""
    spicerun.run(deck, "settle")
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
def transistor_run(header, vdd, band, code, state, offset):
    folder = spicerun.run_folder()
    image = compile_logic(folder, "loop_ref", {"N_INT": N_INT, "X": WORD, "OFFSET": offset * 1e12,
                                               "WAIT_CYCLES": 2})
    stop = (4 + CHECK_CYCLES) / F_REF
    deck = f"""* loop on transistors from lock
{header}
{includes()}
{supplies()}
{bias_block()}
{band_controls(band)}
{pump_controls(code)}
{preset_controls()}
{bridges(vdd)}
.model logic_model d_cosim simulation="ivlng" sim_args=["./{image}"]
adiv [div_clk] [ddiv] to_digital
alogic [ddiv] [dref den dp3 dp2 dp1 dp0] logic_model
adac [dref den dp3 dp2 dp1 dp0] [ref_raw en_raw p3_raw p2_raw p1_raw p0_raw] to_analog
xbref ref_raw ref_pfd vdd 0 sg13g2_buf_1
xben  en_raw  pfd_en  vdd 0 sg13g2_buf_1
xbp3  p3_raw  p3      vdd 0 sg13g2_buf_1
xbp2  p2_raw  p2      vdd 0 sg13g2_buf_1
xbp1  p1_raw  p1      vdd 0 sg13g2_buf_1
xbp0  p0_raw  p0      vdd 0 sg13g2_buf_1
{ring_and_divider(band)}
xbdiv div_clk div_pfd vdd 0 sg13g2_buf_1
{pump_and_filter()}
.ic v(vctrl)={state['vctrl']:.4f} v(cpout)={state['cpout']:.4f} v(c1node)={state['c1node']:.4f}
+ v(xring.s1p)={{vdd33}} v(xring.s1n)={{vdd33-0.3}}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e}
wrdata {folder / 'check'}.txt v(ckp) v(ckn) v(ref_pfd) v(div_pfd) v(div_clk) v(pfd_en) v(cpout) v(c1node) v(vctrl)
.endc
.end
"""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spicerun.run(deck, "check")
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
def main():
    folder = spicerun.run_folder()
    header = spicerun.header()
    vdd, vdd33 = corner()
    low, high = usable(vdd33)
    target = N_MEAN * F_REF
    taps = loop_model.ladder(vdd33)

    # Band and tuning table
    band, cache = choose_band(header, vdd, taps[1], target)
    volts = np.linspace(low, high, VCTRL_POINTS)
    hertz = np.array([ring_frequency(header, vdd, band, v, f"tune{index}")
                      for index, v in enumerate(volts)])
    if not (hertz[0] < target < hertz[-1]):
        raise spicerun.SpiceError(f"band {band} spans {hertz[0] / 1e9:.4f} to "
                                  f"{hertz[-1] / 1e9:.4f} GHz, not {target / 1e9:.4f} GHz")
    tuning = pll_sim.TuningCurve(volts, hertz)
    lock_vctrl = float(np.interp(target, hertz, volts))
    kv = float(np.interp(lock_vctrl, volts[1:] - np.diff(volts) / 2, np.diff(hertz) / np.diff(volts)))
    print(f"band = {band}")
    print(f"lock_vctrl = {lock_vctrl:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")

    # Pump code by the trim law
    params = loop_model.LoopParameters(kv=kv, f_ref=F_REF)
    params, code, spread = loop_model.trim(params, N_MEAN, tuning(taps[0]), tuning(taps[2]))
    print(f"pump_code = {code}")
    print(f"model_bw_mhz = {loop_model.bandwidth(params, N_MEAN) / 1e6:.3f}")
    print(f"model_pm_deg = {loop_model.phase_margin(params, N_MEAN):.2f}")

    # Run A
    settle = settling_run(header, vdd, (volts, hertz), code, lock_vctrl)
    div_edges, ratios = counter_log(folder / "loop_counter.log")
    time = settle["time"]
    enabled = time[np.argmax(settle["v(pfd_en)"] > vdd / 2)]
    ref_edges = loopmeas.crossings(time, settle["v(ref_pfd)"], vdd / 2)
    div_pfd = loopmeas.crossings(time, settle["v(div_pfd)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > enabled]
    errors = loopmeas.phase_errors(ref_edges, div_pfd)
    ring_phase = np.concatenate([[0.0], np.cumsum(ratios[1:])])
    after = div_edges >= ref_edges[0] - 2e-9
    verdict = pll_sim.judge_lock(div_edges[after], ring_phase[after] - ring_phase[after][0],
                                 errors, N_MEAN, F_REF)
    settle_at = pll_sim.settle_time(div_edges[after], ring_phase[after] - ring_phase[after][0],
                                    N_MEAN, F_REF)
    print(f"settle_ppm = {verdict.frequency_error_ppm:.1f}")
    print(f"settle_phase_ps = {verdict.worst_phase_error * 1e12:.1f}")
    print(f"settle_us = {(settle_at - ref_edges[0]) * 1e6:.3f}")

    # Model against run A, both averaged over 16 reference cycles
    model_run = pll_sim.simulate(params, tuning, pll_sim.modulator_sequence(N_MEAN, 700),
                                 SETTLE_TIME - 0.3e-6, lock_vctrl, PHASE_STEP, rails=(0.0, vdd33),
                                 n_mean=N_MEAN)
    count = min(errors.size, model_run.phase_error.size)
    kernel = np.ones(16) / 16
    measured = np.convolve(errors[:count], kernel, mode="valid")
    modelled = np.convolve(model_run.phase_error[:count], kernel, mode="valid")
    step_error = np.max(np.abs(measured - modelled)) / PHASE_STEP * 100
    print(f"step_error_pct = {step_error:.1f}")
    np.savetxt(folder / "phase_response.txt", np.column_stack([measured, modelled]),
               header="run_a_phase_error_s model_phase_error_s (16-cycle means)")

    # Run B, from the state at the end of run A, with a small late divider edge
    final = {name: float(settle[f"v({name})"][-1]) for name in ("vctrl",)}
    final.update(cpout=final["vctrl"], c1node=final["vctrl"])
    check, cpu = transistor_run(header, vdd, band, code, final, offset=-60e-12)
    print(f"transistor_cpu_s = {cpu:.0f}")
    time = check["time"]
    enabled = time[np.argmax(check["v(pfd_en)"] > vdd / 2)]
    ring_edges = loopmeas.crossings(time, check["v(ckp)"] - check["v(ckn)"], 0.0)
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
    charge = 48e-12 * check["v(c1node)"] + 1.5e-12 * check["v(cpout)"] + 0.3e-12 * check["v(vctrl)"]
    div_pfd = loopmeas.crossings(time, check["v(div_pfd)"], vdd / 2)
    errors = loopmeas.phase_errors(ref_edges, div_pfd)
    window = 0.5 / F_REF
    charges = np.array([np.interp(edge + window, time, charge) - np.interp(edge - window, time, charge)
                        for edge in ref_edges])
    right, counted = loopmeas.correction_signs(errors, charges)
    print(f"correction_right = {right}")
    print(f"correction_counted = {counted}")

    locked = verdict.locked and count_errors == 0 and counted > 0 and right == counted
    print(f"locked = {int(locked)}")


if __name__ == "__main__":
    main()
