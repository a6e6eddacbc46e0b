# ---------------------------------------------------------------------------
# test_loop_model_sim.py: behavioural simulator and lock judge
# ---------------------------------------------------------------------------
import math
import pathlib
import sys
import time

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, pll_sim           # noqa: E402

F_REF = 125e6
PERIOD = 1 / F_REF


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def record(n=24.3, ppm=0.0, error=0.0, cycles=200):
    edges = PERIOD * np.arange(1, cycles + 1)
    phase = n * (1 + ppm * 1e-6) * F_REF * edges
    return edges, phase, np.full(cycles, error)


def test_judge_locked_record():
    verdict = pll_sim.judge_lock(*record(), 24.3, F_REF)
    assert verdict.locked
    assert verdict.frequency_error_ppm == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_judge_frequency_off(ppm):
    verdict = pll_sim.judge_lock(*record(ppm=ppm), 24.3, F_REF)
    assert not verdict.locked
    assert verdict.frequency_error_ppm == pytest.approx(ppm, rel=1e-6)


def test_judge_just_inside_frequency():
    assert pll_sim.judge_lock(*record(ppm=90.0), 24.3, F_REF).locked


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_worst_phase_either_way(sign):
    edges, phase, error = record(error=20e-12)
    error[150:166] = sign * 150e-12
    error[100:116] = -sign * 60e-12
    verdict = pll_sim.judge_lock(edges, phase, error, 24.3, F_REF)
    assert not verdict.locked
    assert verdict.worst_phase_error == pytest.approx(150e-12, rel=1e-9)


def test_judge_ignores_phase_before_window():
    edges, phase, error = record(error=0.0)
    error[:40] = 2e-9
    assert pll_sim.judge_lock(edges, phase, error, 24.3, F_REF).locked


def test_judge_short_record_raises():
    with pytest.raises(ValueError, match="shorter"):
        pll_sim.judge_lock(*record(cycles=40), 24.3, F_REF)


def test_judge_garbled_record_raises():
    edges, phase, error = record()
    phase[-3] = np.nan
    with pytest.raises(ValueError):
        pll_sim.judge_lock(edges, phase, error, 24.3, F_REF)
    with pytest.raises(ValueError):
        pll_sim.judge_lock(edges, phase[:-1], error, 24.3, F_REF)


def test_settle_time_of_decaying_error():
    # Frequency error 1 % decaying with tau, averaged over the window W:
    # 0.01 exp(-t/tau) (tau/W) (exp(W/tau) - 1) = 100 ppm
    n, tau = 24, 0.5e-6
    width = 62 * PERIOD
    edges = PERIOD * np.arange(1, 1001)
    phase = n * F_REF * (edges + 0.01 * tau * (1 - np.exp(-edges / tau)))
    exact = tau * math.log(100 * (math.exp(width / tau) - 1) * tau / width)
    assert pll_sim.settle_time(edges, phase, n, F_REF) == pytest.approx(exact, abs=PERIOD)


def test_settle_time_never():
    edges, phase, _ = record(ppm=150.0)
    assert pll_sim.settle_time(edges, phase, 24.3, F_REF) == math.inf


def test_settle_time_picks_last_excursion():
    edges, phase, _ = record(n=24, cycles=400)
    phase[100:] += 0.2
    phase[250:] -= 0.2
    settle = pll_sim.settle_time(edges, phase, 24, F_REF)
    assert settle == pytest.approx(edges[250 + 62], abs=1e-15)


def test_settle_time_short_record_raises():
    edges, phase, _ = record(cycles=50)
    with pytest.raises(ValueError):
        pll_sim.settle_time(edges, phase, 24.3, F_REF)


# ---------------------------------------------------------------------------
# Behavioural runs
# ---------------------------------------------------------------------------
def trimmed(n=24, **changes):
    params, _, _ = loop.trimmed_at(n)
    return params.replace(**changes)


def test_phase_step_locks_and_zeroes_error():
    params = trimmed()
    tuning = pll_sim.TuningCurve.linear(params.kv, 24 * F_REF, 1.65)
    run = pll_sim.simulate(params, tuning, 24, 4e-6, 1.65, 1e-9)
    assert run.phase_error[0] == pytest.approx(1e-9, abs=1e-12)
    assert abs(run.phase_error[-1]) < 1e-12
    assert run.vctrl[-1] == pytest.approx(1.65, abs=1e-4)
    assert run.lock().locked


