# ---------------------------------------------------------------------------
# test_model_tuning.py: ring_ctrl's tuning response in the loop model
# ---------------------------------------------------------------------------
import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import model_bench                                   # noqa: E402
from model import events, loop, tuning               # noqa: E402
from model.blocks import MeasureError                # noqa: E402
from model.tuning import TuningResponse              # noqa: E402
from test_model_events import make_blocks            # noqa: E402

SWEEP = np.logspace(4, 8, 81)
POLE  = 20e6
DELAY = 4.4e-9


def measured(pole=POLE, delay=DELAY, gain=-0.038):
    """What the AC run gives: the response with a DC gain of either sign."""
    return gain * TuningResponse(pole, delay).response(SWEEP)


def write_table(path, steered, fixed, frequency=SWEEP):
    rows = [f"{f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}"
            for f, a, b in zip(frequency, steered, fixed)]
    path.write_text("frequency tune_re tune_im fix_re fix_im\n" + "\n".join(rows) + "\n")
    return path


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def test_single_pole_is_fitted_back():
    response, misfit = tuning.fit_response(SWEEP, measured(delay=0.0))
    assert response.pole == pytest.approx(POLE, rel=0.02)
    assert response.delay == 0.0
    assert misfit < 0.05


def test_pole_at_half_the_frequency_is_not_taken_for_the_first():
    response, _ = tuning.fit_response(SWEEP, measured(pole=POLE / 2, delay=0.0))
    assert response.pole == pytest.approx(POLE / 2, rel=0.02)
    assert abs(response.pole / POLE - 1) > 0.02


def test_pole_and_delay_are_fitted_back():
    response, misfit = tuning.fit_response(SWEEP, measured(gain=0.013))
    assert response.pole == pytest.approx(POLE, rel=0.02)
    assert response.delay == pytest.approx(DELAY, rel=0.02)
    assert response.lag_deg(2e6) == pytest.approx(math.degrees(math.atan(0.1) + 2 * math.pi * 2e6 * DELAY), abs=0.05)
    assert misfit < 0.05


def test_lead_lag_is_fitted_back():
    # ring_ctrl's follower lead at 13 MHz against a 19 MHz pole and 7.5 ns
    truth = TuningResponse(19e6, 7.5e-9, 13e6)
    response, misfit = tuning.fit_response(SWEEP, -0.04 * truth.response(SWEEP))
    assert misfit < 0.05
    assert response.lag_deg(2e6) == pytest.approx(truth.lag_deg(2e6), abs=0.05)
    assert math.isfinite(response.zero)
    # the same lag without the lead is a different response
    assert TuningResponse(19e6, 7.5e-9).lag_deg(2e6) - truth.lag_deg(2e6) > 3


def test_lead_lag_state_space_matches_its_response():
    truth = TuningResponse(19e6, 0.0, 13e6)
    a, b, c, d = truth.state_space()
    assert d == pytest.approx(19 / 13)
    for f in (1e6, 2e6, 20e6):
        s = 2j * math.pi * f
        direct = (c @ np.linalg.solve(s * np.eye(a.shape[0]) - a, b)) + d
        assert direct == pytest.approx(complex(truth.response(f)), rel=1e-9)
    with pytest.raises(ValueError):
        TuningResponse(math.inf, 0.0, 13e6)


def test_measured_lag_at_2_mhz():
    expected = math.degrees(math.atan(2e6 / POLE) + 2 * math.pi * 2e6 * DELAY)
    assert tuning.lag_deg(SWEEP, measured()) == pytest.approx(expected, abs=0.05)


def test_a_barely_lagging_response_fails_the_fit():
    with pytest.raises(MeasureError, match="above"):
        tuning.fit_response(SWEEP, np.exp(-1e-9j * np.arctan(SWEEP / 1e6)))


def test_two_poles_apart_fit_no_form():
    response = 1 / ((1 + 1j * SWEEP / 1e6) * (1 + 1j * SWEEP / 3e6))
    with pytest.raises(MeasureError, match="no form"):
        tuning.fit_response(SWEEP, response)


