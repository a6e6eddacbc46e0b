# ---------------------------------------------------------------------------
# loop.py: linear charge-pump loop model and pump trim
# ---------------------------------------------------------------------------
"""Linear model of the LOFT loop (LOFT architecture, sections 6, 7 and 9).

Open-loop gain, with phase in radians and the ring gain Kv in Hz/V:

    G(s) = Icp/(2 pi) * Z(s) * 2 pi Kv / s * H_tune(s) * 1/N * exp(-s T_ref/2)

Z(s) is v(vctrl)/i(pump) of the loop filter, and H_tune(s) is ring_ctrl's
response from v(vctrl) to the ring's tail currents, 1 at DC.  The phase error is
theta_ref - theta_div, and the functions that return it in time convert it to
seconds of reference period, so that a positive error means a late divider
edge, which the pump answers with UP.
"""

import argparse
import dataclasses
import math
import re
import sys

import numpy as np
from scipy import linalg, optimize

from model import pll_sim
from model.filter import LoopFilter
from model.tuning import TuningResponse

# ---------------------------------------------------------------------------
# Frequency plan and pump
# ---------------------------------------------------------------------------
F_REF          = 125e6
JUDGED_RATIOS  = (19.2, 24.3, 25.6)
UNIT_CURRENT   = 6.25e-6
CODE_MAX       = 63
TARGET_BW      = 2e6

# Gain count at the fixed calibration ratio
COUNT_RATIO    = 16
COUNT_CYCLES   = 384

# Preset ladder taps as fractions of vdd33, bench preset at tt
VDD33          = 3.3
LADDER_LO      = 0.30
LADDER_MID     = 0.47
LADDER_HI      = 0.64

# Trim constant, code = round(TRIM_K * N / (count_hi - count_lo))
TRIM_K         = 46

# Settling runs start at vmid with the lock point half a band step above it,
# which is as far as the band search can leave it.
START_OFFSET   = 0.6

# Placeholder ring gain until the ring bench reports it
KV_BOTTOM      = (1.85e9, 135e6)
KV_TOP         = (4.15e9, 270e6)


