#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py: logic benches, synthesis check and modulator figures
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import dsm  # noqa: E402
import spicerun  # noqa: E402

WORDS  = (314573, 157287)
F_REF  = 125e6
BAND   = 2e6
TOOLS  = ("iverilog", "vvp", "yosys")

CPU_LIMIT = 900

LOGIC = [f"rtl/loft_{name}.sv" for name in (
    "dsm", "ratio", "reset_sync", "sync", "edge_count", "watchdog", "monitor", "lock_detect",
    "band_search", "trim", "sequencer", "registers", "logic")]
SYSTEM = LOGIC + ["tb/tb_ring.sv", "tb/tb_host.sv"]

RTL = {
    "dsm":         ["rtl/loft_dsm.sv"],
    "ratio":       ["rtl/loft_dsm.sv", "rtl/loft_ratio.sv"],
    "reset":       LOGIC + ["tb/cosim/loft_cosim.sv"],
    "trim":        ["rtl/loft_trim.sv"],
    "sequencer":   SYSTEM,
    "band_search": SYSTEM,
    "lock":        SYSTEM,
    "monitor":     SYSTEM,
    "watchdog":    SYSTEM,
    "stops":       SYSTEM,
    "registers":   SYSTEM,
}
PARTS = ("sequencer", "band_search", "trim", "lock", "monitor", "watchdog", "stops", "registers")

FLOP_TYPE  = re.compile(r"^\$_(\w*DFF\w*|DLATCH\w*|SR_\w*)$")
LATCH_TYPE = re.compile(r"^\$_(DLATCH\w*|SR_\w*)$|^\$(dlatch|adlatch|dlatchsr|sr)$")
RESULT     = re.compile(r"^RESULT checks=(\d+) failures=(\d+)\s*$")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------
def require_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")


def command(args, folder):
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True,
                            preexec_fn=spicerun.cpu_limit(CPU_LIMIT))
    if result.returncode != 0:
        raise BenchError(f"{args[0]} failed ({result.returncode}): {result.stderr.strip()[:400]}")
    return result.stdout


def compile_bench(name, folder):
    sources = [str(ROOT / path) for path in RTL[name]] + [str(ROOT / f"tb/tb_{name}.sv")]
    target = folder / f"tb_{name}.vvp"
    command(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-o", str(target)] + sources, folder)
    return target


def simulate(target, folder, log, *plusargs):
    text = command(["vvp", "-n", str(target)] + list(plusargs), folder)
    (folder / log).write_text(text)
    return text


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------
def parse_results(text):
    """(checks, failures) of one Icarus run; a run that did not finish raises."""
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith(("ERROR", "FATAL"))]
    if errors:
        raise BenchError(f"simulation error: {errors[0]}")
    summary = [RESULT.match(line) for line in lines if line.startswith("RESULT")]
    if len(summary) != 1 or summary[0] is None:
        raise BenchError("no single RESULT line in the simulator output")
    checks, failures = int(summary[0].group(1)), int(summary[0].group(2))
    passed = sum(line.startswith("PASS ") for line in lines)
    failed = sum(line.startswith("FAIL ") for line in lines)
    if checks == 0 or passed + failed != checks or failed != failures:
        raise BenchError(f"RESULT line ({checks}, {failures}) disagrees with "
                         f"{passed} PASS and {failed} FAIL lines")
    return checks, failures


def parse_value(text, name):
    """The one number printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = ...' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise BenchError(f"'{name}' is not a number: {found[0]}") from error


def read_sequence(path, length):
    """Modulator outputs dumped one integer a line, exactly length of them."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"no output dump {path}")
    tokens = path.read_text().split()
    if len(tokens) != length:
        raise BenchError(f"{path.name} holds {len(tokens)} outputs, expected {length}")
    try:
        return np.array([int(token) for token in tokens], dtype=np.int64)
    except ValueError as error:
        raise BenchError(f"{path.name} holds a value that is not an integer") from error


def mismatches(rtl, model):
    rtl, model = np.asarray(rtl), np.asarray(model)
    if rtl.shape != model.shape or rtl.size == 0:
        raise BenchError(f"sequences of {rtl.size} and {model.size} outputs cannot be compared")
    return int(np.count_nonzero(rtl != model))


def module_cells(stat, top):
    """Cell counts by type of one module in a Yosys 'stat -json' report."""
    if not isinstance(stat, dict) or not isinstance(stat.get("modules"), dict):
        raise BenchError("the Yosys statistics hold no module table")
    cells = None
    for name, module in stat["modules"].items():
        if name.lstrip("\\") == top and isinstance(module, dict):
            cells = module.get("num_cells_by_type")
    if not isinstance(cells, dict):
        raise BenchError(f"no module {top} in the Yosys statistics")
    for kind, count in cells.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise BenchError(f"cell count of {kind} is not a count: {count!r}")
    return cells


def count_flops(stat, top="loft_dsm"):
    """Flip-flops and latches of one module in a Yosys 'stat -json' report."""
    return sum(count for kind, count in module_cells(stat, top).items() if FLOP_TYPE.search(kind))


def flops_and_latches(stat, top="loft_logic"):
    """Flip-flops and, apart, latches of one module after synthesis."""
    cells = module_cells(stat, top)
    latches = sum(count for kind, count in cells.items() if LATCH_TYPE.search(kind))
    flops = sum(count for kind, count in cells.items()
                if FLOP_TYPE.search(kind) and not LATCH_TYPE.search(kind))
    return flops, latches


