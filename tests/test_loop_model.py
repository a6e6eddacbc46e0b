# ---------------------------------------------------------------------------
# test_loop_model.py: linear loop model and pump trim
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop                     # noqa: E402
from model.filter import LoopFilter        # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------------------
# Second-order textbook loop
# ---------------------------------------------------------------------------
# G(s) = K (1 + s/wz) / s^2 with K = Icp Kv / (N C), wz = 1 / (R C)
ICP, KV, N, R, C = 100e-6, 200e6, 20, 5e3, 50e-12
GAIN = ICP * KV / (N * C)
WZ = 1 / (R * C)
WN = math.sqrt(GAIN)
ZETA = WN / (2 * WZ)


def textbook():
    return loop.LoopParameters(kv=KV, icp=ICP, delay=0.0,
                               filter=LoopFilter(r1=R, c1=C, c2=0.0, r3=1.0, c3=0.0))


def test_textbook_bandwidth_and_margin():
    wc = math.sqrt((GAIN ** 2 / WZ ** 2 + math.sqrt(GAIN ** 4 / WZ ** 4 + 4 * GAIN ** 2)) / 2)
    assert loop.bandwidth(textbook(), N) == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert loop.phase_margin(textbook(), N) == pytest.approx(math.degrees(math.atan(wc / WZ)), abs=0.01)


def test_textbook_closed_loop_3db():
    x = 1 + 2 * ZETA ** 2
    w3 = WN * math.sqrt(x + math.sqrt(x * x + 1))
    assert loop.closed_loop_3db(textbook(), N) == pytest.approx(w3 / (2 * math.pi), rel=1e-4)


def test_textbook_phase_step():
    t, error, _ = loop.phase_step_response(textbook(), N, step=1e-9, duration=4e-6)
    wd = WN * math.sqrt(1 - ZETA ** 2)
    exact = 1e-9 * np.exp(-ZETA * WN * t) * (np.cos(wd * t) - ZETA / math.sqrt(1 - ZETA ** 2) * np.sin(wd * t))
    assert np.max(np.abs(error - exact)) < 0.01e-9


def test_default_delay_is_half_a_reference_period():
    assert loop.LoopParameters().delay == pytest.approx(4e-9)
    assert loop.LoopParameters(f_ref=100e6).delay == pytest.approx(5e-9)


def test_delay_only_costs_phase():
    base = textbook()
    delayed = base.replace(delay=4e-9)
    fc = loop.bandwidth(base, N)
    assert loop.bandwidth(delayed, N) == pytest.approx(fc, rel=1e-6)
    lost = loop.phase_margin(base, N) - loop.phase_margin(delayed, N)
    assert lost == pytest.approx(360 * fc * 4e-9, abs=0.01)


# ---------------------------------------------------------------------------
# Step responses of the loaded loop
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("step", [1e-9, -0.5e-9])
def test_phase_step_starts_at_step_and_dies(step):
    params = loop.LoopParameters(kv=200e6, icp=150e-6)
    t, error, vctrl = loop.phase_step_response(params, 24.3, step=step, duration=6e-6)
    assert error[0] == pytest.approx(step)
    assert abs(error[-1]) < 1e-3 * abs(step)
    assert abs(vctrl[-1]) < 1e-6

    # A late divider edge pumps UP first
    assert np.sign(vctrl[np.argmax(np.abs(vctrl))]) == np.sign(step)


@pytest.mark.parametrize("step_hz", [2e6, -5e6])
def test_frequency_step_final_vctrl(step_hz):
    params = loop.LoopParameters(kv=200e6, icp=150e-6)
    t, error, vctrl = loop.frequency_step_response(params, 24.3, step_hz=step_hz, duration=8e-6)
    assert vctrl[-1] == pytest.approx(step_hz / 200e6, rel=1e-3)
    assert abs(error[-1]) < 1e-3 * np.max(np.abs(error))
    assert np.sign(error[np.argmax(np.abs(error))]) == np.sign(step_hz)


# ---------------------------------------------------------------------------
# First-cut filter and trim
# ---------------------------------------------------------------------------
def test_filter_polynomials_match_impedance():
    lpf = LoopFilter()
    num, den = lpf.polynomials()
    f = np.array([1e5, 2e6, 5e7])
    s = 2j * np.pi * f
    np.testing.assert_allclose(np.polyval(num, s) / np.polyval(den, s), lpf.impedance(f), rtol=1e-12)


