# ---------------------------------------------------------------------------
# pll_sim.py: behavioural time-domain simulator of the loop
# ---------------------------------------------------------------------------
"""Event-driven simulation of PFD, pump, filter, ring and divider.

The filter moves exactly between events, because the pump current is constant
there.  The ring phase is the trapezoidal integral of the tuning curve over a
fixed grid with the events inserted.  Times are in seconds and the ring phase
is in ring cycles.  The phase error of reference cycle k is
t_div[k] - t_ref[k], positive when the divider edge is late.
"""

import bisect
import dataclasses
import math

import numpy as np
from scipy import special

from model import dsm

# ---------------------------------------------------------------------------
# Lock rule (LOFT architecture, section 10)
# ---------------------------------------------------------------------------
LOCK_WINDOW          = 0.5e-6
LOCK_PPM             = 100.0
LOCK_AVERAGE_CYCLES  = 16
LOCK_PHASE_LIMIT     = 100e-12


class TuningCurve:
    """Ring frequency against v(vctrl) for one band (bench ring).

    Outside the table the frequency holds its end value.
    """

    def __init__(self, voltage, frequency):
        voltage = np.asarray(voltage, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if voltage.ndim != 1 or voltage.shape != frequency.shape or voltage.size < 2:
            raise ValueError("a tuning table needs two equal 1-D columns of at least two points")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(frequency))):
            raise ValueError("tuning table holds a value that is not finite")
        if np.any(np.diff(voltage) <= 0):
            raise ValueError("tuning table voltages must rise")
        if np.any(frequency <= 0):
            raise ValueError("tuning table frequencies must be positive")
        self.voltage = voltage.tolist()
        self.frequency = frequency.tolist()

    @classmethod
    def linear(cls, kv, frequency, at_voltage, v_min=0.0, v_max=3.3):
        """Straight line of slope kv (Hz/V) through (at_voltage, frequency)."""
        return cls([v_min, v_max], [frequency + kv * (v_min - at_voltage),
                                    frequency + kv * (v_max - at_voltage)])

    def __call__(self, v):
        volts, hertz = self.voltage, self.frequency
        if v <= volts[0]:
            return hertz[0]
        if v >= volts[-1]:
            return hertz[-1]
        k = bisect.bisect_right(volts, v) - 1
        return hertz[k] + (hertz[k + 1] - hertz[k]) * (v - volts[k]) / (volts[k + 1] - volts[k])


@dataclasses.dataclass
class LockVerdict:
    locked: bool
    frequency_error_ppm: float
    worst_phase_error: float


