# ---------------------------------------------------------------------------
# test_ring.py: ring bench frequency, overlap and drift arithmetic
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift_post  # noqa: E402
import ring_post  # noqa: E402
from ring_post import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sine(freq, cycles=20, steps=50, phase=0.3, amplitude=0.3):
    time = np.arange(int(cycles * steps)) / (freq * steps)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


# ---------------------------------------------------------------------------
# Frequency from zero crossings
# ---------------------------------------------------------------------------
def test_known_sine():
    time, signal = sine(3.0e9)
    assert ring_post.frequency(time, signal) == pytest.approx(3.0e9, rel=1e-4)


def test_start_up_is_dropped():
    slow_time, slow = sine(1.0e9, cycles=10)
    fast_time, fast = sine(4.0e9, cycles=40)
    time = np.concatenate([slow_time, slow_time[-1] + 1e-12 + fast_time])
    signal = np.concatenate([slow, fast])
    assert ring_post.frequency(time, signal, skip=0.6) == pytest.approx(4.0e9, rel=1e-3)


def test_rising_edges_only():
    time, signal = sine(2.0e9)
    edges = ring_post.rising_crossings(time, signal)
    assert np.all(np.interp(edges + 1e-12, time, signal) > 0)
    assert np.diff(edges).mean() == pytest.approx(0.5e-9, rel=1e-4)


def test_flat_signal_raises():
    time = np.linspace(0, 5e-9, 500)
    with pytest.raises(MeasureError):
        ring_post.frequency(time, np.full_like(time, 0.2))


def test_garbled_input_raises():
    with pytest.raises(MeasureError):
        ring_post.rising_crossings([0, 1, 2], [0.1, float("nan"), -0.1])
    with pytest.raises(MeasureError):
        ring_post.frequency([], [])
    with pytest.raises(MeasureError):
        ring_post.read_run(CASES / "ring_garbled.data")
    with pytest.raises(MeasureError):
        ring_post.read_run(CASES / "no_such_run.data")


def test_oscillation_check():
    time, signal = sine(2.0e9)
    assert ring_post.oscillates(time, signal)
    decayed = signal * np.exp(-time / 0.5e-9)
    assert not ring_post.oscillates(time, decayed)


# ---------------------------------------------------------------------------
# Band figures
# ---------------------------------------------------------------------------
FAST = [(0.8, 4.00e9), (1.6, 4.20e9), (2.4, 4.40e9)]
SLOW = [(0.8, 3.70e9), (1.6, 3.90e9), (2.4, 4.10e9)]
SLOWER = [(0.8, 3.60e9), (1.6, 3.75e9), (2.4, 3.90e9)]


def test_overlap_known():
    # 4.10 - 4.00 shared, over the wider span of 0.40 GHz
    assert ring_post.overlap_pct({0: FAST, 1: SLOW}) == pytest.approx(25.0)


def test_overlap_both_orders():
    forward = ring_post.overlap_pct({0: FAST, 1: SLOW, 2: SLOWER})
    backward = ring_post.overlap_pct({0: SLOWER, 1: SLOW, 2: FAST})
    assert forward == pytest.approx(backward)
    # the worst pair is FAST and SLOW, not SLOW and SLOWER (50 %)
    assert forward == pytest.approx(25.0)


def test_overlap_gap_is_negative():
    apart = [(0.8, 3.0e9), (2.4, 3.2e9)]
    assert ring_post.overlap_pct({0: FAST, 1: apart}) < 0


def test_overlap_bad_input_raises():
    with pytest.raises(MeasureError):
        ring_post.overlap_pct({0: FAST})
    with pytest.raises(MeasureError):
        ring_post.overlap_pct({0: FAST, 2: SLOW})
    with pytest.raises(MeasureError):
        ring_post.overlap_pct({0: FAST, 1: [(0.8, 3.0e9), (2.4, 3.0e9)]})


def test_gain_and_linearity():
    assert ring_post.mean_gain(FAST) == pytest.approx(250e6)
    bent = [(0.8, 4.0e9), (1.6, 4.24e9), (2.4, 4.40e9)]
    # local slopes 300 and 200 MHz/V against a mean of 250 MHz/V
    assert ring_post.linearity_pct(bent) == pytest.approx(20.0)
    assert ring_post.linearity_pct(list(reversed(bent))) == pytest.approx(20.0)


def test_curve_bad_input_raises():
    with pytest.raises(MeasureError):
        ring_post.curve([(1.0, 3e9)])
    with pytest.raises(MeasureError):
        ring_post.curve([(1.0, 3e9), (1.0, 3.1e9)])
    with pytest.raises(MeasureError):
        ring_post.linearity_pct([(0.8, 3e9), (2.4, 3e9)])


# ---------------------------------------------------------------------------
# Drift against the span left
# ---------------------------------------------------------------------------
def test_span_left_known():
    # sides 0.30 and 0.20 GHz, larger step 0.20 GHz, so 0.10 GHz of 3.0 GHz
    left = drift_post.span_left_pct(2.8e9, 3.0e9, 3.3e9, [3.15e9, 2.8e9])
    assert left == pytest.approx(100 * 0.1 / 3.0)
    assert drift_post.span_left_pct(2.8e9, 3.0e9, 3.3e9, [2.8e9, 3.15e9]) == pytest.approx(left)


def test_drift_known():
    assert drift_post.drift_pct([2.9e9, 3.1e9, 3.0e9], 3.0e9) == pytest.approx(100 * 0.2 / 3.0)
    assert drift_post.drift_pct([3.1e9, 2.9e9], 3.0e9) == pytest.approx(100 * 0.2 / 3.0)


def test_drift_bad_input_raises():
    with pytest.raises(MeasureError):
        drift_post.span_left_pct(3.0e9, 2.9e9, 3.3e9, [3.1e9])
    with pytest.raises(MeasureError):
        drift_post.span_left_pct(2.8e9, 3.0e9, 3.3e9, [])
    with pytest.raises(MeasureError):
        drift_post.drift_pct([3.0e9], 3.0e9)
