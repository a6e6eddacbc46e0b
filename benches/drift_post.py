# ---------------------------------------------------------------------------
# drift_post.py: ring drift against the span left after band search
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from ring_post import MeasureError, circuit, frequency, read_run  # noqa: E402

TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.135, 3.465)
POINTS = ("low", "mid", "high")
NEIGHBOURS = (6, 8)
BAND = 7
VMID_SHARE = 0.47
WORKERS = 3

# Band 7 sits mid-plan (2.3 to 2.7 GHz at tt, up to 3.1 GHz at fast). The
# step is 1/50 of a 3.5 GHz period, and frequency() reads the second half of
# each run. Runs last 7 ns, which at tt moves every figure by 0.025 or less
# against 16 ns runs. At slow the ring can take 8 ns to settle from the kick,
# so the runs keep 16 ns there.
TIME_STEP = 1 / (50 * 3.5e9)
STOP = "7n"
SLOW_STOP = "16n"


# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------
def band_step(mid, neighbours):
    """Larger frequency step from the band to either neighbour at vmid."""
    if not neighbours:
        raise MeasureError("no neighbouring band")
    return max(abs(mid - other) for other in neighbours)


def span_left(edges, step):
    """Room on the tighter side of vmid once the band search has ended.

    edges maps a condition to its (low, mid, high) frequencies. The search
    keeps the band whose vmid frequency is nearer the target, so the lock
    point can sit half a step from mid. The result is the smallest room over
    the calibration conditions, as a share of that condition's mid.
    """
    worst = None
    for condition, (low, mid, high) in edges.items():
        if not low < mid < high:
            raise MeasureError(f"band does not tune upwards across the usable range at {condition}")
        room = (min(high - mid, mid - low) - step / 2) / mid
        worst = room if worst is None else min(worst, room)
    if worst is None:
        raise MeasureError("no calibration condition")
    return 100 * worst


def margin(edges, step, reference):
    """Smallest room left after calibration at one condition and operation at another.

    Every pair of conditions is taken, both ways and with itself, so the lock
    point set at one supply and temperature must stay inside the usable range
    at every other.
    """
    if reference <= 0:
        raise MeasureError("reference frequency must be positive")
    worst = None
    for calibration, (_, mid, _) in edges.items():
        for operation, (low, _, high) in edges.items():
            up = high - (mid + step / 2)
            down = (mid - step / 2) - low
            room = min(up, down)
            worst = room if worst is None else min(worst, room)
    if worst is None:
        raise MeasureError("no condition")
    return 100 * worst / reference


def spread_pct(frequencies, reference):
    """Full spread of frequencies at one vctrl, as a share of the reference."""
    if len(frequencies) < 2 or reference <= 0:
        raise MeasureError("a spread needs two runs or more and a positive reference")
    return 100 * (max(frequencies) - min(frequencies)) / reference


def corner_temperature(supply):
    """The corner's own temperature, from its vdd33 as the locked corners set them."""
    if abs(supply - 3.3) < 0.01:
        return 27
    if abs(supply - 3.135) < 0.01:
        return 125
    if abs(supply - 3.465) < 0.01:
        return -40
    raise MeasureError(f"vdd33 {supply} is no corner's")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def plan(nominal):
    """(file stem, temperature, supply, vctrl, band) of every run at a corner.

    Band 7 runs at vctrl 0.8 V, vmid and vdd33 - 0.9 V at both supply limits
    and three temperatures, where vmid is 0.47 of the supply as the preset
    ladder gives it. The neighbours run at vmid at the corner temperature.
    The shares run at the corner's own vmid: over temperature at its supply,
    over supply at its temperature. Runs already in the grid are not repeated.
    """
    hot_cold = corner_temperature(nominal)
    runs = []
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            for point, vctrl in zip(POINTS, (0.8, VMID_SHARE * supply, supply - 0.9)):
                runs.append((f"drift_t{temperature}_s{supply}_{point}", temperature, supply, vctrl, BAND))
    for supply in SUPPLIES:
        for band in NEIGHBOURS:
            runs.append((f"drift_band{band}_s{supply}", hot_cold, supply, VMID_SHARE * supply, band))
    if abs(nominal - 3.3) < 0.01:
        for temperature in TEMPERATURES:
            runs.append((f"drift_share_t{temperature}_s{nominal:g}", temperature, nominal,
                         VMID_SHARE * nominal, BAND))
    for supply in SUPPLIES:
        runs.append((f"drift_share_t{hot_cold}_s{supply}", hot_cold, supply, VMID_SHARE * nominal, BAND))
    return runs


def batch(runs, stop=STOP):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "option method=trap"]
    for stem, temperature, supply, vctrl, band in runs:
        lines += [f"alterparam supply = {supply}", f"alterparam vc = {vctrl:.6f}", f"alterparam band = {band}",
                  "reset", f"option temp = {temperature}",
                  f"tran {TIME_STEP:.6e} {stop} 0 {TIME_STEP:.6e}",
                  "let vdiff = v(ckp) - v(ckn)", f"wrdata {stem}.data vdiff v(vctrl)", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_all(folder, nominal):
    text = circuit(folder)
    runs = plan(nominal)
    stop = SLOW_STOP if corner_temperature(nominal) == 125 else STOP
    decks = [(text + batch(runs[worker::WORKERS], stop), f"drift_batch{worker}") for worker in range(WORKERS)]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda job: spicerun.run(job[0], job[1], folder), decks))


# ---------------------------------------------------------------------------
# Bench files
# ---------------------------------------------------------------------------
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD33"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    nominal = float(os.environ["SIGNOFF_VDD33"])
    hot_cold = corner_temperature(nominal)
    if "--no-run" not in sys.argv:
        try:
            run_all(folder, nominal)
        except spicerun.SpiceError as error:
            raise MeasureError(str(error)) from error

    def measure(name):
        time, signal, _ = read_run(folder / name)
        return frequency(time, signal)

    edges = {}
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            edges[(temperature, supply)] = tuple(
                measure(f"drift_t{temperature}_s{supply}_{point}.data") for point in POINTS)
    steps = []
    for supply in SUPPLIES:
        mid = edges[(hot_cold, supply)][1]
        steps.append(band_step(mid, [measure(f"drift_band{band}_s{supply}.data") for band in NEIGHBOURS]))
    step = max(steps)

    typical = abs(nominal - 3.3) < 0.01
    if typical:
        by_temperature = [measure(f"drift_share_t{t}_s{nominal:g}.data") for t in TEMPERATURES]
        at_corner = by_temperature[TEMPERATURES.index(hot_cold)]
        by_supply = [at_corner]
    else:
        key = min(SUPPLIES, key=lambda supply: abs(supply - nominal))
        by_temperature = [edges[(t, key)][1] for t in TEMPERATURES]
        at_corner = edges[(hot_cold, key)][1]
        by_supply = []
    by_supply += [measure(f"drift_share_t{hot_cold}_s{supply}.data") for supply in SUPPLIES]

    left = span_left(edges, step)
    worst = margin(edges, step, at_corner)

    figures = {
        "span_left_pct": left,
        "step_pct": 100 * step / at_corner,
        "temperature_share_pct": spread_pct(by_temperature, at_corner),
        "supply_share_pct": spread_pct(by_supply, at_corner),
        "drift_pct": left - worst,
        "margin_pct": worst,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"drift_post: {error}", file=sys.stderr)
        sys.exit(1)
