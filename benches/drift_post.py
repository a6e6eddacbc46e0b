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
BAND = 7
BANDS = 16
VMID_SHARE = 0.47
WORKERS = 3

# The loop's bands are the ones whose vmid frequency at the corner's own
# temperature and supply lies nearest N f_ref, as the band search keeps them.
REFERENCE = 125e6
LOOP_RATIOS = (24, 25)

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


def nearest_band(frequencies, target):
    """Band whose vmid frequency lies nearest the target, as the band search ends."""
    if not frequencies or target <= 0:
        raise MeasureError("band choice needs vmid frequencies and a positive target")
    if any(value <= 0 for value in frequencies.values()):
        raise MeasureError("band choice needs positive vmid frequencies")
    return min(frequencies, key=lambda band: (abs(frequencies[band] - target), band))


def chosen_bands(frequencies):
    """Band that the loop keeps for each N of LOOP_RATIOS."""
    return {ratio: nearest_band(frequencies, ratio * REFERENCE) for ratio in LOOP_RATIOS}


def loop_bands(frequencies):
    """Band 7 and every band that the loop keeps for N of 24 to 25."""
    return sorted(set(chosen_bands(frequencies).values()) | {BAND})


def neighbours(band):
    return [other for other in (band - 1, band + 1) if 0 <= other < BANDS]


def prefix(band):
    """File stem prefix of a band's runs; band 7 keeps the bench's first names."""
    return "drift" if band == BAND else f"drift_b{band}"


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
def selection_plan(nominal):
    """vmid runs of every band at the corner's own temperature and supply."""
    hot_cold = corner_temperature(nominal)
    return [(f"drift_select{band}", hot_cold, nominal, VMID_SHARE * nominal, band) for band in range(BANDS)]


def band_plan(nominal, band):
    """Grid and neighbour runs of one band.

    The band runs at vctrl 0.8 V, vmid and vdd33 - 0.9 V at both supply limits
    and three temperatures, where vmid is 0.47 of the supply as the preset
    ladder gives it. The neighbours run at vmid at the corner temperature.
    """
    hot_cold = corner_temperature(nominal)
    runs = []
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            for point, vctrl in zip(POINTS, (0.8, VMID_SHARE * supply, supply - 0.9)):
                runs.append((f"{prefix(band)}_t{temperature}_s{supply}_{point}", temperature, supply, vctrl, band))
    for supply in SUPPLIES:
        for other in neighbours(band):
            runs.append((f"{prefix(band)}_band{other}_s{supply}", hot_cold, supply, VMID_SHARE * supply, other))
    return runs


def plan(nominal):
    """(file stem, temperature, supply, vctrl, band) of band 7's runs at a corner.

    The shares run at the corner's own vmid: over temperature at its supply,
    over supply at its temperature. Runs already in the grid are not repeated.
    """
    hot_cold = corner_temperature(nominal)
    runs = band_plan(nominal, BAND)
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


def run_batches(folder, runs, stop, name):
    text = circuit(folder)
    decks = [(text + batch(runs[worker::WORKERS], stop), f"{name}{worker}")
             for worker in range(WORKERS) if runs[worker::WORKERS]]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda job: spicerun.run(job[0], job[1], folder), decks))


def run_all(folder, nominal):
    """Band 7 and the band choice first, then the grids of the loop's bands."""
    stop = SLOW_STOP if corner_temperature(nominal) == 125 else STOP
    run_batches(folder, plan(nominal) + selection_plan(nominal), stop, "drift_batch")
    extra = [run for band in loop_bands(select(folder, nominal)) if band != BAND
             for run in band_plan(nominal, band)]
    if extra:
        run_batches(folder, extra, stop, "drift_bands")


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def measure(folder, name):
    time, signal, _ = read_run(folder / name)
    return frequency(time, signal)


def select(folder, nominal):
    """vmid frequency of every band at the corner, from the selection runs."""
    return {band: measure(folder, f"{stem}.data") for stem, _, _, _, band in selection_plan(nominal)}


def judge_band(folder, nominal, band, reference=None):
    """Span left, step, temperature share and margin of one band.

    Step and margin are shares of the reference, by default the band's vmid
    frequency at the corner temperature and the supply limit nearer nominal.
    """
    hot_cold = corner_temperature(nominal)
    key = min(SUPPLIES, key=lambda supply: abs(supply - nominal))
    edges = {}
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            edges[(temperature, supply)] = tuple(
                measure(folder, f"{prefix(band)}_t{temperature}_s{supply}_{point}.data") for point in POINTS)
    steps = []
    for supply in SUPPLIES:
        mid = edges[(hot_cold, supply)][1]
        steps.append(band_step(mid, [measure(folder, f"{prefix(band)}_band{other}_s{supply}.data")
                                     for other in neighbours(band)]))
    step = max(steps)
    at_corner = reference if reference else edges[(hot_cold, key)][1]
    left = span_left(edges, step)
    worst = margin(edges, step, at_corner)
    return {
        "span_left_pct": left,
        "step_pct": 100 * step / at_corner,
        "temperature_share_pct": spread_pct([edges[(t, key)][1] for t in TEMPERATURES], at_corner),
        "drift_pct": left - worst,
        "margin_pct": worst,
    }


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

    # Band 7 with the shares of temperature and supply
    by_temperature = None
    if abs(nominal - 3.3) < 0.01:
        by_temperature = [measure(folder, f"drift_share_t{t}_s{nominal:g}.data") for t in TEMPERATURES]
        at_corner = by_temperature[TEMPERATURES.index(hot_cold)]
        by_supply = [at_corner]
    else:
        key = min(SUPPLIES, key=lambda supply: abs(supply - nominal))
        at_corner = measure(folder, f"drift_t{hot_cold}_s{key}_mid.data")
        by_supply = []
    by_supply += [measure(folder, f"drift_share_t{hot_cold}_s{supply}.data") for supply in SUPPLIES]
    judged = {BAND: judge_band(folder, nominal, BAND, at_corner)}
    if by_temperature:
        judged[BAND]["temperature_share_pct"] = spread_pct(by_temperature, at_corner)

    # The loop's bands at N of 24 and 25
    vmid = select(folder, nominal)
    chosen = chosen_bands(vmid)
    for band in loop_bands(vmid):
        if band not in judged:
            judged[band] = judge_band(folder, nominal, band)

    figures = {
        "span_left_pct": judged[BAND]["span_left_pct"],
        "step_pct": judged[BAND]["step_pct"],
        "temperature_share_pct": judged[BAND]["temperature_share_pct"],
        "supply_share_pct": spread_pct(by_supply, at_corner),
        "drift_pct": judged[BAND]["drift_pct"],
    }
    for ratio, band in chosen.items():
        figures[f"band_n{ratio}"] = band
    for band, values in sorted(judged.items()):
        for name in ("margin_pct", "drift_pct", "temperature_share_pct"):
            figures[f"band{band}_{name}"] = values[name]
    figures["margin_pct"] = min(values["margin_pct"] for values in judged.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"drift_post: {error}", file=sys.stderr)
        sys.exit(1)
