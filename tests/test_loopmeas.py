# ---------------------------------------------------------------------------
# test_loopmeas.py: closed-loop measurement checks
# ---------------------------------------------------------------------------
import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loopmeas as lm


def sine(frequency, duration, steps=200):
    time = np.linspace(0.0, duration, int(duration * frequency * steps) + 1)
    return time, np.sin(2 * np.pi * frequency * time)


def test_crossings_of_a_sine():
    time, value = sine(3e9, 10e-9)
    rising = lm.crossings(time, value, 0.0, rising=True)
    falling = lm.crossings(time, value, 0.0, rising=False)
    assert np.allclose(np.diff(rising), 1 / 3e9, rtol=1e-4)
    assert falling[0] == pytest.approx(0.5 / 3e9, rel=1e-3)
    assert rising[0] == pytest.approx(1 / 3e9, rel=1e-3)


def test_crossings_reject_garbled_input():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([], [], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_counts_between_a_known_ratio_sequence():
    ratios = np.array([24, 25, 23, 27, 24])
    fast = np.arange(ratios.sum() + 1) * 1.0
    slow = np.concatenate([[0.0], np.cumsum(ratios)]) - 0.1
    slow[0] = -0.1
    assert list(lm.counts_between(fast, slow)) == list(ratios)


def test_phase_errors_sign_and_size():
    ref = np.arange(10) * 8e-9
    late = ref + 30e-12
    early = ref - 50e-12
    assert np.allclose(lm.phase_errors(ref, late), 30e-12)
    assert np.allclose(lm.phase_errors(ref, early), -50e-12)


def test_correction_signs_counts_wrong_signs():
    errors = np.array([50e-12, -60e-12, 5e-12, 80e-12])
    right, counted = lm.correction_signs(errors, np.array([1.0, -1.0, -1.0, 1.0]))
    assert (right, counted) == (3, 3)
    right, counted = lm.correction_signs(errors, np.array([-1.0, 1.0, 1.0, 1.0]))
    assert (right, counted) == (1, 3)
    with pytest.raises(lm.MeasureError):
        lm.correction_signs(errors, np.ones(2))