@pytest.mark.parametrize("change, message", [
    (lambda f, h: (f, np.conj(h)), "does not lag"),
    (lambda f, h: (f, 0 * h), "no gain"),
    (lambda f, h: (f, np.where(f > 1e6, np.nan, h)), "not finite"),
    (lambda f, h: (f[f < 5e6], h[f < 5e6]), "ends at"),
    (lambda f, h: (f[f > 1e5], h[f > 1e5]), "starts at"),
    (lambda f, h: (f[::-1], h[::-1]), "rise"),
    (lambda f, h: (f[:3], h[:3]), "rise"),
    (lambda f, h: (f, h[:-1]), "equal"),
])
def test_bad_responses_raise(change, message):
    with pytest.raises(MeasureError, match=message):
        tuning.fit_response(*change(SWEEP, measured()))


# ---------------------------------------------------------------------------
# AC output of the bench
# ---------------------------------------------------------------------------
def test_later_path_is_taken_in_either_column(tmp_path):
    slow, fast = measured(delay=5.4e-9, gain=0.013), measured(delay=4.4e-9)
    for steered, fixed, delay in ((slow, fast, 5.4e-9), (fast, slow, 5.4e-9)):
        response, figures = model_bench.tuning_response(write_table(tmp_path / "tuning.txt", steered, fixed))
        assert response.delay == pytest.approx(delay, rel=0.02)
        assert max(figures["steered"], figures["fixed"]) == pytest.approx(response.lag_deg(), abs=0.05)
        assert figures["steered"] != pytest.approx(figures["fixed"], abs=0.5)


@pytest.mark.parametrize("leading_column", ["steered", "fixed"])
def test_a_leading_path_is_left_out(tmp_path, leading_column):
    lagging = measured(delay=4.4e-9)
    leading = np.conj(measured(delay=5.4e-9, gain=0.013))
    steered, fixed = (leading, lagging) if leading_column == "steered" else (lagging, leading)
    response, figures = model_bench.tuning_response(write_table(tmp_path / "tuning.txt", steered, fixed))
    assert response.delay == pytest.approx(4.4e-9, rel=0.02)
    assert figures[leading_column] < 0


def test_two_leading_paths_raise(tmp_path):
    leading = np.conj(measured())
    with pytest.raises(MeasureError, match="neither path"):
        model_bench.tuning_response(write_table(tmp_path / "tuning.txt", leading, leading))


