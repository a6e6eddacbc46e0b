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


# ---------------------------------------------------------------------------
# Edge delivery and pulse width
# ---------------------------------------------------------------------------
def test_unpaired_edges_of_a_clean_path():
    logic = np.arange(20) * 8e-9 + 1e-9
    assert lm.unpaired_edges(logic, logic + 60e-12) == (0, 0)


def test_unpaired_edges_catch_one_dropped_edge():
    logic = np.arange(20) * 8e-9 + 1e-9
    pfd = np.delete(logic + 60e-12, 7)
    assert lm.unpaired_edges(logic, pfd) == (1, 0)


def test_unpaired_edges_catch_an_edge_of_no_logic_edge():
    logic = np.arange(20) * 8e-9 + 1e-9
    pfd = np.sort(np.append(logic + 60e-12, 50.3e-9))
    assert lm.unpaired_edges(logic, pfd) == (0, 1)


def test_unpaired_edges_catch_a_late_edge_as_both():
    logic = np.arange(20) * 8e-9 + 1e-9
    pfd = logic + 60e-12
    pfd[5] += 0.9e-9
    assert lm.unpaired_edges(logic, pfd) == (1, 1)
    pfd = logic + 60e-12
    pfd[5] -= 0.4e-9
    assert lm.unpaired_edges(logic, pfd) == (1, 1)


def test_unpaired_edges_leave_the_end_of_the_run_out():
    logic = np.arange(20) * 8e-9 + 1e-9
    pfd = (logic + 60e-12)[:-1]
    assert lm.unpaired_edges(logic, pfd) == (1, 0)
    assert lm.unpaired_edges(logic, pfd, end=logic[-1] + 0.1e-9) == (0, 0)


def test_unpaired_edges_reject_garbled_input():
    logic = np.arange(5) * 8e-9
    with pytest.raises(lm.MeasureError):
        lm.unpaired_edges(logic[::-1], logic)
    with pytest.raises(lm.MeasureError):
        lm.unpaired_edges(logic, np.append(logic, np.nan))
    with pytest.raises(lm.MeasureError):
        lm.unpaired_edges([], logic)
    with pytest.raises(lm.MeasureError):
        lm.unpaired_edges(logic, logic, window=(0.5e-9, 0.1e-9))


