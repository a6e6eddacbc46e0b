# ---------------------------------------------------------------------------
# test_divider.py: measurements of the divider bench post script
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import divider_post as post  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 217e-12


def square(edges, stop, rise=5e-12, high=1.0, low=0.0, step=1e-12):
    """Piecewise-linear pulse train with the given rising edges, 50 % duty."""
    time = np.arange(0.0, stop, step)
    value = np.full_like(time, low)
    for edge in edges:
        value[(time >= edge) & (time < edge + PERIOD / 2)] = high
    return time, value


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(post.crossings(time, value, 0.25), [0.25, 2.25])
    assert np.allclose(post.crossings(time, value, 0.25, rising=False), [1.75])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_crossings_reject_garbled_waveforms(time, value):
    with pytest.raises(ValueError):
        post.crossings(np.array(time), np.array(value), 0.5)


# ---------------------------------------------------------------------------
# Counts and ratios
# ---------------------------------------------------------------------------
def test_period_counts_known_ratios():
    clock = np.arange(200) * PERIOD
    divider = clock[[3, 19, 36, 67]] + 80e-12
    assert list(post.period_counts(clock, divider)) == [16, 17, 31]


def test_period_counts_swapped_edge_raises():
    clock = np.arange(100) * PERIOD
    divider = clock[[3, 40, 19]]
    with pytest.raises(ValueError):
        post.period_counts(clock, divider)


def test_period_counts_need_cover_and_edges():
    clock = np.arange(10) * PERIOD
    with pytest.raises(post.MeasureError):
        post.period_counts(clock, clock[[2]])
    with pytest.raises(post.MeasureError):
        post.period_counts(clock, np.array([clock[2], clock[9] + PERIOD]))


def test_expected_ratio_is_the_one_loaded_before():
    assert list(post.expected_ratios([0, 15, 7])) == [16, 31]
    with pytest.raises(ValueError):
        post.expected_ratios([3, 16])


def test_count_errors_names_wrong_and_missing_ratios():
    ratios = range(16, 20)
    assert post.count_errors([16, 17, 18, 19], [16, 17, 18, 19], ratios) == (0, [], [])
    assert post.count_errors([16, 18, 18, 19], [16, 17, 18, 19], ratios) == (1, [17], [])
    assert post.count_errors([18, 17, 18, 19], [16, 17, 18, 19], ratios) == (1, [16], [])
    assert post.count_errors([16, 17, 18], [16, 17, 18], ratios) == (1, [], [19])
    with pytest.raises(post.MeasureError):
        post.count_errors([], [], ratios)


# ---------------------------------------------------------------------------
# Delays and pulse width
# ---------------------------------------------------------------------------
def test_launch_delays_take_the_next_arrival():
    launch = np.array([1.0, 5.0])
    arrival = np.array([0.5, 1.6, 2.0, 5.3])
    assert np.allclose(post.launch_delays(launch, arrival), [0.6, 0.3])
    with pytest.raises(post.MeasureError):
        post.launch_delays(np.array([9.0]), arrival)


def test_last_before_and_pulse_widths():
    edges = np.array([1.0, 2.0, 3.0])
    assert np.allclose(post.last_before(edges, [2.5, 3.5]), [2.0, 3.0])
    with pytest.raises(post.MeasureError):
        post.last_before(edges, [0.5])
    assert np.allclose(post.pulse_widths([1.0, 3.0], [1.4, 3.7]), [0.4, 0.7])
    with pytest.raises(post.MeasureError):
        post.pulse_widths([5.0], [1.0])


# ---------------------------------------------------------------------------
# Whole evaluation on a synthetic chain
# ---------------------------------------------------------------------------
def synthetic_chain(wrong_period=None):
    """Ideal waveforms of the chain stepping through ratios 16, 17, ... 23."""
    clock_edges = np.arange(330) * PERIOD + 50e-12
    codes = [14, 15] + list(range(10))
    divider_index, position = [], 4
    for index, code in enumerate(codes):
        divider_index.append(position)
        ratio = 16 + (codes[index - 1] if index else 14)
        if wrong_period is not None and index == wrong_period:
            ratio += 1
        position += ratio
    launch = clock_edges[divider_index] + 60e-12
    divider_rise = launch + 420e-12
    modulus = launch + 600e-12
    ck2 = launch + 200e-12
    stop = clock_edges[-1] + PERIOD
    time, clock = square(clock_edges, stop, high=0.3, low=-0.3)
    div = np.zeros_like(time)
    p_bits = np.zeros((4, len(time)))
    for index, rise in enumerate(divider_rise):
        div[(time >= rise) & (time < rise + 2 * PERIOD)] = 1.2
        after = time >= rise + 250e-12
        for bit in range(4):
            p_bits[3 - bit][after] = 1.2 * ((codes[index] >> bit) & 1)
    waves = {"ck": clock, "div_clk": div, "p3": p_bits[0], "p2": p_bits[1], "p1": p_bits[2],
             "p0": p_bits[3]}
    for name, edges in (("out1", launch), ("mod", modulus)):
        waves[name] = square(edges, stop, high=0.3, low=-0.3)[1]
    waves["ck2"] = square(ck2, stop, high=1.2)[1]
    return time, waves


def test_evaluate_synthetic_chain():
    time, waves = synthetic_chain()
    figures, bad, missing = post.evaluate(time, waves, 1.2, range(16, 24))
    assert figures["count_errors"] == 0 and not bad and not missing
    assert figures["roundtrip_ps"] == pytest.approx(600, abs=2)
    assert figures["ck_to_div_ps"] == pytest.approx(480, abs=2)
    assert figures["div_pulse_ps"] == pytest.approx(2 * 217, abs=2)
    assert figures["fmax_ok_ghz"] == pytest.approx(1 / 0.217, rel=1e-3)
    assert figures["roundtrip_budget_ps"] == pytest.approx((2 * 217 - 60) / 1.2, abs=2)


def test_evaluate_flags_a_wrong_count():
    time, waves = synthetic_chain(wrong_period=5)
    figures, bad, _ = post.evaluate(time, waves, 1.2, range(16, 24))
    assert figures["count_errors"] == 1 and bad == [18]


def test_evaluate_without_edges_raises():
    time, waves = synthetic_chain()
    waves["div_clk"] = np.zeros_like(time)
    with pytest.raises(post.MeasureError):
        post.evaluate(time, waves, 1.2, range(16, 24))


# ---------------------------------------------------------------------------
# Files and arguments
# ---------------------------------------------------------------------------
def test_read_columns_rejects_a_short_file():
    with pytest.raises(post.MeasureError):
        post.read_columns(CASES / "divider_short.dat")


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.MeasureError):
        post.main(["16", "23"])


@pytest.mark.parametrize("arguments", [[], ["16"], ["23", "16"], ["15", "20"]])
def test_ratio_range_arguments(arguments):
    with pytest.raises(SystemExit):
        post.ratio_range(arguments)