def read_stat(path):
    """A Yosys 'stat -json' report; a missing or unreadable file raises."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"no Yosys statistics {path.name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path.name} is not a JSON report: {error}") from error


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def spectrum_delta(word, length):
    """In-band power of nested over conventional, in dB, and both sequences."""
    nested = dsm.nested(word, length)
    conventional = dsm.conventional(word, length)
    ratio = dsm.inband_power(nested, F_REF, BAND) / dsm.inband_power(conventional, F_REF, BAND)
    return 10.0 * math.log10(ratio), nested, conventional


def binned_density(output, bins=120):
    freq, power = dsm.spectrum(output, F_REF)
    edges = np.geomspace(F_REF / len(output), F_REF / 2, bins + 1)
    index = np.digitize(freq, edges) - 1
    centre, density = [], []
    for k in range(bins):
        inside = index == k
        if inside.any() and power[inside].sum() > 0:
            centre.append(math.sqrt(edges[k] * edges[k + 1]))
            density.append(power[inside].sum() / (edges[k + 1] - edges[k]))
    return np.array(centre), 10 * np.log10(density)


def plot_spectra(path, word, nested, conventional):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for output, label in ((conventional, "conventional MASH 1-1-1, 20 bit"),
                          (nested, "nested 1-3, 6 + 14 bit")):
        freq, level = binned_density(output)
        axes.semilogx(freq, level, label=label, linewidth=1.2)
    axes.axvline(BAND, color="grey", linestyle=":", linewidth=1)
    axes.text(BAND * 1.08, axes.get_ylim()[0] + 5, "2 MHz", color="grey", fontsize=8)
    axes.set_xlabel("frequency (Hz), f_ref = 125 MHz")
    axes.set_ylabel("output PSD (dB/Hz)")
    axes.set_title(f"modulator output at X = {word}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def run(folder, plot=None):
    require_tools()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    failures = 0

    # modulator against the model over a full cycle
    target = compile_bench("dsm", folder)
    mismatch_total, worst_mean, cycle_lengths = 0, 0.0, []
    for word in WORDS:
        length = dsm.full_cycle(word, "nested")
        cycle_lengths.append(length)
        dump = folder / f"y_{word}.txt"
        text = simulate(target, folder, f"tb_dsm_{word}.log", f"+word={word}", f"+cycles={length}",
                        f"+full={length}", f"+out={dump}")
        failures += parse_results(text)[1]
        rtl = read_sequence(dump, length)
        mismatch_total += mismatches(rtl, dsm.nested(word, length))
        error = dsm.mean_error(rtl, word)
        worst_mean = max(worst_mean, abs(error))

    # ratio retiming and reset
    text = simulate(compile_bench("ratio", folder), folder, "tb_ratio.log")
    failures += parse_results(text)[1]
    margin = parse_value(text, "margin")

    text = simulate(compile_bench("reset", folder), folder, "tb_reset.log")
    failures += parse_results(text)[1]
    unknowns = parse_value(text, "unknowns")

    # calibration and supervision parts
    for part in PARTS:
        text = simulate(compile_bench(part, folder), folder, f"tb_{part}.log")
        checks, failed = parse_results(text)
        if failed:
            print(f"logic bench: tb_{part} failed {failed} of {checks} checks", file=sys.stderr)
        failures += failed

    # flip-flops
    command(["yosys", "-q", "-p",
             f"read_slang {ROOT / 'rtl/loft_dsm.sv'}; synth -top loft_dsm; "
             "check -assert; tee -q -o stat.json stat -json"], folder)
    flops = count_flops(read_stat(folder / "stat.json"))

    # whole logic, no latch and no error
    sources = " ".join(str(ROOT / path) for path in LOGIC)
    command(["yosys", "-q", "-p",
             f"read_slang {sources}; synth -top loft_logic; "
             "check -assert; tee -q -o logic_stat.json stat -json"], folder)
    logic_flops, latches = flops_and_latches(read_stat(folder / "logic_stat.json"))
    if latches:
        print(f"logic bench: loft_logic synthesises {latches} latches", file=sys.stderr)
    failures += latches

    # spectra over a whole number of cycles of both modulators
    length = math.lcm(max(cycle_lengths), *(dsm.full_cycle(word, "conventional") for word in WORDS))
    deltas = []
    for word in WORDS:
        delta, nested, conventional = spectrum_delta(word, length)
        deltas.append(delta)
        if plot and word == WORDS[0]:
            plot_spectra(plot, word, nested, conventional)

    figures["failures"]              = failures
    figures["reset_unknowns"]        = int(unknowns)
    figures["dsm_mismatches"]        = mismatch_total
    figures["dsm_mean_error"]        = worst_mean
    figures["dsm_flops"]             = flops
    figures["dsm_spectrum_delta_db"] = round(max(deltas), 3)
    figures["dsm_cycle_length"]      = max(cycle_lengths)
    figures["ratio_margin_ns"]       = round(margin, 3)
    figures["logic_flops"]           = logic_flops
    return figures


def main():
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--plot", help="write the spectrum figure to this PNG")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        figures = run(folder.resolve(), args.plot)
    except (BenchError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
