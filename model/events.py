# ---------------------------------------------------------------------------
# events.py: event-driven loop model fitted to the block runs
# ---------------------------------------------------------------------------
"""Ring, divider, PFD, pump, filter and preset, advanced event by event.

Between two events every input is constant, so the filter node voltages
follow x(h) = exp(A h) x0 + h phi1(A h) b exactly, with b from the pump
current and the preset tap. The states of ring_ctrl's tuning response
follow v(vctrl) in the same network, and the ring sees their output v(tune),
which equals v(vctrl) at DC. The ring frequency is linear in v(tune) along
one segment of its tuning table, so the ring phase is the integral of
f(v0) + K (v(t) - v0), which is exact on that segment. Times are in
seconds, ring phase in ring cycles.

A divider period ends when the ring phase reaches its target. div_clk
rises one chain delay later, and the ratio of the new period is the one that
the logic loads on that edge (16 + p), as the chain samples p late in the
period that it sets.
"""

import bisect
import collections
import dataclasses
import math
import operator

import numpy as np

from model import loop
from model.blocks import MeasureError, PresetSource, PumpLaw
from model.filter import LoopFilter
from model.tuning import TuningResponse

F_REF        = 125e6
RATIO_BASE   = 16

# The residual charge of the pump law (offset and kink) goes in while the
# PFD resets, over this time after the later edge.
RESET_TIME   = 0.5e-9

# Longest interval over which the ring frequency is held linear in v(vctrl)
MAX_STEP     = 1e-9

# Pump compliance: the pump stops sourcing or sinking this close to a rail
PUMP_HEADROOM = 0.15

# Largest condition number of the modal vectors
MAX_CONDITION = 1e8

# Modal drives kept for reuse, since the pump and preset take few values
DRIVE_CACHE   = 256


# ---------------------------------------------------------------------------
# Ring tables
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class RingTables:
    """Tuning table of every band at the corner temperature, and its drift.

    hertz[band][k] is the frequency at voltages[k], or 0 where the ring
    does not run with a real swing. The points at which a band runs must be
    contiguous, and past a point where it stops the ring gives no edges.
    drift holds (temperature, factor) pairs of the frequency at a fixed band
    and vctrl against its value at the corner temperature.
    """

    voltages: tuple
    hertz: tuple
    temperature: float
    drift: tuple = ()

    def __post_init__(self):
        volts = np.asarray(self.voltages, dtype=float)
        table = np.asarray(self.hertz, dtype=float)
        if volts.ndim != 1 or volts.size < 2 or np.any(np.diff(volts) <= 0):
            raise MeasureError("ring table voltages must rise, at least two of them")
        if table.ndim != 2 or table.shape[1] != volts.size or table.shape[0] < 1:
            raise MeasureError("ring table needs one row of frequencies for each band")
        if not np.all(np.isfinite(table)) or np.any(table < 0):
            raise MeasureError("ring table holds a negative frequency")
        live = []
        for band, row in enumerate(table):
            running = np.nonzero(row > 0)[0]
            if running.size < 2 or np.any(np.diff(running) != 1):
                raise MeasureError(f"band {band} runs at fewer than two contiguous table points")
            live.append((int(running[0]), int(running[-1])))
        points = sorted((float(t), float(f)) for t, f in self.drift) or [(float(self.temperature), 1.0)]
        if any(f <= 0 or not math.isfinite(f) for _, f in points):
            raise MeasureError("ring drift factors must be positive")
        object.__setattr__(self, "voltages", tuple(volts.tolist()))
        object.__setattr__(self, "hertz", tuple(tuple(row) for row in table.tolist()))
        object.__setattr__(self, "drift", tuple(points))
        object.__setattr__(self, "_live", tuple(live))
        object.__setattr__(self, "_floor", tuple(0.5 * min(row[first:last + 1])
                                                 for row, (first, last) in zip(self.hertz, live)))

    @property
    def bands(self):
        return len(self.hertz)

    def factor(self, temperature):
        points = self.drift
        if temperature <= points[0][0]:
            return points[0][1]
        if temperature >= points[-1][0]:
            return points[-1][1]
        k = bisect.bisect_right([t for t, _ in points], temperature) - 1
        (t0, f0), (t1, f1) = points[k], points[k + 1]
        return f0 + (f1 - f0) * (temperature - t0) / (t1 - t0)

    def segment(self, band, v):
        """Frequency and slope of the table at v (Hz, Hz/V).

        Outside the table the end segments go on straight, as d_osc does,
        down to a floor of half the lowest frequency. Between a point at which
        the band runs and one at which it stops, the ring is taken to stop
        halfway, and gives 0 beyond.
        """
        volts, row = self.voltages, self.hertz[band]
        first, last = self._live[band]
        if first > 0 and v < 0.5 * (volts[first - 1] + volts[first]):
            return 0.0, 0.0
        if last < len(volts) - 1 and v > 0.5 * (volts[last] + volts[last + 1]):
            return 0.0, 0.0
        k = min(max(bisect.bisect_right(volts, v) - 1, first), last - 1)
        slope = (row[k + 1] - row[k]) / (volts[k + 1] - volts[k])
        frequency = row[k] + slope * (v - volts[k])
        floor = self._floor[band]
        if frequency < floor:
            return floor, 0.0
        return frequency, slope

    def running(self, band):
        """Table points at which the band runs, as (first, last) indices."""
        return self._live[band]

    def frequency(self, band, v, temperature=None):
        scale = 1.0 if temperature is None else self.factor(temperature) / self.factor(self.temperature)
        return self.segment(band, v)[0] * scale

    def voltage_for(self, band, frequency):
        """v(vctrl) at which a band runs at frequency, along the table and its
        straight end segments, or None if the band never gets there."""
        volts, row = self.voltages, self.hertz[band]
        first, last = self._live[band]
        for k in range(first, last):
            low, high = row[k], row[k + 1]
            outer_low = k == 0
            outer_high = k + 1 == len(row) - 1
            if (low <= frequency or outer_low) and (frequency <= high or outer_high) and high > low:
                v = volts[k] + (frequency - low) / (high - low) * (volts[k + 1] - volts[k])
                if self.segment(band, v)[1] > 0:
                    return v
        return None