def test_gain_count():
    assert loop.gain_count(3.2e9) == 614
    assert loop.gain_count(2.4e9) == 460


def test_pump_code_rounds_and_clips():
    assert loop.pump_code(24.3, 100, 152, k=54) == 25
    assert loop.pump_code(19.2, 300, 342, k=54) == 25
    assert loop.pump_code(25.6, 100, 101, k=54) == loop.CODE_MAX
    assert loop.pump_code(16, 0, 5000, k=54) == 1


def test_pump_code_rounds_halves_up():
    assert loop.pump_code(24.5, 0, 46) == 25
    assert loop.pump_code(23.5, 0, 46) == 24


@pytest.mark.parametrize("counts", [(152, 100), (100, 100)])
def test_pump_code_rejects_no_gain(counts):
    with pytest.raises(ValueError):
        loop.pump_code(24.3, *counts)


def test_pump_code_rejects_garbled_count():
    with pytest.raises(TypeError):
        loop.pump_code(24.3, 100, "152")


def test_trim_constant_is_the_rounded_design_value():
    assert loop.TRIM_K == round(loop.design_trim_constant())


def test_trim_holds_bandwidth_over_ring_gain():
    slow = loop.bandwidth(loop.trimmed_at(24.3, kv=135e6)[0], 24.3)
    fast = loop.bandwidth(loop.trimmed_at(24.3, kv=270e6)[0], 24.3)
    assert slow == pytest.approx(2e6, rel=0.08)
    assert fast == pytest.approx(2e6, rel=0.08)


def test_trim_sweep_meets_bandwidth_and_margin():
    rows = loop.trim_sweep()
    assert {row["n"] for row in rows} == set(loop.JUDGED_RATIOS)
    assert min(row["bandwidth"] for row in rows) >= 1.5e6
    assert max(row["bandwidth"] for row in rows) <= 2.5e6
    assert min(row["margin"] for row in rows) >= 55


@pytest.mark.parametrize("n", [19.2, 25.6])
@pytest.mark.parametrize("target", [1.5e6, 2.5e6])
def test_margin_over_bandwidth_range(n, target):
    for resistance, capacitance in loop.passive_corners():
        params = loop.LoopParameters(filter=LoopFilter().scaled(resistance, capacitance))
        icp = 100e-6
        for _ in range(30):
            icp *= target / loop.bandwidth(params.replace(icp=icp), n)
        params = params.replace(icp=icp)
        assert loop.bandwidth(params, n) == pytest.approx(target, rel=1e-3)
        assert loop.phase_margin(params, n) >= 55


def test_passive_corners_bound_the_product():
    corners = loop.passive_corners()
    assert (0.81, 1.0) in corners and (1.0, 1.21) in corners
    assert all(0.81 - 1e-9 <= r * c <= 1.21 + 1e-9 for r, c in corners)


# ---------------------------------------------------------------------------
# Parameters from block figures
# ---------------------------------------------------------------------------
def test_figures_from_file():
    figures = loop.parse_figures((CASES / "loop_figures.txt").read_text())
    params = loop.LoopParameters.from_figures(figures, code=24)
    assert params.kv == pytest.approx(270e6)
    assert params.icp == pytest.approx(150e-6)
    assert params.mismatch == pytest.approx(0.02)
    assert params.reset_delay == pytest.approx(400e-12)
    assert params.filter == LoopFilter()


def test_garbled_figure_raises():
    figures = loop.parse_figures((CASES / "loop_figures_garbled.txt").read_text())
    with pytest.raises(ValueError, match="pfd.reset_ps"):
        loop.LoopParameters.from_figures(figures, code=24)


def test_missing_figure_raises():
    figures = loop.parse_figures((CASES / "loop_figures.txt").read_text())
    del figures["lpf.c2_pf"]
    with pytest.raises(KeyError, match="lpf.c2_pf"):
        loop.LoopParameters.from_figures(figures, code=24)


@pytest.mark.parametrize("change", [dict(kv="270"), dict(kv=-1.0), dict(icp=float("nan")),
                                    dict(mismatch=1.5), dict(filter=None)])
def test_bad_parameter_raises(change):
    with pytest.raises((TypeError, ValueError)):
        loop.LoopParameters(**change)


@pytest.mark.parametrize("change", [dict(c1=0.0), dict(r1=-10e3), dict(c2=float("inf")), dict(r3="20k")])
def test_bad_filter_raises(change):
    with pytest.raises((TypeError, ValueError)):
        LoopFilter(**change)
