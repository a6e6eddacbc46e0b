# ---------------------------------------------------------------------------
# ring_post.py: ring tuning curves, band overlap and gain
# ---------------------------------------------------------------------------
"""Tuning and swing runs of the ring bench, the band figures and the curve plot.

Run with no argument after the ring deck (reads $SIGNOFF_DIR), or as
`python3 benches/ring_post.py --plot CSV PNG` to draw the tuning curves.
"""

import concurrent.futures
import csv
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import spicerun  # noqa: E402

BANDS = 16
POINTS = 5
SWING_POINTS = 4
SKIP = 0.5
VMID_SHARE = 0.47
WORKERS = 3
FULL_SWING = 0.4
DECAY = 0.9


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Waveform arithmetic
# ---------------------------------------------------------------------------
def rising_crossings(time, signal):
    """Times where signal crosses zero going up, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    share = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, signal, skip=SKIP):
    """Mean frequency over whole periods after the first `skip` of the run."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("waveform too short")
    start = time[0] + skip * (time[-1] - time[0])
    edges = rising_crossings(time, signal)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} rising crossings after start-up")
    return (edges.size - 1) / (edges[-1] - edges[0])


def late_swing(time, signal, periods=3):
    """Peak-to-peak of the last whole periods, and of as many ending at 60 % of the run."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = rising_crossings(time, signal)
    if edges.size < 2 * periods + 2:
        return 0.0, 0.0
    period = float(np.median(np.diff(edges)))
    end = time[-1]
    middle = time[0] + 0.6 * (time[-1] - time[0])
    late = signal[time >= end - periods * period]
    early = signal[(time >= middle - periods * period) & (time <= middle)]
    if late.size < 2 or early.size < 2:
        raise MeasureError("run too short for the swing windows")
    return float(np.ptp(late)), float(np.ptp(early))


def oscillates(time, signal, ring, min_swing=FULL_SWING, decay=DECAY):
    """True when the ring keeps full swing to the end of the run.

    signal is the divider-path buffer output, ring the ring's own differential
    node. Edges must run to the end, the buffer output over the last three
    periods must reach min_swing, and neither signal may have fallen below
    decay times its swing of three periods ending at 60 % of the run.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = rising_crossings(time, signal)
    start = time[0] + SKIP * (time[-1] - time[0])
    late_edges = edges[edges >= start]
    if late_edges.size < 4:
        return False
    period = (late_edges[-1] - late_edges[0]) / (late_edges.size - 1)
    if time[-1] - late_edges[-1] > 2 * period:
        return False
    buffer_late, buffer_early = late_swing(time, signal)
    ring_late, ring_early = late_swing(time, ring)
    return buffer_late >= min_swing and buffer_late >= decay * buffer_early and ring_late >= decay * ring_early


# ---------------------------------------------------------------------------
# Band figures
# ---------------------------------------------------------------------------
def curve(points):
    """(vctrl, f) pairs as two arrays sorted by vctrl; at least two points."""
    data = sorted((float(v), float(f)) for v, f in points)
    if len(data) < 2:
        raise MeasureError("a tuning curve needs two points or more")
    volts, freqs = (np.array(column) for column in zip(*data))
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise MeasureError("tuning curve holds non-finite values")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("two points share one vctrl")
    return volts, freqs


def mean_gain(points):
    volts, freqs = curve(points)
    return (freqs[-1] - freqs[0]) / (volts[-1] - volts[0])


def linearity_pct(points):
    """Worst local slope against the mean slope of one band, in percent."""
    volts, freqs = curve(points)
    mean = mean_gain(points)
    if mean == 0:
        raise MeasureError("tuning curve is flat")
    local = np.diff(freqs) / np.diff(volts)
    return 100 * float(np.max(np.abs(local - mean)) / abs(mean))


def overlap_pct(bands):
    """Smallest overlap of adjacent band codes, as a share of the wider span.

    bands maps a band code to its (vctrl, f) points. Which of two neighbours
    is the faster is read from the curves, not from the code.
    """
    codes = sorted(bands)
    if len(codes) < 2:
        raise MeasureError("overlap needs two bands or more")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError("band codes are not contiguous")
    worst = math.inf
    for lower, upper in zip(codes[:-1], codes[1:]):
        one = curve(bands[lower])[1]
        two = curve(bands[upper])[1]
        fast, slow = (one, two) if one.mean() > two.mean() else (two, one)
        shared = slow.max() - fast.min()
        if min(np.ptp(fast), np.ptp(slow)) <= 0:
            raise MeasureError(f"band {lower} or {upper} does not tune")
        span = max(np.ptp(fast), np.ptp(slow))
        worst = min(worst, 100 * shared / span)
    return worst


