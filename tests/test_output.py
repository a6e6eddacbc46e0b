# ---------------------------------------------------------------------------
# test_output.py: gate bench pulse, duty and stuck-low arithmetic
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gate_post  # noqa: E402

VDD = 1.2
PERIOD = 333e-12
EDGE = 20e-12
CASES = pathlib.Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------
def train(levels, step=1e-12):
    """Trapezoid wave from (duration, level) pairs, 20 ps edges, 1 ps samples."""
    corners_t, corners_v = [0.0], [levels[0][1]]
    now = 0.0
    for duration, level in levels:
        if level != corners_v[-1]:
            corners_t.append(now + EDGE)
            corners_v.append(level)
        now += duration
        corners_t.append(now)
        corners_v.append(level)
    time = np.arange(0.0, now, step)
    return time, np.interp(time, corners_t, corners_v)


def clock(cycles, high=0.5):
    return [(high * PERIOD, VDD), ((1 - high) * PERIOD, 0.0)] * cycles


# ---------------------------------------------------------------------------
# Pulse widths
# ---------------------------------------------------------------------------
def test_short_high_pulse_is_found():
    time, value = train([(1e-9, 0.0)] + clock(4) + [(0.30 * PERIOD, VDD), (2e-9, 0.0)])
    assert gate_post.min_pulse_pct(time, value, VDD, PERIOD) == pytest.approx(30.0, abs=1.0)


@pytest.mark.parametrize("short_high, short_low", [(0.35, 0.25), (0.25, 0.35)])
def test_worst_pulse_in_either_order(short_high, short_low):
    levels = [(1e-9, 0.0)] + clock(3) + [(short_high * PERIOD, VDD), (short_low * PERIOD, 0.0)] + clock(3)
    levels += [(2e-9, 0.0)]
    time, value = train(levels)
    assert gate_post.min_pulse_pct(time, value, VDD, PERIOD) == pytest.approx(25.0, abs=1.0)


def test_runt_below_middle_counts_as_zero():
    levels = [(1e-9, 0.0)] + clock(4) + [(0.5e-9, 0.0), (60e-12, 0.45), (1e-9, 0.0)]
    time, value = train(levels)
    assert gate_post.min_pulse_pct(time, value, VDD, PERIOD) == 0.0


def test_runt_past_middle_counts_as_zero():
    levels = [(1e-9, 0.0)] + clock(4) + [(0.5e-9, 0.0), (150e-12, 0.8), (1e-9, 0.0)]
    time, value = train(levels)
    assert gate_post.min_pulse_pct(time, value, VDD, PERIOD) == 0.0


def test_full_clock_gives_half_period():
    time, value = train([(1e-9, 0.0)] + clock(10) + [(1e-9, 0.0)])
    assert gate_post.min_pulse_pct(time, value, VDD, PERIOD) == pytest.approx(50.0, abs=1.0)


# ---------------------------------------------------------------------------
# Duty cycle, period, latency and power
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("high", [0.40, 0.58])
def test_duty_keeps_its_sense(high):
    time, value = train([(1e-9, 0.0)] + clock(12, high) + [(1e-9, 0.0)])
    assert gate_post.duty_pct(time, value, VDD, PERIOD) == pytest.approx(100 * high, abs=1.0)


def test_period_from_reference():
    time = np.arange(0.0, 5e-9, 1e-12)
    value = 3.15 + 0.15 * np.sign(np.sin(2 * np.pi * time / PERIOD + 0.3))
    assert gate_post.period_of(time, value) == pytest.approx(PERIOD, rel=0.01)


def test_latency_of_known_delay():
    delay = 1.2e-9
    enable_time, enable = train([(2e-9, 0.0), (6e-9, VDD)])
    _, output = train([(2e-9 + delay, 0.0)] + clock(12) + [(6e-9 - delay - 12 * PERIOD, 0.0)])
    found = gate_post.enable_latency(enable_time, enable, output[:enable.size], VDD)
    assert found == pytest.approx(delay, abs=2e-12)


def test_power_of_known_current():
    time, enable = train([(1e-9, 0.0), (6e-9, VDD), (1e-9, 0.0)])
    current = np.full(time.size, -1e-3)
    assert gate_post.enabled_power(time, enable, current, VDD, PERIOD) == pytest.approx(1.2e-3, rel=1e-3)


# ---------------------------------------------------------------------------
# Stuck-low check
# ---------------------------------------------------------------------------
def test_stuck_low_passes_and_fails():
    time, fast = train(clock(20))
    quiet = np.zeros(time.size)
    assert gate_post.stuck_low(time, fast, quiet, VDD, 1 / PERIOD) == 1
    bump = quiet.copy()
    bump[time.size // 2: time.size // 2 + 30] = 0.5
    assert gate_post.stuck_low(time, fast, bump, VDD, 1 / PERIOD) == 0


def test_stuck_low_needs_a_running_clock():
    time = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(gate_post.MeasurementError):
        gate_post.stuck_low(time, np.full(time.size, 0.6), np.zeros(time.size), VDD, 1 / PERIOD)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_missing_file_raises(tmp_path):
    with pytest.raises(gate_post.MeasurementError):
        gate_post.read_waves(tmp_path / "gate_wave.data")


def test_garbled_file_raises():
    with pytest.raises(gate_post.MeasurementError):
        gate_post.read_waves(CASES / "output_garbled.data")


def test_no_pulses_raises():
    time = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(gate_post.MeasurementError):
        gate_post.min_pulse_pct(time, np.zeros(time.size), VDD, PERIOD)


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(gate_post.MeasurementError):
        gate_post.main()