# ---------------------------------------------------------------------------
# Measured blocks of one corner
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class LoopBlocks:
    ring: RingTables
    pump: PumpLaw
    filter: LoopFilter
    preset: PresetSource
    delay: float
    vdd33: float
    f_ref: float = F_REF
    tuning: TuningResponse = TuningResponse()

    def to_dict(self):
        return dict(
            ring=dict(voltages=list(self.ring.voltages), hertz=[list(row) for row in self.ring.hertz],
                      temperature=self.ring.temperature, drift=[list(p) for p in self.ring.drift]),
            pump=dict(code=self.pump.code, errors=list(self.pump.errors), charges=list(self.pump.charges),
                      unit=self.pump.unit),
            filter=dataclasses.asdict(self.filter),
            preset=dict(taps=list(self.preset.taps), r_ladder=self.preset.r_ladder,
                        r_switch=self.preset.r_switch),
            delay=self.delay, vdd33=self.vdd33, f_ref=self.f_ref, tuning=self.tuning.to_dict())

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(ring=RingTables(**data["ring"]), pump=PumpLaw(**data["pump"]),
                       filter=LoopFilter(**data["filter"]),
                       preset=PresetSource(tuple(data["preset"]["taps"]), data["preset"]["r_ladder"],
                                           data["preset"]["r_switch"]),
                       delay=float(data["delay"]), vdd33=float(data["vdd33"]), f_ref=float(data["f_ref"]),
                       tuning=TuningResponse.from_dict(data["tuning"]))
        except (KeyError, TypeError) as error:
            raise MeasureError(f"loop blocks incomplete or garbled: {error}") from error


# ---------------------------------------------------------------------------
# Exact integrals of the filter modes
# ---------------------------------------------------------------------------
def phi1(z):
    """(e^z - 1) / z"""
    if abs(z) < 1e-5:
        return 1.0 + z / 2 + z * z / 6
    return math.expm1(z) / z


def phi2(z):
    """(e^z - 1 - z) / z^2"""
    if abs(z) < 1e-3:
        return 0.5 + z / 6 + z * z / 24
    return (math.expm1(z) - z) / (z * z)