def value_at(points, volts_wanted):
    volts, freqs = curve(points)
    return float(np.interp(volts_wanted, volts, freqs))


# ---------------------------------------------------------------------------
# Safe-operating-area warnings
# ---------------------------------------------------------------------------
# ngspice prints one line for each exceeded check (the VBIC form, and the
# kit's PSP103 form when its SWSOA switch is set). A check prints at most
# maxwarns lines (5 by default) in each analysis, so the count is a lower
# bound of the points over the limit and any count above 0 fails.
SOA_LINE = re.compile(
    r"(?:Instance: \S+ Model: \S+ (?:Time: \S+ )?|OSDI\(debug\) \S+: PSP103VA: )"
    r"\|?(V[a-z]{2})\|?=(\S+) has exceeded (V[a-z]{2})_max=(\S+)")
LOG_END = "Simulation executed from .control section"
WARN_OPTION = re.compile(r"^\s*\.options?\b.*\bwarn\s*=\s*1\b", re.IGNORECASE | re.MULTILINE)


def soa_warnings(log):
    """Number of SOA warning lines in one complete ngspice batch log."""
    if LOG_END not in log or "Doing analysis at TEMP" not in log:
        raise MeasureError("ngspice log is missing, cut short or ran no analysis")
    count = 0
    for line in log.splitlines():
        if "exceeded" not in line:
            continue
        found = SOA_LINE.findall(line)
        if len(found) != line.count("exceeded"):
            raise MeasureError(f"unparsed warning line: {line.strip()}")
        for voltage, value, limit, maximum in found:
            if voltage.lower() != limit.lower():
                raise MeasureError(f"warning names two checks: {line.strip()}")
            try:
                float(value), float(maximum)
            except ValueError as error:
                raise MeasureError(f"garbled warning line: {line.strip()}") from error
        count += len(found)
    return count


def soa_count(folder, names):
    """SOA warnings over the named runs; each deck must set warn=1."""
    total = 0
    for name in names:
        deck, log = folder / f"{name}.sp", folder / f"{name}.log"
        if not deck.exists() or not log.exists():
            raise MeasureError(f"{deck} or its log is missing")
        text = deck.read_text()
        control = text.lower().find(".control")
        if not WARN_OPTION.search(text if control < 0 else text[:control]):
            raise MeasureError(f"{deck} does not set warn=1")
        total += soa_warnings(log.read_text())
    return total