def test_missing_ac_output_raises(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        model_bench.tuning_response(tmp_path / "tuning.txt")


@pytest.mark.parametrize("text", [
    "",
    "frequency tune_re tune_im fix_re fix_im\n",
    "frequency tune_re tune_im fix_re fix_im\n1e4 -0.038 0.0 0.013\n",
    "frequency tune_re tune_im fix_re fix_im\n1e4 -0.038 0.0 0.013 nan\n2e4 -0.038 0.0 0.013 0.0\n",
    "frequency tune_re tune_im fix_re fix_im\n1e4 -0.038 x 0.013 0.0\n",
])
def test_garbled_ac_output_raises(tmp_path, text):
    path = tmp_path / "tuning.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.tuning_response(path)


# ---------------------------------------------------------------------------
# Loop model with H_tune
# ---------------------------------------------------------------------------
def test_open_loop_phase_carries_the_tuning_lag():
    static = loop.LoopParameters(kv=200e6, icp=150e-6)
    tuned = static.replace(tuning=TuningResponse(POLE, DELAY))
    f = np.array([0.5e6, 2e6, 5e6])
    lag = loop.open_loop_phase(static, 24.3, f) - loop.open_loop_phase(tuned, 24.3, f)
    assert lag == pytest.approx(np.degrees(np.arctan(f / POLE) + 2 * np.pi * f * DELAY))
    gain = loop.open_loop_gain(tuned, 24.3, f) / loop.open_loop_gain(static, 24.3, f)
    assert np.degrees(-np.angle(gain)) == pytest.approx(lag)


def test_margin_falls_by_the_lag_at_crossover():
    static = loop.LoopParameters(kv=200e6, icp=150e-6)
    tuned = static.replace(tuning=TuningResponse(POLE, DELAY))
    crossover = loop.bandwidth(tuned, 24.3)
    drop = loop.phase_margin(static, 24.3) - loop.phase_margin(tuned, 24.3)
    assert drop == pytest.approx(TuningResponse(POLE, DELAY).lag_deg(crossover), abs=0.3)
    assert drop > 5


def test_state_space_matches_the_response():
    for response in (TuningResponse(), TuningResponse(POLE), TuningResponse(POLE, DELAY),
                     TuningResponse(math.inf, DELAY)):
        a, b, c, d = response.state_space()
        for f in (0.0, 0.5e6, 2e6, 5e6):
            s = 2j * math.pi * f
            value = c @ np.linalg.solve(s * np.eye(a.shape[0]) - a, b) + d if a.size else d
            assert abs(value) == pytest.approx(abs(response.response(f)), rel=1e-9)
            assert np.degrees(np.angle(value)) == pytest.approx(np.degrees(response.phase(f)), abs=0.05)


def test_phase_step_rings_more_with_the_lag():
    static = loop.LoopParameters(kv=200e6, icp=150e-6)
    tuned = static.replace(tuning=TuningResponse(POLE, DELAY))
    _, error_static, _ = loop.phase_step_response(static, 24.3, duration=4e-6)
    _, error_tuned, vctrl = loop.phase_step_response(tuned, 24.3, duration=4e-6)
    assert -error_tuned.min() > -error_static.min() * 1.2
    assert abs(error_tuned[-1]) < 1e-12
    assert abs(vctrl[-1]) < 1e-3


# ---------------------------------------------------------------------------
# Event model with H_tune
# ---------------------------------------------------------------------------
def test_ring_follows_vctrl_through_the_pole():
    blocks = dataclasses.replace(make_blocks(), tuning=TuningResponse(POLE))
    model = events.LoopModel(blocks)
    model.x = [1.5, 1.5, 1.5, 1.0]
    model.run_until(5e-9)
    rate = 2 * math.pi * POLE
    assert model.tune == pytest.approx(1.5 - 0.5 * math.exp(-rate * 5e-9), rel=1e-9)
    assert model.vctrl == pytest.approx(1.5)


def test_ring_phase_integrates_the_tuned_voltage():
    blocks = dataclasses.replace(make_blocks(), tuning=TuningResponse(POLE))
    model = events.LoopModel(blocks)
    model.set_controls(band=3, bias_en=True)
    model.target = 1e9
    model.x = [1.5, 1.5, 1.5, 1.0]
    model.run_until(20e-9)
    ring = blocks.ring
    frequency, slope = ring.segment(3, 1.5)
    rate = 2 * math.pi * POLE
    area = 0.5 * (1 - math.exp(-rate * 20e-9)) / rate
    assert model.phase == pytest.approx(frequency * 20e-9 - slope * area, rel=1e-9)


def test_locked_loop_with_the_lag():
    static = make_blocks()
    tuned = dataclasses.replace(static, tuning=TuningResponse(POLE, DELAY))
    band, code = events.predicted_trim(static.ring, 24.3, static.preset.taps)
    vctrl = static.ring.voltage_for(band, 24.3 * static.f_ref)
    model = events.run_locked(tuned, band, code, [24], vctrl, 400)
    assert model.tune == pytest.approx(model.vctrl, abs=1e-4)
    count = min(len(model.div_times), len(model.ref_times))
    assert abs(model.div_times[count - 1] - model.ref_times[count - 1]) < 5e-12


def test_blocks_keep_their_tuning():
    found = dataclasses.replace(make_blocks(), tuning=TuningResponse(POLE, DELAY))
    again = events.LoopBlocks.from_dict(found.to_dict())
    assert again.tuning == found.tuning
    data = found.to_dict()
    del data["tuning"]
    with pytest.raises(MeasureError):
        events.LoopBlocks.from_dict(data)
    data["tuning"] = dict(pole="fast", delay=0.0)
    with pytest.raises(MeasureError):
        events.LoopBlocks.from_dict(data)