class _Network:
    """dx/dt = A x + b in modal form, x = (v(c1node), v(cpout), v(vctrl),
    tuning states), with v(tune) = ring_row x."""

    def __init__(self, a, ring_row):
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates.real)):
            raise MeasureError("filter network has complex modes")
        # A tuning pole that falls on a filter pole leaves no modal form.
        if np.linalg.cond(vectors.real) > MAX_CONDITION:
            raise MeasureError(f"filter and tuning modes nearly coincide: {np.sort(rates.real)}")
        self.size = len(rates)
        self.rates = rates.real.tolist()
        self.vectors = vectors.real.tolist()
        self.inverse = np.linalg.inv(vectors.real).tolist()
        self.to_ring = (np.asarray(ring_row) @ vectors.real).tolist()
        self._drives = {}

    def _apply(self, matrix, vector):
        if self.size == 3:
            return [row[0] * vector[0] + row[1] * vector[1] + row[2] * vector[2] for row in matrix]
        if self.size == 4:
            v0, v1, v2, v3 = vector
            return [row[0] * v0 + row[1] * v1 + row[2] * v2 + row[3] * v3 for row in matrix]
        if self.size == 5:
            v0, v1, v2, v3, v4 = vector
            return [row[0] * v0 + row[1] * v1 + row[2] * v2 + row[3] * v3 + row[4] * v4 for row in matrix]
        return [sum(map(operator.mul, row, vector)) for row in matrix]

    def modes(self, x):
        return self._apply(self.inverse, x)

    def drive(self, b):
        key = tuple(b)
        found = self._drives.get(key)
        if found is None:
            if len(self._drives) > DRIVE_CACHE:
                self._drives.clear()
            found = self._drives[key] = self._apply(self.inverse, b)
        return found

    def nodes(self, modes):
        return self._apply(self.vectors, modes)