# ---------------------------------------------------------------------------
# Bench files
# ---------------------------------------------------------------------------
def read_run(path, ring=False):
    """Time, differential output and mean vctrl of one wrdata file.

    With ring=True the ring's own differential node (fourth column) is
    returned as well.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from error
    if data.shape[0] < 10 or data.shape[1] < (4 if ring else 3):
        raise MeasureError(f"{path} holds no usable waveform")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds non-finite values")
    # ngspice repeats the last time point when the stop time falls between steps
    repeated = np.nonzero(np.diff(data[:, 0]) == 0)[0] + 1
    data = np.delete(data, repeated, axis=0)
    if ring:
        return data[:, 0], data[:, 1], float(np.mean(data[:, 2])), data[:, 3]
    return data[:, 0], data[:, 1], float(np.mean(data[:, 2]))


def tuning_point(path, stop):
    """vctrl and frequency of one tuning run, read as if the run ended at stop.

    A run stretched to serve as a swing check then gives the frequency of
    the same window as the other tuning runs.
    """
    time, signal, vctrl = read_run(path)
    if stop <= 0:
        raise MeasureError("tuning length must be positive")
    keep = time <= stop * (1 + 1e-9)
    return vctrl, frequency(time[keep], signal[keep])


def collect(folder, stop):
    bands = {}
    for band in range(BANDS):
        bands[band] = [tuning_point(folder / f"ring_b{band}_v{index}.data", stop) for index in range(POINTS)]
    return bands


def swing_file(folder, band, index, shared):
    if index in shared:
        return folder / f"ring_b{band}_v{shared[index]}.data"
    return folder / f"ring_full_b{band}_v{index}.data"


def full_range(folder, shared):
    """Swing judgement of every band at vctrl 0, the usable ends and vdd33.

    shared maps a swing point to the tuning point whose run judges it.
    Returns whether every run keeps full swing and the smallest late swing of
    the buffer output.
    """
    passed, smallest = [], math.inf
    for band in range(BANDS):
        for index in range(SWING_POINTS):
            time, signal, _, ring = read_run(swing_file(folder, band, index, shared), ring=True)
            passed.append(oscillates(time, signal, ring))
            smallest = min(smallest, late_swing(time, signal)[0])
    return all(passed), smallest


def write_csv(bands, path, supply):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz"])
        for band, points in sorted(bands.items()):
            for vctrl, freq in sorted(points):
                writer.writerow([band, f"{vctrl:.4f}", f"{freq / 1e9:.5f}"])
    summary = pathlib.Path(path).with_name("ring_bands.csv")
    with open(summary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fmin_ghz", "fmax_ghz", "fmid_ghz", "kvco_mhz_per_v", "linearity_pct"])
        for band, points in sorted(bands.items()):
            freqs = curve(points)[1]
            writer.writerow([band, f"{freqs.min() / 1e9:.4f}", f"{freqs.max() / 1e9:.4f}",
                             f"{value_at(points, VMID_SHARE * supply) / 1e9:.4f}",
                             f"{mean_gain(points) / 1e6:.1f}", f"{linearity_pct(points):.2f}"])


def read_csv(path):
    bands = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"]) * 1e9))
    if not bands:
        raise MeasureError(f"{path} holds no curves")
    return bands


def plot(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands = read_csv(csv_path)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for band, points in sorted(bands.items()):
        volts, freqs = curve(points)
        axes.plot(volts, freqs / 1e9, marker=".", linewidth=1, color=plt.cm.viridis(band / (BANDS - 1)))
        axes.annotate(str(band), (volts[-1], freqs[-1] / 1e9), fontsize=6, xytext=(3, -2),
                      textcoords="offset points")
    axes.axhspan(2.4, 3.2, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning curves, band code at the right end", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


# ---------------------------------------------------------------------------
# Tuning and swing runs
# ---------------------------------------------------------------------------
PLAN_HEAD = """
.control
set num_threads=1
set wr_singlescale
option method=trap
let supply = {supply}

* Each band's top frequency is guessed from the corner's vdd33 (3.5, 4.7 and
* 6.0 GHz for band 0 at slow, tt and fast) and kept above the measured one,
* so every tuning run has at least 50 steps a cycle.
foreach b {bands}
  let fguess = 6.0e9*(1 - 1.27*(3.465 - supply))/(1 + 0.07*$b)
  let tstep = 1/(50*fguess)
  let tcoarse = 1/(12.5*fguess)
  set tstep = "$&tstep"
  set tcoarse = "$&tcoarse"
"""

TUNING_RUNS = """
* {label}
  foreach k {points}
    let vcv = 0.8 + $k*(supply - 1.7)/4
    set vcv = "$&vcv"
    alterparam vc = $vcv
    alterparam band = $b
    reset
    tran $tstep {stop} 0 $tstep
    let vdiff = v(ckp) - v(ckn)
    let vring = v(xring.s1p) - v(xring.s1n)
    wrdata ring_b{{$b}}_v{{$k}}.data vdiff v(vctrl) vring
    destroy all
  end
"""

SWING_RUNS = """
* swing alone, 12.5 steps a cycle
  foreach k {points}
    let vcv = 0
    if $k = 1
      let vcv = 0.8
    end
    if $k = 2
      let vcv = supply - 0.9
    end
    if $k = 3
      let vcv = supply
    end
    set vcv = "$&vcv"
    alterparam vc = $vcv
    alterparam band = $b
    reset
    tran $tcoarse {stop} 0 $tcoarse
    let vdiff = v(ckp) - v(ckn)
    let vring = v(xring.s1p) - v(xring.s1n)
    wrdata ring_full_b{{$b}}_v{{$k}}.data vdiff v(vctrl) vring
    destroy all
  end