def square(edges, width, stop, step=10e-12, high=1.2):
    """Samples of pulses starting at edges, each width long."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start, length in zip(np.atleast_1d(edges), np.broadcast_to(width, np.shape(edges))):
        value[(time >= start) & (time < start + length)] = high
    return time, value


def test_pulses_starts_and_widths():
    time, value = square([1e-9, 9e-9], [0.6e-9, 2.5e-9], 20e-9)
    starts, widths = lm.pulses(time, value, 0.6)
    assert np.allclose(starts, [1e-9, 9e-9], atol=10e-12)
    assert np.allclose(widths, [0.6e-9, 2.5e-9], atol=10e-12)


def test_pulses_end_a_stuck_output_at_the_end_of_the_record():
    time, value = square([1e-9, 9e-9], [0.6e-9, 30e-9], 20e-9)
    starts, widths = lm.pulses(time, value, 0.6)
    assert widths[-1] == pytest.approx(20e-9 - 9e-9, abs=20e-12)


def test_reset_pulse_is_the_shorter_of_each_pair_in_either_order():
    up = (np.array([1e-9, 9e-9, 17e-9]), np.array([1.6e-9, 0.55e-9, 0.55e-9]))
    down = (np.array([2.05e-9, 8.5e-9, 17.1e-9]), np.array([0.55e-9, 1.05e-9, 0.45e-9]))
    assert lm.reset_pulse(up, down) == pytest.approx(0.55e-9)
    assert lm.reset_pulse(down, up) == pytest.approx(0.55e-9)
    with pytest.raises(lm.MeasureError):
        lm.reset_pulse((np.array([1e-9]), np.array([0.5e-9])), (np.array([5e-9]), np.array([0.5e-9])))


def test_long_pulses_catch_one_long_pulse():
    ref = np.arange(10) * 8e-9
    errors = np.full(10, 1e-9)
    starts = ref + 0.3e-9
    widths = errors + 0.55e-9 + 0.1e-9
    assert lm.long_pulses(starts, widths, ref, errors, 0.55e-9) == 0
    widths[4] = 6e-9
    assert lm.long_pulses(starts, widths, ref, errors, 0.55e-9) == 1
    # the limit follows the error of the pulse's own cycle
    errors[4] = 5.5e-9
    assert lm.long_pulses(starts, widths, ref, errors, 0.55e-9) == 0


def test_long_pulses_take_the_size_of_a_negative_error():
    ref = np.arange(4) * 8e-9
    errors = np.array([-1e-9, -1e-9, 1e-9, 1e-9])
    starts = ref + errors + 0.3e-9
    widths = np.array([1.6e-9, 1.8e-9, 0.55e-9, 2.0e-9])
    assert lm.long_pulses(starts, widths, ref, errors, 0.55e-9) == 2


def test_long_pulses_reject_garbled_input():
    ref = np.arange(4) * 8e-9
    with pytest.raises(lm.MeasureError):
        lm.long_pulses(ref, ref[:3], ref, np.zeros(4), 0.5e-9)
    with pytest.raises(lm.MeasureError):
        lm.long_pulses(ref, np.full(4, 1e-9), ref, np.zeros(3), 0.5e-9)
    with pytest.raises(lm.MeasureError):
        lm.long_pulses(ref, np.full(4, np.nan), ref, np.zeros(4), 0.5e-9)
    with pytest.raises(lm.MeasureError):
        lm.long_pulses(ref, np.full(4, 1e-9), ref, np.zeros(4), 0.0)


# ---------------------------------------------------------------------------
# Charge law
# ---------------------------------------------------------------------------
SWEEP = np.array([-1.0e-9, -0.82e-9, -0.6e-9, -0.41e-9, -0.3e-9, -0.18e-9, -0.1e-9, 0.05e-9, 0.2e-9, 0.35e-9])
NOISE = np.array([0.3, -0.2, 0.1, -0.4, 0.2, 0.0, -0.1, 0.3, -0.3, 0.1]) * 1e-15


def test_charge_law_of_a_known_slope_and_offset():
    # 0.1 fC/ps, zero charge at -40 ps
    charges = 100e-6 * (SWEEP + 40e-12) + NOISE
    law = lm.charge_law(SWEEP, charges)
    assert law.slope == pytest.approx(100e-6, rel=0.01)
    assert law.offset == pytest.approx(-40e-12, abs=3e-12)
    assert law.residual == pytest.approx(np.std(NOISE), rel=0.5)
    assert law.band == pytest.approx(3 * law.residual / law.slope)
    assert list(law.judged) == list(np.abs(SWEEP + 40e-12) > law.band)
    assert lm.law_holds(law) == []
    # the same cycles in the other order give the same law
    backward = lm.charge_law(SWEEP[::-1], charges[::-1])
    assert backward.offset == pytest.approx(law.offset, abs=1e-15)
    assert backward.judged.sum() == law.judged.sum()


def test_charge_law_fails_a_slope_of_the_wrong_sign():
    law = lm.charge_law(SWEEP, -100e-6 * (SWEEP + 40e-12) + NOISE)
    assert law.slope < 0
    assert "slope of the wrong sign" in lm.law_holds(law)


def test_charge_law_fails_too_few_judged_cycles():
    # every error within three residuals of the offset
    errors = np.array([-12e-12, -8e-12, -4e-12, 0.0, 4e-12, 8e-12, 12e-12])
    charges = 100e-6 * errors + np.array([2, -2, 2, -2, 2, -2, 2]) * 1e-15
    law = lm.charge_law(errors, charges)
    assert law.judged.sum() < 5
    assert any("fewer than 5" in reason for reason in lm.law_holds(law))
    assert lm.law_holds(law, minimum=int(law.judged.sum())) == []


def test_charge_law_fails_a_judged_cycle_of_the_wrong_sign():
    # twenty clean cycles and one at +100 ps that draws DN charge
    errors = np.linspace(-1e-9, 0.5e-9, 20)
    charges = 100e-6 * errors + np.resize([0.05e-15, -0.05e-15], 20)
    law = lm.charge_law(np.append(errors, 100e-12), np.append(charges, -0.5e-15))
    assert law.judged[-1] and not law.right[-1]
    assert lm.law_holds(law) == ["1 judged cycles of the wrong sign"]
    clean = lm.charge_law(errors, charges)
    assert lm.law_holds(clean) == [] and clean.right.all()


def test_charge_law_rejects_garbled_or_missing_input():
    with pytest.raises(lm.MeasureError):
        lm.charge_law(SWEEP, np.where(np.arange(SWEEP.size) == 3, np.nan, 1e-15))
    with pytest.raises(lm.MeasureError):
        lm.charge_law(SWEEP, np.ones(4))
    with pytest.raises(lm.MeasureError):
        lm.charge_law([], [])
    with pytest.raises(lm.MeasureError):
        lm.charge_law(np.full(5, 1e-10), np.arange(5) * 1e-15)
    with pytest.raises(lm.MeasureError):
        lm.charge_law(SWEEP, np.zeros_like(SWEEP))


def test_cumulative_charge_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time < 2.5e-9), 100e-6, 0.0) - np.where(time > 8e-9, 10e-6, 0.0)
    charge = lm.cumulative_charge(time, current)
    assert charge[0] == 0
    assert np.interp(5e-9, time, charge) == pytest.approx(50e-15, rel=1e-3)
    assert charge[-1] == pytest.approx(50e-15 - 20e-15, rel=1e-3)
    with pytest.raises(lm.MeasureError):
        lm.cumulative_charge(time[::-1], current)