# ---------------------------------------------------------------------------
# The loop
# ---------------------------------------------------------------------------
class LoopModel:
    """Analog loop and divider, driven by the logic's controls.

    Controls: band, code, preset_sel, preset_en, bias_en, cp_en, pfd_en,
    temperature. Faults for the logic's cases: ring_scale (every band
    scaled), ring_dead (no oscillation), forced_frequency (the ring runs at
    this frequency whatever vctrl).
    """

    def __init__(self, blocks, temperature=None):
        self.blocks = blocks
        network = blocks.filter
        a_filter, b, _ = network.state_space()
        a_tune, b_tune, c_tune, d_tune = blocks.tuning.state_space()
        size = 3 + a_tune.shape[0]
        a = np.zeros((size, size))
        a[:3, :3] = a_filter
        a[3:, 2] = b_tune
        a[3:, 3:] = a_tune
        ring_row = [0.0, 0.0, d_tune, *c_tune]
        self.pump_input = b.tolist() + [0.0] * (size - 3)

        g_switch = 1 / blocks.preset.r_switch
        g_ladder = 1 / blocks.preset.r_ladder
        total = g_ladder + 2 * g_switch
        shared = g_switch * g_switch / total
        preset = np.array(a)
        preset[0, 0] += (shared - g_switch) / network.c1
        preset[0, 1] += shared / network.c1
        preset[1, 0] += shared / network.c2
        preset[1, 1] += (shared - g_switch) / network.c2
        feed = g_switch * g_ladder / total
        self.tap_input = [feed / network.c1, feed / network.c2] + [0.0] * (size - 2)
        self.networks = {False: _Network(a, ring_row), True: _Network(preset, ring_row)}
        self.ring_row = ring_row
        self.size = size

        self.t = 0.0
        self.x = [0.0] * size
        self.phase = 0.0
        self.period_start = 0.0
        self.target = float(RATIO_BASE)
        self.arrivals = collections.deque()
        self.ratio_due = False

        self.band = 0
        self.code = 0
        self.preset_sel = 1
        self.preset_en = False
        self.bias_en = False
        self.cp_en = False
        self.pfd_en = False
        self.temperature = blocks.ring.temperature if temperature is None else temperature

        self._input_key = None
        self._input = None

        self.ring_scale = 1.0
        self.ring_dead = False
        self.forced_frequency = None
        self._scale_key = None
        self._scale = 1.0

        self.up = False
        self.down = False
        self.single_since = None
        self.reset_until = None
        self.reset_current = 0.0

        self.ref_times = []
        self.ref_phase = []
        self.ref_vctrl = []
        self.div_times = []
        self.counts_ended = 0

    # -----------------------------------------------------------------------
    # Controls and inputs
    # -----------------------------------------------------------------------
    @property
    def vctrl(self):
        return self.x[2]

    @property
    def cpout(self):
        return self.x[1]

    @property
    def tune(self):
        """v(tune), the control voltage as the ring's tail currents follow it"""
        return sum(map(operator.mul, self.ring_row, self.x))

    def set_controls(self, band=None, code=None, preset_sel=None, preset_en=None, bias_en=None,
                     cp_en=None, pfd_en=None):
        if band is not None:
            self.band = int(band)
        if code is not None:
            self.code = int(code)
        if preset_sel is not None:
            self.preset_sel = int(preset_sel)
        if preset_en is not None:
            self.preset_en = bool(preset_en)
        if bias_en is not None:
            if bias_en and not self.bias_en:
                self.phase = 0.0
                self.period_start = 0.0
                self.target = float(RATIO_BASE)
            self.bias_en = bool(bias_en)
        if cp_en is not None:
            self.cp_en = bool(cp_en)
        if pfd_en is not None:
            self.pfd_en = bool(pfd_en)
            if not self.pfd_en:
                self.up = self.down = False
                self.single_since = None

    def set_ratio(self, ratio):
        """Length of the period that began at the last counter end, in ring cycles."""
        target = self.period_start + ratio
        if self.phase >= target:
            raise RuntimeError(f"ratio {ratio} came after its period had ended, at {self.t * 1e6:.4f} us")
        self.target = target
        self.ratio_due = False

    def running(self):
        return self.bias_en and not self.ring_dead

    def ring_frequency(self, v):
        """Frequency and its slope against v(vctrl)."""
        if not self.running():
            return 0.0, 0.0
        if self.forced_frequency is not None:
            return self.forced_frequency, 0.0
        ring = self.blocks.ring
        key = (self.ring_scale, self.temperature)
        if key != self._scale_key:
            self._scale_key = key
            self._scale = self.ring_scale * ring.factor(self.temperature) / ring.factor(ring.temperature)
        scale = self._scale
        frequency, slope = ring.segment(self.band, v)
        return frequency * scale, slope * scale

    # -----------------------------------------------------------------------
    # PFD
    # -----------------------------------------------------------------------
    def _edge(self, t, mine):
        """An edge at t sets UP ('up') or DN ('down'); both start the reset."""
        if not self.pfd_en or self.reset_until is not None:
            return
        if getattr(self, mine):
            return
        setattr(self, mine, True)
        if self.up and self.down:
            error = (t - self.single_since) * (1 if mine == "down" else -1)
            law = self.blocks.pump
            self.reset_current = law.residual(error) / RESET_TIME
            self.reset_until = t + RESET_TIME
            self.single_since = None
        else:
            self.single_since = t

    def ref_edge(self, t):
        self.run_until(t)
        self.ref_times.append(t)
        self.ref_phase.append(self.phase)
        self.ref_vctrl.append(self.x[2])
        self._edge(t, "up")

    def div_edge(self, t):
        self.run_until(t)
        if self.arrivals and abs(self.arrivals[0] - t) < 1e-15:
            self.arrivals.popleft()
        self.div_times.append(t)
        self._edge(t, "down")

    def next_arrival(self):
        return self.arrivals[0] if self.arrivals else math.inf

    # -----------------------------------------------------------------------
    # Pump current and filter
    # -----------------------------------------------------------------------
    def pump_current(self):
        if not (self.cp_en and self.bias_en):
            return 0.0
        if self.reset_until is not None:
            current = self.reset_current
        elif self.up != self.down:
            current = self.blocks.pump.current(self.code) * (1 if self.up else -1)
        else:
            return 0.0
        if current > 0 and self.x[1] > self.blocks.vdd33 - PUMP_HEADROOM:
            return 0.0
        if current < 0 and self.x[1] < PUMP_HEADROOM:
            return 0.0
        return current

    def _inputs(self):
        current = self.pump_current()
        key = (current, self.preset_en, self.preset_sel if self.preset_en else None)
        if key == self._input_key:
            return self._input
        b = [current * value for value in self.pump_input]
        if self.preset_en:
            tap = self.blocks.preset.taps[min(self.preset_sel, 2)]
            b = [b[k] + tap * self.tap_input[k] for k in range(self.size)]
        self._input_key, self._input = key, (self.networks[self.preset_en], b)
        return self._input

    @staticmethod
    def _solve(network, z0, w, h):
        """Modes after h, and the integral of v(tune) over h."""
        # phi1 and phi2 written out in line, and phi2 left out for an
        # undriven mode, because this loop takes most of a run's time. The
        # sums are those of the two functions, term for term.
        modes, area = [], 0.0
        exp, expm1 = math.exp, math.expm1
        for rate, to_ring, start, drive in zip(network.rates, network.to_ring, z0, w):
            z = rate * h
            first = 1.0 + z / 2 + z * z / 6 if abs(z) < 1e-5 else expm1(z) / z
            if drive == 0.0:
                modes.append(exp(z) * start + h * first * drive)
                area += to_ring * (h * first * start + 0.0)
                continue
            second = 0.5 + z / 6 + z * z / 24 if abs(z) < 1e-3 else (expm1(z) - z) / (z * z)
            modes.append(exp(z) * start + h * first * drive)
            area += to_ring * (h * first * start + h * h * second * drive)
        return modes, area

    def _step(self, network, b, h):
        """Node voltages and ring phase after h, with constant inputs."""
        z0, w = network.modes(self.x), network.drive(b)
        modes, area = self._solve(network, z0, w, h)
        v0 = self.tune
        frequency, slope = self.ring_frequency(v0)
        return network.nodes(modes), self.phase + frequency * h + slope * (area - v0 * h), (z0, w, v0,
                                                                                         frequency, slope)

    def _crossing(self, network, start, h):
        """Time within h at which the ring phase reaches the target."""
        z0, w, v0, frequency, slope = start
        goal = self.target - self.phase

        def advance(tau):
            modes, area = self._solve(network, z0, w, tau)
            v = sum(map(operator.mul, network.to_ring, modes))
            return frequency * tau + slope * (area - v0 * tau), frequency + slope * (v - v0)

        low, high = 0.0, h
        tau = min(max(goal / frequency, 0.0), h) if frequency > 0 else h / 2
        for _ in range(30):
            value, rate = advance(tau)
            if abs(value - goal) < 1e-9:
                break
            if value < goal:
                low = tau
            else:
                high = tau
            tau = tau - (value - goal) / rate if rate > 0 else 0.5 * (low + high)
            if not (low < tau < high):
                tau = 0.5 * (low + high)
        return tau

    def run_until(self, t_stop):
        """Advance to t_stop, or to the first divider counter end before it.

        Returns the time reached. A counter end queues a div_clk arrival one
        chain delay later.
        """
        while self.t < t_stop - 1e-18:
            end = min(t_stop, self.t + MAX_STEP)
            if self.reset_until is not None:
                end = min(end, self.reset_until)
            h = end - self.t
            network, b = self._inputs()
            nodes, phase, start = self._step(network, b, h)
            if self.running() and phase >= self.target and not self.ratio_due:
                tau = self._crossing(network, start, h)
                z0, w = start[0], start[1]
                modes, _ = self._solve(network, z0, w, tau)
                self.x = network.nodes(modes)
                self.t += tau
                self.phase = self.target
                self.period_start = self.target
                self.target = self.period_start + RATIO_BASE
                self.ratio_due = True
                self.counts_ended += 1
                self.arrivals.append(self.t + self.blocks.delay)
                return self.t
            self.x, self.phase, self.t = nodes, phase, end
            if self.reset_until is not None and self.t >= self.reset_until - 1e-18:
                self.reset_until = None
                self.up = self.down = False
        self.t = max(self.t, t_stop)
        return self.t