"""

PLAN_TAIL = """end
.endc
.end
"""

# Swing points 1 and 2 (vctrl 0.8 V and vdd33 - 0.9 V) sit at the first and
# last tuning points.
SHARED_POINTS = {1: 0, 2: POINTS - 1}
SWING_STOP = "20n"
LONG_TUNING_NS = 16


def tuning_stop(supply):
    """Length of a tuning run: 8 ns, or 16 ns at the slow corner."""
    if supply < 3.2:
        return "16n"
    return "8n"


def shared_points(stop):
    """Swing points judged in the tuning run at the same vctrl, by tuning length.

    A tuning run of 16 ns is stretched to 20 ns and serves as the swing check
    too, which at slow costs 26.7 s of CPU against 21.9 + 10.1 s for the two
    runs. An 8 ns tuning run stretched to 20 ns would cost 31.3 s against
    14.2 + 11.6 s, so at tt and fast the runs stay apart.
    """
    return dict(SHARED_POINTS) if 1e9 * seconds(stop) >= LONG_TUNING_NS else {}


def seconds(stop):
    """A run length written for ngspice in ns ("16n") as seconds."""
    if not stop.endswith("n"):
        raise MeasureError(f"run length {stop} is not in ns")
    return float(stop[:-1]) * 1e-9


def run_plan(supply, bands):
    """Control section of one batch: tuning and swing runs of the given bands."""
    stop = tuning_stop(supply)
    shared = shared_points(stop)
    stretched = sorted(shared.values())
    tuning = [k for k in range(POINTS) if k not in stretched]
    swing = [k for k in range(SWING_POINTS) if k not in shared]
    text = PLAN_HEAD.format(supply=supply, bands=" ".join(map(str, bands)))
    text += TUNING_RUNS.format(label="tuning points", points=" ".join(map(str, tuning)), stop=stop)
    if stretched:
        text += TUNING_RUNS.format(label="tuning points that also serve as swing checks",
                                   points=" ".join(map(str, stretched)), stop=SWING_STOP)
    text += SWING_RUNS.format(points=" ".join(map(str, swing)), stop=SWING_STOP)
    return text + PLAN_TAIL


def circuit(folder):
    """The bench deck as signoff wrote it, up to its control section."""
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.strip().lower().startswith(".control"):
            return "\n".join(lines) + "\n"
        lines.append(line)
    raise MeasureError(f"no control section in {folder / 'run.sp'}")


def batch_name(index):
    return f"ring_batch{index}"


def run_bands(folder, supply):
    """Every band's tuning and swing runs, in WORKERS ngspice batches at once.

    The runs start from the free operating point of each band and vctrl; the
    kick in the deck starts the ring. Swing is judged on 20 ns runs at 12.5
    steps a cycle, which read band 0's late swing at tt within 0.3 % of 25
    steps. Tuning runs read the frequency over their second half. At tt every
    one of the 80 reads from 4 to 8 ns lies within 0.09 % of the read from 8
    to 16 ns (10 to 20 ns at the usable ends). At slow the ring can take 8 ns
    to settle from the kick, so the runs keep 16 ns there. The runs at the
    usable ends last 20 ns there and are judged for swing as well, while
    their frequency is still read from 8 to 16 ns.
    """
    text = circuit(folder)
    batches = [list(range(worker, BANDS, WORKERS)) for worker in range(WORKERS)]
    decks = [(text + run_plan(supply, bands), batch_name(index)) for index, bands in enumerate(batches)]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for result in pool.map(lambda job: spicerun.run(job[0], job[1], folder), decks):
            del result


def main(argv):
    if len(argv) == 4 and argv[1] == "--plot":
        plot(argv[2], argv[3])
        return 0
    if len(argv) > 2 or (len(argv) == 2 and argv[1] != "--no-run"):
        raise SystemExit("usage: ring_post.py [--no-run | --plot CSV PNG]")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.environ.get("SIGNOFF_VDD33"):
        raise MeasureError("SIGNOFF_VDD33 is not set")
    supply = float(os.environ["SIGNOFF_VDD33"])
    if "--no-run" not in argv:
        try:
            run_bands(folder, supply)
        except spicerun.SpiceError as error:
            raise MeasureError(str(error)) from error
    stop = tuning_stop(supply)
    bands = collect(folder, seconds(stop))
    full, smallest = full_range(folder, shared_points(stop))
    warnings = soa_count(folder, ["run"] + [batch_name(index) for index in range(WORKERS)])
    write_csv(bands, folder / "ring_curves.csv", supply)
    slowest, fastest = bands[BANDS - 1], bands[0]
    figures = {
        "fmin_ghz": curve(slowest)[1].min() / 1e9,
        "fmax_ghz": curve(fastest)[1].max() / 1e9,
        "overlap_pct": overlap_pct(bands),
        "kvco_top_mhz_per_v": mean_gain(fastest) / 1e6,
        "kvco_bottom_mhz_per_v": mean_gain(slowest) / 1e6,
        "linearity_pct": max(linearity_pct(points) for points in bands.values()),
        "runs_full_range": 1 if full else 0,
        "swing_min_mv": 1000 * smallest,
        "soa_warnings": warnings,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        sys.exit(1)