def judge_lock(ref_edges, ring_phase, phase_error, n, f_ref, window=LOCK_WINDOW,
               ppm=LOCK_PPM, average_cycles=LOCK_AVERAGE_CYCLES, limit=LOCK_PHASE_LIMIT):
    """Lock verdict over the last `window` of a record.

    ref_edges and ring_phase (ring cycles at each reference edge) give the mean
    ring frequency.  phase_error (s, one per reference cycle) is averaged over
    `average_cycles` and must stay within `limit` in the same window.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_phase = np.asarray(ring_phase, dtype=float)
    phase_error = np.asarray(phase_error, dtype=float)
    if ref_edges.ndim != 1 or ring_phase.shape != ref_edges.shape:
        raise ValueError("reference edges and ring phase must be equal 1-D records")
    if phase_error.ndim != 1 or phase_error.size > ref_edges.size:
        raise ValueError("phase error must hold at most one value per reference edge")
    for name, record in (("reference edges", ref_edges), ("ring phase", ring_phase),
                         ("phase error", phase_error)):
        if not np.all(np.isfinite(record)):
            raise ValueError(f"{name} record holds a value that is not finite")
    if n <= 0 or f_ref <= 0:
        raise ValueError("ratio and reference frequency must be positive")
    if ref_edges.size < 2 or ref_edges[-1] - ref_edges[0] < window:
        raise ValueError(f"record is shorter than the {window * 1e6:g} us lock window")

    end = ref_edges.size - 1
    start = int(np.searchsorted(ref_edges, ref_edges[end] - window, side="right")) - 1
    frequency = (ring_phase[end] - ring_phase[start]) / (ref_edges[end] - ref_edges[start])
    error_ppm = (frequency / (n * f_ref) - 1) * 1e6

    first = max(0, start)
    errors = phase_error[first:]
    if errors.size < average_cycles:
        raise ValueError(f"fewer than {average_cycles} phase errors in the lock window")
    averaged = np.convolve(errors, np.ones(average_cycles) / average_cycles, mode="valid")
    worst = float(np.max(np.abs(averaged)))
    return LockVerdict(bool(abs(error_ppm) <= ppm and worst <= limit), float(error_ppm), worst)


def settle_time(ref_edges, ring_phase, n, f_ref, ppm=LOCK_PPM, window=LOCK_WINDOW):
    """End of the first window after which the mean ring frequency over every
    later window stays within `ppm` of n f_ref.  inf if the record never settles.

    The window is the lock rule's own.  A 16-cycle window is too short,
    because modulator dither alone moves its mean by about 100 ppm.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    ring_phase = np.asarray(ring_phase, dtype=float)
    cycles = max(1, int(round(window * f_ref)))
    if ref_edges.ndim != 1 or ring_phase.shape != ref_edges.shape or ref_edges.size <= cycles:
        raise ValueError(f"settle time needs more than {cycles} reference edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(ring_phase))):
        raise ValueError("record holds a value that is not finite")
    frequency = (ring_phase[cycles:] - ring_phase[:-cycles]) / (ref_edges[cycles:] - ref_edges[:-cycles])
    outside = np.nonzero(np.abs(frequency / (n * f_ref) - 1) > ppm * 1e-6)[0]
    if outside.size == 0:
        return float(ref_edges[cycles])
    if outside[-1] == frequency.size - 1:
        return math.inf
    return float(ref_edges[cycles + outside[-1] + 1])


@dataclasses.dataclass
class SimResult:
    time: np.ndarray
    vctrl: np.ndarray
    frequency: np.ndarray
    ref_edges: np.ndarray
    div_edges: np.ndarray
    ring_phase: np.ndarray
    n: float
    f_ref: float

    @property
    def phase_error(self):
        count = min(self.ref_edges.size, self.div_edges.size)
        return self.div_edges[:count] - self.ref_edges[:count]

    def lock(self, **options):
        return judge_lock(self.ref_edges, self.ring_phase, self.phase_error, self.n, self.f_ref,
                          **options)

    def settle_time(self, **options):
        return settle_time(self.ref_edges, self.ring_phase, self.n, self.f_ref, **options)


def _ratio_source(ratio, cycles):
    if np.ndim(ratio) == 0:
        if isinstance(ratio, bool) or float(ratio) != int(ratio) or int(ratio) < 1:
            raise ValueError(f"a fixed divider ratio must be a positive integer, got {ratio!r}")
        return [int(ratio)] * cycles, float(ratio)
    sequence = np.asarray(ratio)
    if sequence.ndim != 1 or sequence.size < cycles:
        raise ValueError(f"ratio sequence needs at least {cycles} entries for this run")
    if not np.issubdtype(sequence.dtype, np.integer):
        raise ValueError("ratio sequence must hold integers")
    if np.any(sequence < 1):
        raise ValueError("ratio sequence holds a ratio below 1")
    return sequence[:cycles].tolist(), float(np.mean(sequence[:cycles]))


def simulate(params, tuning, ratio, duration, vctrl_start, phase_error_start=1e-9,
             grid_per_cycle=32, rails=(0.0, 3.3), n_mean=None):
    """Run the loop for `duration` seconds.

    params             model.loop.LoopParameters (icp, mismatch, reset_delay, filter)
    tuning             TuningCurve of the band in use
    ratio              fixed integer ratio, or one integer per reference cycle
    vctrl_start        preset voltage on every filter node
    phase_error_start  first divider edge minus first reference edge (s)
    rails              the pump stops sourcing above and sinking below these
                       v(cpout) levels
    n_mean             ratio the lock judge aims at (mean of the sequence unless given)
    """
    if not isinstance(tuning, TuningCurve):
        raise TypeError("tuning must be a TuningCurve")
    period = 1.0 / params.f_ref
    if not (duration > 2 * period):
        raise ValueError("duration must cover more than two reference periods")
    cycles = int(duration / period) + 2
    ratios, mean_ratio = _ratio_source(ratio, cycles)
    if n_mean is not None:
        mean_ratio = float(n_mean)

    # Filter in modal coordinates
    a, b, c = params.filter.state_space()
    eigenvalues, vectors = np.linalg.eig(a)
    eigenvalues, vectors = eigenvalues.real, vectors.real
    inverse = np.linalg.inv(vectors)
    drive = (inverse @ b).tolist()
    modes = (inverse @ np.full(3, float(vctrl_start))).tolist()
    to_vctrl = (c @ vectors).tolist()
    to_cpout = vectors[1].tolist()
    rates = eigenvalues.tolist()
    order = range(3)

    def advance(modes, current, span):
        return [math.exp(rates[m] * span) * modes[m]
                + span * special.exprel(rates[m] * span) * drive[m] * current for m in order]

    def volts(modes, row):
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    i_up = params.icp * (1 + params.mismatch / 2)
    i_dn = params.icp * (1 - params.mismatch / 2)
    reset_delay = params.reset_delay
    rail_low, rail_high = rails
    step = period / grid_per_cycle

    # First divider edge phase_error_start after the first reference edge
    t = 0.0
    vctrl = volts(modes, to_vctrl)
    frequency = tuning(vctrl)
    phase = 0.0
    next_ref = period
    div_target = frequency * (period + phase_error_start)
    div_index = 0
    up = down = False
    reset_at = math.inf

    times, vctrls, frequencies = [t], [vctrl], [frequency]
    ref_edges, ref_phase, div_edges = [], [], []

    while t < duration:
        t_next = min(t + step, next_ref, reset_at, duration)
        cpout = volts(modes, to_cpout)
        current = ((i_up if up and cpout < rail_high else 0.0)
                   - (i_dn if down and cpout > rail_low else 0.0))
        span = t_next - t
        new_modes = advance(modes, current, span) if current else \
            [math.exp(rates[m] * span) * modes[m] for m in order]
        new_vctrl = volts(new_modes, to_vctrl)
        new_frequency = tuning(new_vctrl)
        new_phase = phase + 0.5 * (frequency + new_frequency) * span

        # Divider edge inside this step
        if new_phase >= div_target:
            fraction = (div_target - phase) / (new_phase - phase)
            span = fraction * span
            modes = advance(modes, current, span)
            t += span
            phase = div_target
            vctrl = volts(modes, to_vctrl)
            frequency = tuning(vctrl)
            div_edges.append(t)
            down = True
            if up and reset_at == math.inf:
                reset_at = t + reset_delay
            if div_index == len(ratios):
                raise ValueError(f"the divider ran ahead of the ratio sequence at {t * 1e6:.3f} us")
            div_target += ratios[div_index]
            div_index += 1
            continue

        modes, t, phase, vctrl, frequency = new_modes, t_next, new_phase, new_vctrl, new_frequency

        if t >= reset_at:
            up = down = False
            reset_at = math.inf
        if t >= next_ref:
            ref_edges.append(t)
            ref_phase.append(phase)
            up = True
            if down and reset_at == math.inf:
                reset_at = t + reset_delay
            next_ref += period

        times.append(t)
        vctrls.append(vctrl)
        frequencies.append(frequency)

    return SimResult(np.array(times), np.array(vctrls), np.array(frequencies),
                     np.array(ref_edges), np.array(div_edges), np.array(ref_phase),
                     mean_ratio, params.f_ref)


# ---------------------------------------------------------------------------
# Fractional ratio
# ---------------------------------------------------------------------------
def modulator_sequence(n, cycles):
    """Divider ratios N_int + y of the nested 1-3 modulator at mean ratio n."""
    integer = int(math.floor(n))
    word = int(round((n - integer) * 2 ** dsm.WORD_BITS))
    return integer + dsm.nested(word, cycles)