# ---------------------------------------------------------------------------
# Calibration as the logic does it, on the tables
# ---------------------------------------------------------------------------
def choose_band(frequency, target, bands=16):
    """Binary search at vmid with the neighbour check."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if trial < bands and frequency(trial) >= target:
            code = trial
    if code < bands - 1 and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code


def predicted_trim(ring, n, taps, f_ref=F_REF):
    """Band and pump code that the calibration should reach at ratio n, with
    the preset taps (vlo, vmid, vhi)."""
    vlo, vmid, vhi = taps
    band = choose_band(lambda b: ring.frequency(b, vmid), n * f_ref, ring.bands)
    count_lo = loop.gain_count(ring.frequency(band, vlo), f_ref)
    count_hi = loop.gain_count(ring.frequency(band, vhi), f_ref)
    return band, loop.pump_code(n, count_lo, count_hi)


# ---------------------------------------------------------------------------
# Stand-alone closed loop, without the logic
# ---------------------------------------------------------------------------
def run_locked(blocks, band, code, ratios, vctrl, cycles, temperature=None):
    """Closed loop with fixed controls, started at vctrl with the first
    div_clk edge on the first reference edge. ratios gives one ratio for
    each divider period, repeated if short. Returns the model with its records.
    """
    model = LoopModel(blocks, temperature)
    model.set_controls(band=band, code=code, bias_en=True, cp_en=True, pfd_en=True, preset_en=False)
    model.x = [vctrl] * model.size
    period = 1 / blocks.f_ref
    frequency, _ = model.ring_frequency(vctrl)
    model.target = frequency * (period - blocks.delay)
    index = 0
    for cycle in range(1, cycles + 1):
        edge = cycle * period
        while True:
            arrival = model.next_arrival()
            if arrival <= edge:
                model.div_edge(arrival)
                model.set_ratio(int(ratios[index % len(ratios)]))
                index += 1
                continue
            if model.run_until(edge) >= edge and model.next_arrival() > edge:
                break
        model.ref_edge(edge)
    return model
