# ---------------------------------------------------------------------------
# tuning.py: ring_ctrl's tuning response and its fit
# ---------------------------------------------------------------------------
"""H_tune(s), from v(vctrl) to the tail currents that set the ring frequency.

    H_tune(s) = (1 + s / (2 pi zero)) exp(-s delay) / (1 + s / (2 pi pole))

The zero is ring_ctrl's lead across its follower resistor, which cancels
part of the mirrors' lag. It is 1 at DC, so the ring's tuning table stays
the static gain. Time-domain
runs replace the delay by its first-order Pade all-pass, whose phase is
within 0.06 degree of the delay's up to 5 MHz for delays up to 7 ns.
"""

import dataclasses
import math

import numpy as np
from scipy import optimize

from model.blocks import MeasureError

# ---------------------------------------------------------------------------
# Fit bands
# ---------------------------------------------------------------------------
FIT_BAND        = (0.1e6, 20e6)
CHECK_BAND      = (0.5e6, 5e6)
PHASE_LIMIT_DEG = 0.5
REFERENCE_MAX   = 20e3
MIN_POINTS      = 8
POLE_MAX        = 1e9
LAG_FREQUENCY   = 2e6


@dataclasses.dataclass(frozen=True)
class TuningResponse:
    """One pole (Hz), a delay (s) and a zero (Hz). pole = inf with no delay is
    a static ring, and zero = inf has no lead."""

    pole: float = math.inf
    delay: float = 0.0
    zero: float = math.inf

    def __post_init__(self):
        for name in ("pole", "delay", "zero"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise TypeError(f"tuning {name} must be a number, got {value!r}")
            object.__setattr__(self, name, float(value))
        if math.isnan(self.pole) or self.pole <= 0:
            raise ValueError(f"tuning pole must be positive, got {self.pole!r}")
        if not math.isfinite(self.delay) or self.delay < 0:
            raise ValueError(f"tuning delay must be finite and not negative, got {self.delay!r}")
        if math.isnan(self.zero) or self.zero <= 0:
            raise ValueError(f"tuning zero must be positive, got {self.zero!r}")
        if math.isfinite(self.zero) and math.isinf(self.pole):
            raise ValueError("a tuning zero needs a finite pole")

    @property
    def static(self):
        return math.isinf(self.pole) and self.delay == 0 and math.isinf(self.zero)

    def response(self, f):
        """H_tune(j 2 pi f)"""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        return (1 + 1j * f / self.zero) * np.exp(-s * self.delay) / (1 + 1j * f / self.pole)

    def phase(self, f):
        """Unwrapped phase of H_tune in radians."""
        f = np.asarray(f, dtype=float)
        return np.arctan(f / self.zero) - np.arctan(f / self.pole) - 2 * np.pi * f * self.delay

    def lag_deg(self, f=LAG_FREQUENCY):
        return float(-np.degrees(self.phase(f)))

    def state_space(self):
        """A, B, C, D with v(tune) = C x + D v(vctrl) and dx/dt = A x + B v(vctrl).

        States: the pole's low-pass node, then the all-pass's low-pass node,
        whose output is 2 w - p. The zero puts a share pole/zero of the input
        straight through the first block. A static ring has no state and D = 1.
        """
        blocks = []
        if math.isfinite(self.pole):
            rate = 2 * np.pi * self.pole
            lead = self.pole / self.zero
            blocks.append((np.array([[-rate]]), np.array([rate]), np.array([1.0 - lead]), lead))
        if self.delay > 0:
            rate = 2 / self.delay
            blocks.append((np.array([[-rate]]), np.array([rate]), np.array([2.0]), -1.0))

        a, b, c, d = np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0
        for a_next, b_next, c_next, d_next in blocks:
            size = a.shape[0]
            joined = np.zeros((size + 1, size + 1))
            joined[:size, :size] = a
            joined[size, :size] = b_next[0] * c
            joined[size, size] = a_next[0, 0]
            b = np.append(b, b_next[0] * d)
            c = np.append(d_next * c, c_next[0])
            a, d = joined, d_next * d
        return a, b, c, d

    def to_dict(self):
        return dict(pole=self.pole, delay=self.delay, zero=self.zero)

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(pole=data["pole"], delay=data["delay"], zero=data["zero"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"tuning response incomplete or garbled: {error}") from error


# ---------------------------------------------------------------------------
# Fit of a measured response
# ---------------------------------------------------------------------------
def _normalised(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError("tuning response needs equal 1-D columns of frequency and response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("tuning response holds a value that is not finite")
    if frequency.size < MIN_POINTS or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("tuning response frequencies must rise from above 0 Hz")
    if frequency[0] > REFERENCE_MAX:
        raise MeasureError(f"tuning response starts at {frequency[0]:g} Hz, above {REFERENCE_MAX:g} Hz")
    if frequency[-1] < FIT_BAND[1]:
        raise MeasureError(f"tuning response ends at {frequency[-1]:g} Hz, below {FIT_BAND[1]:g} Hz")
    if abs(response[0]) < 1e-9:
        raise MeasureError("tuning response has no gain at low frequency")
    return frequency, response / response[0]


def _log_response(response):
    """log|H| and the unwrapped phase from the lowest frequency."""
    return np.log(np.abs(response)), np.unwrap(np.angle(response))


def lag_deg(frequency, response, at=LAG_FREQUENCY):
    """Measured phase lag at `at`, interpolated in log frequency (degree)."""
    frequency, response = _normalised(frequency, response)
    _, phase = _log_response(response)
    return float(-np.degrees(np.interp(math.log(at), np.log(frequency), phase)))


def _in_check_band(frequency):
    return (frequency >= CHECK_BAND[0] * 0.999) & (frequency <= CHECK_BAND[1] * 1.001)


def lags(frequency, response):
    """True where the phase lies below zero over all of CHECK_BAND."""
    frequency, response = _normalised(frequency, response)
    _, phase = _log_response(response)
    check = _in_check_band(frequency)
    return bool(np.count_nonzero(check) >= 3 and np.all(phase[check] < 0))


def fit_response(frequency, response):
    """One pole, a pole and a delay, or a pole, a delay and a zero, fitted
    over FIT_BAND.

    The first of these forms whose phase lies within PHASE_LIMIT_DEG of the
    measured phase over CHECK_BAND is taken. Returns the response and its worst phase error in
    CHECK_BAND (degree).
    """
    frequency, response = _normalised(frequency, response)
    magnitude, phase = _log_response(response)
    inside = (frequency >= FIT_BAND[0] * 0.999) & (frequency <= FIT_BAND[1] * 1.001)
    check = _in_check_band(frequency)
    if np.count_nonzero(inside) < MIN_POINTS or np.count_nonzero(check) < 3:
        raise MeasureError("tuning response holds too few points in the fit band")
    if not np.all(phase[check] < 0):
        raise MeasureError("tuning response does not lag in the check band")

    # first guess of the pole from the phase near 1 MHz
    near = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    guess = min(max(frequency[near] / math.tan(min(-phase[near], 1.4)), 1e4), 1e10)

    def form(x):
        return TuningResponse(math.exp(x[0]), x[1] * 1e-9 if len(x) > 1 else 0.0,
                              math.exp(x[2]) if len(x) > 2 else math.inf)

    def residual(x):
        candidate = form(x)
        return np.concatenate([(magnitude - np.log(np.abs(candidate.response(frequency))))[inside],
                               (phase - candidate.phase(frequency))[inside]])

    # the delay is fitted in ns, so both unknowns are of order one
    best = math.inf
    for start, low, high in (([math.log(guess)], [math.log(1e3)], [math.log(1e11)]),
                             ([math.log(guess), 0.0], [math.log(1e3), 0.0], [math.log(1e11), 1e3]),
                             ([math.log(guess), 0.0, math.log(min(10 * guess, 1e10))], [math.log(1e3), 0.0, math.log(1e5)],
                              [math.log(1e11), 1e3, math.log(1e11)])):
        result = optimize.least_squares(residual, start, bounds=(low, high))
        candidate = form(result.x)
        error = float(np.max(np.abs(np.degrees(phase - candidate.phase(frequency))[check])))
        if error <= PHASE_LIMIT_DEG:
            # A pole this high means the run did not see ring_ctrl at all.
            if candidate.pole > POLE_MAX:
                raise MeasureError(f"tuning response fits a pole at {candidate.pole:.3g} Hz, above "
                                   f"{POLE_MAX:.3g} Hz")
            return candidate, error
        best = min(best, error)
    raise MeasureError(f"no form of pole, delay and zero fits the tuning response within "
                       f"{PHASE_LIMIT_DEG} degree from {CHECK_BAND[0] / 1e6:g} to {CHECK_BAND[1] / 1e6:g} MHz "
                       f"(best {best:.2f} degree)")
