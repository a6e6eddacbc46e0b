# ---------------------------------------------------------------------------
# blocks.py: block measurements that the loop model is fitted to
# ---------------------------------------------------------------------------
"""Figures of the ring, pump, filter, preset and divider from their runs.

Each function takes plain arrays from one ngspice run and raises
MeasureError when the run does not hold what the figure needs.
"""

import bisect
import dataclasses
import math
import pathlib

import numpy as np
from scipy import optimize

from model.filter import LoopFilter


class MeasureError(ValueError):
    pass


class NoOscillation(MeasureError):
    """The ring does not run with a real swing to the end of its run."""


def _record(time, *signals, least=3):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < least:
        raise MeasureError(f"record holds fewer than {least} samples")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasureError("record columns differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("record holds a value that is not finite")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("record time does not rise")
    return (time, *arrays)


def read_table(path, columns):
    """Rows of a wrdata file with a header line, as a 2-D array."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 1 or data.shape[1] != columns:
        raise MeasureError(f"{path} does not hold rows of {columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data


# ---------------------------------------------------------------------------
# Edges and ring frequency
# ---------------------------------------------------------------------------
def rising_edges(time, signal, level=0.0):
    """Times at which signal rises through level, interpolated."""
    time, signal = _record(time, signal, least=2)
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# A ring whose swing over the last third of the window falls below this share
# of the first third is decaying, not oscillating. The swing limit is the
# ring bench's own for a ring that runs.
DECAY_LIMIT = 0.7
MIN_SWING   = 0.1
MIN_EDGES   = 6


def ring_frequency(time, swing, start, min_swing=MIN_SWING):
    """Mean frequency of the differential ring output after start (Hz).

    The window must hold full swing at both ends, so a ring that dies out
    within the run is caught even though it still crosses zero.
    """
    time, swing = _record(time, swing)
    keep = time >= start
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"no samples after {start * 1e9:.2f} ns")
    window_time, window = time[keep], swing[keep]
    third = (window_time[-1] - window_time[0]) / 3
    first = window[window_time <= window_time[0] + third]
    last = window[window_time >= window_time[-1] - third]
    if np.ptp(first) < min_swing or np.ptp(last) < min_swing:
        raise NoOscillation(f"swing {np.ptp(first):.3f} V then {np.ptp(last):.3f} V, below {min_swing} V")
    if np.ptp(last) < DECAY_LIMIT * np.ptp(first):
        raise NoOscillation(f"swing decays from {np.ptp(first):.3f} V to {np.ptp(last):.3f} V")
    edges = rising_edges(window_time, window)
    if edges.size < MIN_EDGES:
        raise NoOscillation(f"only {edges.size} rising edges after {start * 1e9:.2f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def swing(time, signal, start):
    """Smallest peak-to-peak swing of the thirds of the window after start (V)."""
    time, signal = _record(time, signal)
    keep = time >= start
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"no samples after {start * 1e9:.2f} ns")
    window_time, window = time[keep], signal[keep]
    edges = np.linspace(window_time[0], window_time[-1], 4)
    return float(min(np.ptp(window[(window_time >= a) & (window_time <= b)]) for a, b in zip(edges, edges[1:])))


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------
def cycle_charges(time, current, first_edge, period, cycles):
    """Charge of each reference cycle, over a period centred on its edge (C)."""
    time, current = _record(time, current)
    if period <= 0 or cycles < 1:
        raise MeasureError("period and cycle count must be positive")
    charges = []
    for cycle in range(cycles):
        centre = first_edge + cycle * period
        start, stop = centre - period / 2, centre + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"cycle {cycle} lies outside the record")
        grid = np.linspace(start, stop, 4001)
        values = np.interp(grid, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    return np.array(charges)


def unit_current(code_a, current_a, code_b, current_b):
    """Pump current per code step from static currents at two codes (A)."""
    if code_a == code_b:
        raise MeasureError("the two codes must differ")
    unit = (current_b - current_a) / (code_b - code_a)
    if not math.isfinite(unit) or unit <= 0:
        raise MeasureError(f"pump current does not rise with its code ({unit:.3g} A a step)")
    return unit


@dataclasses.dataclass(frozen=True)
class PumpLaw:
    """Charge per reference cycle against phase error at one pump code.

    Phase error is the divider edge less the reference edge, so a late
    divider gives UP and a positive charge into the filter. The law at
    another code adds (code - self.code) unit Ir per second of error.
    """

    code: int
    errors: tuple
    charges: tuple
    unit: float

    def __post_init__(self):
        errors = np.asarray(self.errors, dtype=float)
        charges = np.asarray(self.charges, dtype=float)
        if errors.ndim != 1 or errors.size < 3 or charges.shape != errors.shape:
            raise MeasureError("pump law needs at least three (error, charge) points")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise MeasureError("pump law holds a value that is not finite")
        if np.any(np.diff(errors) <= 0):
            raise MeasureError("pump law errors must rise")
        if not (self.unit > 0 and math.isfinite(self.unit)):
            raise MeasureError("pump unit current must be positive")
        # The loop model asks for the slope at every step, so it is fitted once.
        slope = float(np.polyfit(errors, charges, 1)[0])
        if slope <= 0:
            raise MeasureError("pump charge falls as the divider edge comes later")
        object.__setattr__(self, "errors", tuple(errors.tolist()))
        object.__setattr__(self, "charges", tuple(charges.tolist()))
        object.__setattr__(self, "_slope", slope)

    @property
    def slope(self):
        """Least-squares mean slope of charge against error (A)."""
        return self._slope

    def current(self, code):
        """Mean pump current at a code (A)."""
        return self.slope + (code - self.code) * self.unit

    def residual(self, error):
        """Charge beyond current times error, held at the ends of the table (C)."""
        errors, charges = self.errors, self.charges
        error = min(max(error, errors[0]), errors[-1])
        k = min(max(bisect.bisect_right(errors, error) - 1, 0), len(errors) - 2)
        fraction = (error - errors[k]) / (errors[k + 1] - errors[k])
        charge = charges[k] + fraction * (charges[k + 1] - charges[k])
        return charge - self.slope * error

    def charge(self, code, error):
        return self.current(code) * error + self.residual(error)

    def local_gain(self):
        """Worst incremental gain across the table against the mean slope."""
        gains = np.diff(self.charges) / np.diff(self.errors)
        return float(np.max(np.abs(gains / self.slope - 1)))


# ---------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------
def fit_filter(frequency, v_cpout, v_c1node, v_vctrl, start=None):
    """R1, C1, C2, R3 and C3 from the node voltages for a 1 A pump current.

    v_* are complex. C3 includes whatever loads vctrl in the run.
    """
    frequency = np.asarray(frequency, dtype=float)
    nodes = [np.asarray(v, dtype=complex) for v in (v_cpout, v_c1node, v_vctrl)]
    if frequency.ndim != 1 or frequency.size < 10 or any(v.shape != frequency.shape for v in nodes):
        raise MeasureError("filter response needs at least ten points in equal columns")
    if not all(np.all(np.isfinite(v)) for v in nodes) or np.any(frequency <= 0):
        raise MeasureError("filter response holds a value that is not finite")
    v_cp, v_c1, v_vc = nodes
    s = 2j * np.pi * frequency
    guess = np.log(np.array(start or (10e3, 48e-12, 1.5e-12, 20e3, 0.3e-12)))

    def predicted(values):
        r1, c1, c2, r3, c3 = np.exp(values)
        network = LoopFilter(r1, c1, c2, r3, c3)
        z_in = 1 / network.admittance(s)
        return z_in, z_in / (1 + s * r1 * c1), z_in / (1 + s * r3 * c3)

    def misfit(values):
        out = []
        for model, measured in zip(predicted(values), (v_cp, v_c1, v_vc)):
            ratio = np.log(model / measured)
            out.extend([ratio.real, ratio.imag])
        return np.concatenate(out)

    result = optimize.least_squares(misfit, guess, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(misfit(result.x))))
    if not result.success or worst > 0.05:
        raise MeasureError(f"filter fit misses the response by {worst:.3f} (log ratio)")
    r1, c1, c2, r3, c3 = np.exp(result.x)
    return LoopFilter(float(r1), float(c1), float(c2), float(r3), float(c3)), worst


# ---------------------------------------------------------------------------
# Preset
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class PresetSource:
    """Ladder taps (V) and the preset's source resistances (ohm).

    The selected tap reaches both filter nodes through its own switch
    (r_switch) from a common point, which the ladder feeds through r_ladder.
    """

    taps: tuple
    r_ladder: float
    r_switch: float

    def __post_init__(self):
        if len(self.taps) != 3 or not all(math.isfinite(v) for v in self.taps):
            raise MeasureError("preset needs three finite taps")
        if not (self.taps[0] < self.taps[1] < self.taps[2]):
            raise MeasureError(f"preset taps {self.taps} do not rise from vlo to vhi")
        if not (self.r_ladder > 0 and self.r_switch > 0):
            raise MeasureError("preset resistances must be positive")


def preset_resistance(open_cpout, open_c1node, loaded_cpout, loaded_c1node, test_current):
    """Ladder and switch resistance from a test current into c1node alone.

    cpout carries no current, so it shows the common point of the two
    switches.
    """
    if test_current <= 0:
        raise MeasureError("test current must be positive")
    r_ladder = (loaded_cpout - open_cpout) / test_current
    r_switch = (loaded_c1node - loaded_cpout) / test_current
    if not (r_ladder > 0 and r_switch > 0):
        raise MeasureError(f"preset resistances {r_ladder:.4g} and {r_switch:.4g} ohm are not positive")
    return r_ladder, r_switch


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------
def divider_delay(time, swing, divided, start, level, ratio=16):
    """Ring edge to div_clk edge (s), from the last ring edge before each div_clk edge.

    Every pair of div_clk edges after start must hold exactly ratio ring edges.
    """
    time, swing, divided = _record(time, swing, divided)
    ring = rising_edges(time, swing)
    divider = rising_edges(time, divided, level)
    divider = divider[divider >= start]
    if divider.size < 2:
        raise MeasureError(f"fewer than two div_clk edges after {start * 1e9:.2f} ns")
    delays = []
    for edge in divider:
        before = ring[ring < edge]
        if before.size == 0:
            raise MeasureError("div_clk edge before any ring edge")
        delays.append(edge - before[-1])
    counts = np.diff(np.searchsorted(ring, divider))
    if np.any(counts != ratio):
        raise MeasureError(f"div_clk periods hold {counts.tolist()} ring edges, not {ratio}")
    return float(np.mean(delays))