@pytest.mark.parametrize("offset", [0.4, -0.4])
def test_vctrl_moves_toward_lock(offset):
    params = trimmed()
    tuning = pll_sim.TuningCurve.linear(params.kv, 24 * F_REF, 1.65 + offset)
    run = pll_sim.simulate(params, tuning, 24, 5e-6, 1.65, 0.0)
    assert run.vctrl[-1] == pytest.approx(1.65 + offset, abs=1e-3)
    assert run.settle_time() < 4e-6


def test_behaviour_matches_linear_model():
    n = 24
    params = trimmed(n)
    tuning = pll_sim.TuningCurve.linear(params.kv, n * F_REF, 1.65)
    run = pll_sim.simulate(params, tuning, n, 3e-6, 1.65, 1e-9)
    t, error, _ = loop.phase_step_response(params, n, 1e-9, 3e-6)
    linear = np.interp(run.ref_edges - run.ref_edges[0], t, error)[:run.phase_error.size]
    kernel = np.ones(16) / 16
    gap = np.convolve(run.phase_error, kernel, "valid") - np.convolve(linear, kernel, "valid")
    assert np.max(np.abs(gap)) < 0.10e-9


@pytest.mark.parametrize("mismatch", [0.1, -0.1])
def test_pump_mismatch_static_error(mismatch):
    # In lock the UP and DN charges cancel.  The weaker branch stays on for
    # the reset pulse plus the phase error.
    params = trimmed(mismatch=mismatch, reset_delay=400e-12)
    tuning = pll_sim.TuningCurve.linear(params.kv, 24 * F_REF, 1.65)
    run = pll_sim.simulate(params, tuning, 24, 6e-6, 1.65, 0.0)
    up, down = 1 + mismatch / 2, 1 - mismatch / 2
    expected = -400e-12 * (up / down - 1) if up > down else 400e-12 * (down / up - 1)
    assert run.phase_error[-1] == pytest.approx(expected, rel=0.01)


def test_fractional_sequence_mean():
    sequence = pll_sim.modulator_sequence(24.3, 4000)
    assert sequence.min() >= 21 and sequence.max() <= 28
    assert sequence.mean() == pytest.approx(24.3, abs=1e-3)


def test_fractional_run_locks():
    params = trimmed(24.3)
    tuning = pll_sim.TuningCurve.linear(params.kv, 24.3 * F_REF, 2.0)
    cycles = 700
    run = pll_sim.simulate(params, tuning, pll_sim.modulator_sequence(24.3, cycles), 5e-6, 1.65,
                           1e-9, n_mean=24.3)
    verdict = run.lock()
    assert verdict.locked
    assert abs(verdict.frequency_error_ppm) < 30


def test_ten_microsecond_run_is_fast():
    params = trimmed(25.6)
    start = time.process_time()
    run = loop.settling_run(params, 25.6, duration=10e-6)
    assert time.process_time() - start < 5.0
    assert run.ref_edges.size >= 1249


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------
def test_short_ratio_sequence_raises():
    params = trimmed()
    tuning = pll_sim.TuningCurve.linear(params.kv, 24 * F_REF, 1.65)
    with pytest.raises(ValueError, match="at least"):
        pll_sim.simulate(params, tuning, np.full(10, 24), 1e-6, 1.65)


@pytest.mark.parametrize("ratio", [24.3, 0, np.array([24.0, 25.0] * 200)])
def test_non_integer_ratio_raises(ratio):
    params = trimmed()
    tuning = pll_sim.TuningCurve.linear(params.kv, 24 * F_REF, 1.65)
    with pytest.raises(ValueError):
        pll_sim.simulate(params, tuning, ratio, 1e-6, 1.65)


@pytest.mark.parametrize("table", [([1.0, 0.5], [3e9, 3.1e9]), ([0.5, 1.0], [3e9]),
                                   ([0.5, np.nan], [3e9, 3.1e9]), ([0.5, 1.0], [3e9, -1.0])])
def test_bad_tuning_table_raises(table):
    with pytest.raises(ValueError):
        pll_sim.TuningCurve(*table)


def test_tuning_curve_interpolates_and_holds():
    curve = pll_sim.TuningCurve([1.0, 2.0, 3.0], [2.9e9, 3.1e9, 3.2e9])
    assert curve(1.5) == pytest.approx(3.0e9)
    assert curve(2.5) == pytest.approx(3.15e9)
    assert curve(0.0) == pytest.approx(2.9e9)
    assert curve(4.0) == pytest.approx(3.2e9)
