# ---------------------------------------------------------------------------
# ring_post.py: ring tuning curves, band overlap and gain
# ---------------------------------------------------------------------------
"""Frequencies of the ring bench runs, the band figures and the curve plot.

Run with no argument after the ring deck (reads $SIGNOFF_DIR), or as
`python3 benches/ring_post.py --plot CSV PNG` to draw the tuning curves.
"""

import csv
import math
import os
import pathlib
import sys

import numpy as np

BANDS = 16
POINTS = 5
SKIP = 1 / 3
VMID_SHARE = 0.47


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


def oscillates(time, signal, skip=SKIP, min_swing=0.1):
    """True when the run keeps crossing zero with a real swing to its end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = rising_crossings(time, signal)
    start = time[0] + skip * (time[-1] - time[0])
    tail = signal[time >= time[0] + (1 - skip) * (time[-1] - time[0])]
    late = edges[edges >= start]
    if late.size < 4 or np.ptp(tail) < min_swing:
        return False
    period = (late[-1] - late[0]) / (late.size - 1)
    return time[-1] - late[-1] < 2 * period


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
# Bench files
# ---------------------------------------------------------------------------
def read_run(path):
    """Time, differential output and mean vctrl of one wrdata file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from error
    if data.shape[0] < 10 or data.shape[1] < 3:
        raise MeasureError(f"{path} holds no usable waveform")
    return data[:, 0], data[:, 1], float(np.mean(data[:, 2]))


def collect(folder):
    bands = {}
    for band in range(BANDS):
        points = []
        for index in range(POINTS):
            time, signal, vctrl = read_run(folder / f"ring_b{band}_v{index}.data")
            points.append((vctrl, frequency(time, signal)))
        bands[band] = points
    return bands


def full_range(folder):
    results = []
    for band in (0, BANDS - 1):
        for index in (0, 1):
            time, signal, _ = read_run(folder / f"ring_full_b{band}_v{index}.data")
            results.append(oscillates(time, signal))
    return all(results)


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


def main(argv):
    if len(argv) == 4 and argv[1] == "--plot":
        plot(argv[2], argv[3])
        return 0
    if len(argv) != 1:
        raise SystemExit("usage: ring_post.py [--plot CSV PNG]")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.environ.get("SIGNOFF_VDD33"):
        raise MeasureError("SIGNOFF_VDD33 is not set")
    supply = float(os.environ["SIGNOFF_VDD33"])
    bands = collect(folder)
    write_csv(bands, folder / "ring_curves.csv", supply)
    slowest, fastest = bands[BANDS - 1], bands[0]
    figures = {
        "fmin_ghz": curve(slowest)[1].min() / 1e9,
        "fmax_ghz": curve(fastest)[1].max() / 1e9,
        "overlap_pct": overlap_pct(bands),
        "kvco_top_mhz_per_v": mean_gain(fastest) / 1e6,
        "kvco_bottom_mhz_per_v": mean_gain(slowest) / 1e6,
        "linearity_pct": max(linearity_pct(points) for points in bands.values()),
        "runs_full_range": 1 if full_range(folder) else 0,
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