def _number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TypeError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{name} must be finite and {'positive' if positive else 'not negative'}, got {value!r}")
    return value


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    """Loop parameters, each taken from a block figure at the corner.

    kv            ring gain at the operating point, Hz/V (bench ring, slope of
                  the tuning table of the chosen band)
    icp           pump current, A (bench cp, unit current times the code)
    unit_current  pump code step, A (bench cp, unit_ua)
    mismatch      (I_up - I_dn) / Icp (bench cp, mismatch_pct / 100)
    reset_delay   PFD reset pulse, s (bench pfd, reset_ps)
    filter        R1, C1, C2, R3, C3 (bench lpf, the schematic values)
    f_ref         reference frequency, Hz
    delay         sampling delay, s (half a reference period unless given)
    tuning        H_tune, pole, delay and zero (bench model, AC run of the ring;
                  static unless given)
    """

    kv: float = 270e6
    icp: float = 150e-6
    unit_current: float = UNIT_CURRENT
    mismatch: float = 0.0
    reset_delay: float = 400e-12
    filter: LoopFilter = dataclasses.field(default_factory=LoopFilter)
    f_ref: float = F_REF
    delay: float = None
    tuning: TuningResponse = TuningResponse()

    def __post_init__(self):
        for name in ("kv", "icp", "unit_current", "f_ref"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        object.__setattr__(self, "reset_delay", _number("reset_delay", self.reset_delay, positive=False))
        if isinstance(self.mismatch, bool) or not isinstance(self.mismatch, (int, float)) \
                or not math.isfinite(self.mismatch) or abs(self.mismatch) >= 1:
            raise ValueError(f"mismatch must be a fraction below 1, got {self.mismatch!r}")
        if not isinstance(self.filter, LoopFilter):
            raise TypeError(f"filter must be a LoopFilter, got {self.filter!r}")
        if not isinstance(self.tuning, TuningResponse):
            raise TypeError(f"tuning must be a TuningResponse, got {self.tuning!r}")
        if self.delay is None:
            object.__setattr__(self, "delay", 0.5 / self.f_ref)
        object.__setattr__(self, "delay", _number("delay", self.delay, positive=False))

    @classmethod
    def from_figures(cls, figures, code, **overrides):
        """Parameters from a dict of block figures (name = value, as benches print).

        Keys: ring.kv_mhz_per_v, cp.unit_ua, cp.mismatch_pct, pfd.reset_ps,
        lpf.r1_kohm, lpf.c1_pf, lpf.c2_pf, lpf.r3_kohm, lpf.c3_pf.  The pump
        current is the unit current times `code`.  A missing or unreadable
        figure raises.
        """
        def figure(name):
            if name not in figures:
                raise KeyError(f"block figure {name} is missing")
            text = figures[name]
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise ValueError(f"block figure {name} = {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"block figure {name} = {text!r} is not finite")
            return value

        loop_filter = LoopFilter(figure("lpf.r1_kohm") * 1e3, figure("lpf.c1_pf") * 1e-12,
                                 figure("lpf.c2_pf") * 1e-12, figure("lpf.r3_kohm") * 1e3,
                                 figure("lpf.c3_pf") * 1e-12)
        unit = figure("cp.unit_ua") * 1e-6
        values = dict(kv=figure("ring.kv_mhz_per_v") * 1e6,
                      icp=code * unit,
                      unit_current=unit,
                      mismatch=figure("cp.mismatch_pct") / 100,
                      reset_delay=figure("pfd.reset_ps") * 1e-12,
                      filter=loop_filter)
        values.update(overrides)
        return cls(**values)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def parse_figures(text):
    """Figures from lines of the form "name = value"; other lines are skipped."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def placeholder_kv(frequency):
    """Ring gain at a ring frequency, straight between the bottom and top bands."""
    (f_low, kv_low), (f_high, kv_high) = KV_BOTTOM, KV_TOP
    return kv_low + (kv_high - kv_low) * (frequency - f_low) / (f_high - f_low)


# ---------------------------------------------------------------------------
# Frequency domain
# ---------------------------------------------------------------------------
def open_loop_gain(params, n, f):
    """G(j 2 pi f) of the loop at ratio n, dimensionless."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    z = params.filter.impedance(f)
    vco = params.kv / s * params.tuning.response(f)
    return params.icp * z * vco / n * np.exp(-s * params.delay)


def open_loop_phase(params, n, f):
    """Unwrapped phase of G in degrees, from the poles, zeros and delay."""
    num, den = params.filter.polynomials()
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    s = 1j * omega
    phase = -np.angle(s)
    for zero in np.roots(num):
        phase = phase + np.angle(s - zero)
    for pole in np.roots(den):
        phase = phase - np.angle(s - pole)
    phase = phase + params.tuning.phase(f) - omega * params.delay
    return np.degrees(phase)


def _crossings(function, f_low=1e3, f_high=1e10, points=400):
    grid = np.logspace(math.log10(f_low), math.log10(f_high), points)
    values = function(grid)
    sign = np.sign(values)
    change = np.nonzero(sign[:-1] != sign[1:])[0]
    if change.size == 0:
        raise ValueError("no crossing between {:g} and {:g} Hz".format(f_low, f_high))
    return grid, change


def bandwidth(params, n):
    """Open-loop unity-gain frequency in Hz."""
    def excess(f):
        return np.log(np.abs(open_loop_gain(params, n, f)))
    grid, change = _crossings(excess)
    k = change[0]
    return optimize.brentq(excess, grid[k], grid[k + 1], xtol=1e-3)


def phase_margin(params, n):
    """180 degrees plus the open-loop phase at the unity-gain frequency."""
    return 180.0 + float(open_loop_phase(params, n, bandwidth(params, n)))


def closed_loop_3db(params, n):
    """Highest frequency at which |G / (1 + G)| falls through 1/sqrt(2), in Hz."""
    def excess(f):
        g = open_loop_gain(params, n, f)
        return np.log(np.abs(g / (1 + g)) * math.sqrt(2))
    grid, change = _crossings(excess)
    k = change[-1]
    return optimize.brentq(excess, grid[k], grid[k + 1], xtol=1e-3)


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------
def _closed_loop_run(params, n, reference_phase, duration, substeps):
    """Closed loop in discrete time with the delay held as whole steps.

    reference_phase(t) gives theta_ref in radians.  Returns t, the phase
    error in radians and the change of v(vctrl) in volts.
    """
    if params.delay > 0:
        step = params.delay / substeps
        lag = substeps
    else:
        step = 0.5 / params.f_ref / substeps
        lag = 0
    from scipy import signal  # here, not at the top: its import costs each cocotb case about a second
    num, den = params.filter.polynomials()
    a_filter, b_filter, c_filter, d_filter = signal.tf2ss(num, den)
    a_tune, b_tune, c_tune, d_tune = params.tuning.state_space()
    order, tune_order = a_filter.shape[0], a_tune.shape[0]
    size = order + tune_order + 1
    tune = slice(order, order + tune_order)

    # Filter states, the tuning states, then the divider phase
    ring = 2 * np.pi * params.kv / n
    a = np.zeros((size, size))
    a[:order, :order] = a_filter
    a[tune, :order] = np.outer(b_tune, c_filter[0])
    a[tune, tune] = a_tune
    a[-1, :order] = ring * d_tune * c_filter[0]
    a[-1, tune] = ring * c_tune
    b = np.zeros(size)
    b[:order] = b_filter[:, 0]
    b[tune] = b_tune * d_filter[0, 0]
    b[-1] = ring * d_tune * d_filter[0, 0]
    b *= params.icp / (2 * np.pi)

    # Zero-order hold
    block = np.zeros((size + 1, size + 1))
    block[:size, :size] = a
    block[:size, size] = b
    exact = linalg.expm(block * step)
    phi, gamma = exact[:size, :size], exact[:size, size]

    count = int(round(duration / step)) + 1
    t = np.arange(count) * step
    theta_ref = np.asarray(reference_phase(t), dtype=float)
    error = np.zeros(count)
    vctrl = np.zeros(count)
    state = np.zeros(size)
    for k in range(count):
        error[k] = theta_ref[k] - state[-1]
        drive = error[k - lag] if k >= lag else 0.0
        vctrl[k] = c_filter[0] @ state[:order] + d_filter[0, 0] * drive * params.icp / (2 * np.pi)
        state = phi @ state + gamma * drive
    return t, error, vctrl


def phase_step_response(params, n, step=1e-9, duration=5e-6, substeps=8):
    """Phase error after a reference phase step of `step` seconds.

    Returns t (s), phase error (s) and the change of v(vctrl) (V).  The error
    starts at `step` and returns to zero.
    """
    to_radians = 2 * np.pi * params.f_ref
    t, error, vctrl = _closed_loop_run(params, n, lambda t: np.full_like(t, step * to_radians),
                                       duration, substeps)
    return t, error / to_radians, vctrl


def frequency_step_response(params, n, step_hz=1e6, duration=10e-6, substeps=8):
    """Phase error after the ring target N f_ref steps by `step_hz`.

    Returns t (s), phase error (s) and the change of v(vctrl) (V).  The error
    rises, then returns to zero, and v(vctrl) settles at step_hz / Kv.
    """
    to_radians = 2 * np.pi * params.f_ref
    slope = 2 * np.pi * step_hz / n
    t, error, vctrl = _closed_loop_run(params, n, lambda t: slope * t, duration, substeps)
    return t, error / to_radians, vctrl


# ---------------------------------------------------------------------------
# Pump trim
# ---------------------------------------------------------------------------
def gain_count(frequency, f_ref=F_REF, ratio=COUNT_RATIO, cycles=COUNT_CYCLES):
    """Divider edges counted over `cycles` reference cycles (floor)."""
    return int(math.floor(frequency / ratio * cycles / f_ref))


def pump_code(n, count_lo, count_hi, k=TRIM_K):
    """Pump code from the two gain counts, clipped to 1 .. CODE_MAX."""
    for name, value in (("count_lo", count_lo), ("count_hi", count_hi)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise TypeError(f"{name} must be an integer count, got {value!r}")
    spread = count_hi - count_lo
    if spread <= 0:
        raise ValueError(f"gain counts {count_lo} at vlo and {count_hi} at vhi give no ring gain")
    # Halves round up, as the logic's trim does; Python's round() would go to even.
    return int(min(CODE_MAX, max(1, math.floor(k * n / spread + 0.5))))


def ladder(vdd33=VDD33):
    """Preset taps vlo, vmid, vhi in volts."""
    return LADDER_LO * vdd33, LADDER_MID * vdd33, LADDER_HI * vdd33


def design_trim_constant(filter=None, f_ref=F_REF, unit_current=UNIT_CURRENT,
                         vdd33=VDD33, target=TARGET_BW, n=24.3, kv=270e6):
    """K that gives the target bandwidth with no rounding of code or counts.

    Icp Kv / N is what sets the loop gain, and the trim makes it
    K * unit_current * COUNT_RATIO * f_ref / (COUNT_CYCLES * (vhi - vlo)),
    so the result does not depend on n or kv.
    """
    filter = filter or LoopFilter()
    base = LoopParameters(kv=kv, icp=100e-6, filter=filter, f_ref=f_ref)

    def excess(icp):
        return math.log(bandwidth(base.replace(icp=icp), n) / target)
    icp = optimize.brentq(excess, 1e-6, 10e-3, xtol=1e-12)
    vlo, _, vhi = ladder(vdd33)
    spread = kv * (vhi - vlo) * COUNT_CYCLES / (COUNT_RATIO * f_ref)
    return icp / unit_current * spread / n


def trim(params, n, frequency_lo, frequency_hi, k=TRIM_K):
    """Parameters with the pump current set from ring frequencies at vlo and vhi."""
    count_lo = gain_count(frequency_lo, params.f_ref)
    count_hi = gain_count(frequency_hi, params.f_ref)
    code = pump_code(n, count_lo, count_hi, k)
    return params.replace(icp=code * params.unit_current), code, count_hi - count_lo


def trimmed_at(n, resistance=1.0, capacitance=1.0, kv=None, base=None, k=TRIM_K, vdd33=VDD33):
    """Loop at ratio n after trim, with the filter's R and C scaled.

    The unit pump current is a fraction of vdd33 across an rppd resistor, so
    it scales with 1/resistance.  The ring is linear through N f_ref at vmid.
    """
    base = base or LoopParameters()
    f_target = n * base.f_ref
    kv = kv if kv is not None else placeholder_kv(f_target)
    vlo, vmid, vhi = ladder(vdd33)
    params = base.replace(kv=kv, filter=base.filter.scaled(resistance, capacitance),
                          unit_current=base.unit_current / resistance)
    return trim(params, n, f_target + kv * (vlo - vmid), f_target + kv * (vhi - vmid), k)


def passive_corners(low=0.81, high=1.21):
    """(R, C) scale pairs with each factor and their product within low .. high."""
    grid = (low, math.sqrt(low), 1.0, math.sqrt(high), high)
    return [(r, c) for r in grid for c in grid if low - 1e-9 <= r * c <= high + 1e-9]


def trim_sweep(ratios=JUDGED_RATIOS, corners=None, k=TRIM_K):
    """Bandwidth and margin after trim over ratios and passive corners."""
    rows = []
    for n in ratios:
        for resistance, capacitance in corners or passive_corners():
            params, code, spread = trimmed_at(n, resistance, capacitance, k=k)
            rows.append(dict(n=n, resistance=resistance, capacitance=capacitance,
                             code=code, spread=spread, bandwidth=bandwidth(params, n),
                             margin=phase_margin(params, n)))
    return rows


# ---------------------------------------------------------------------------
# Behavioural settling and report
# ---------------------------------------------------------------------------
def settling_run(params, n, duration=10e-6, phase_error_start=1e-9, vdd33=VDD33):
    """Behavioural run at ratio n from the vmid preset with a phase error."""
    _, vmid, _ = ladder(vdd33)
    tuning = pll_sim.TuningCurve.linear(params.kv, n * params.f_ref, vmid + START_OFFSET, 0.0, vdd33)
    cycles = int(duration * params.f_ref) + 2
    ratio = int(n) if float(n).is_integer() else pll_sim.modulator_sequence(n, cycles)
    return pll_sim.simulate(params, tuning, ratio, duration, vmid, phase_error_start,
                            rails=(0.0, vdd33), n_mean=n)


def report(out=sys.stdout, duration=10e-6):
    print(f"trim_k = {TRIM_K}", file=out)
    print(f"trim_k_exact = {design_trim_constant():.2f}", file=out)
    for n in JUDGED_RATIOS:
        params, code, spread = trimmed_at(n)
        tag = f"n{n:g}".replace(".", "p")
        run = settling_run(params, n, duration=duration)
        print(f"{tag}_kv_mhz_per_v = {params.kv / 1e6:.1f}", file=out)
        print(f"{tag}_gain_count = {spread}", file=out)
        print(f"{tag}_code = {code}", file=out)
        print(f"{tag}_icp_ua = {params.icp * 1e6:.2f}", file=out)
        print(f"{tag}_bw_mhz = {bandwidth(params, n) / 1e6:.3f}", file=out)
        print(f"{tag}_pm_deg = {phase_margin(params, n):.2f}", file=out)
        print(f"{tag}_cl3db_mhz = {closed_loop_3db(params, n) / 1e6:.3f}", file=out)
        print(f"{tag}_settle_us = {run.settle_time() * 1e6:.3f}", file=out)
        print(f"{tag}_locked = {int(run.lock().locked)}", file=out)

    rows = trim_sweep()
    print(f"sweep_bw_min_mhz = {min(r['bandwidth'] for r in rows) / 1e6:.3f}", file=out)
    print(f"sweep_bw_max_mhz = {max(r['bandwidth'] for r in rows) / 1e6:.3f}", file=out)
    print(f"sweep_pm_min_deg = {min(r['margin'] for r in rows):.2f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop")
    parser.add_argument("--report", action="store_true",
                        help="figures at the judged ratios with nominal parameters")
    args = parser.parse_args(argv)
    if not args.report:
        parser.print_help()
        return 2
    report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
