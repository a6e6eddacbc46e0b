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
    assert figures["input_ghz"] == pytest.approx(1 / 0.217, rel=1e-3)
    assert figures["setup_estimate_ps"] == pytest.approx(60, abs=2)


def test_evaluate_flags_a_wrong_count():
    time, waves = synthetic_chain(wrong_period=5)
    figures, bad, _ = post.evaluate(time, waves, 1.2, range(16, 24))
    assert figures["count_errors"] == 1 and bad == [18]


def test_evaluate_leaves_out_a_div_clk_edge_after_the_last_input_edge():
    time, waves = synthetic_chain()
    whole, _, _ = post.evaluate(time, waves, 1.2, range(16, 24))
    last = post.crossings(time, waves["div_clk"], 0.6)[-1]
    kept = time < last + 20e-12
    cut = {name: wave[kept] for name, wave in waves.items()}
    assert post.crossings(time[kept], cut["ck"], 0.0)[-1] < last
    figures, bad, missing = post.evaluate(time[kept], cut, 1.2, range(16, 24))
    assert figures["periods_judged"] == whole["periods_judged"] - 1
    assert not bad and missing == [23] and figures["count_errors"] == 1


def test_counted_edges_keeps_edges_up_to_the_last_input_edge():
    assert list(post.counted_edges([1.0, 2.0, 3.5], [0.5, 1.5, 2.5, 3.0])) == [1.0, 2.0]
    assert list(post.counted_edges([1.0, 2.0], [])) == []


def test_counted_edges_drops_the_ramp_pulse_before_the_first_input_edge():
    assert list(post.counted_edges([0.2, 1.0, 2.0], [0.5, 1.5, 2.5])) == [1.0, 2.0]
    assert list(post.counted_edges([0.5, 1.0], [0.5, 1.5])) == [0.5, 1.0]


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


def two_part_chain(second_wrong_period=None):
    """The synthetic chain, then the same chain again at 1.2 times the frequency."""
    time, waves = synthetic_chain()
    faster_time, faster = synthetic_chain(wrong_period=second_wrong_period)
    faster_time = faster_time / post.LADDER
    step = faster_time[1] - faster_time[0]
    joined = np.concatenate([time, time[-1] + step + faster_time])
    return joined, {name: np.concatenate([waves[name], faster[name]]) for name in waves}


def write_run(path, time, waves):
    columns = []
    for name in post.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns)[::2])


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_main_prints_the_margin_of_two_parts(tmp_path, monkeypatch, capsys):
    time, waves = two_part_chain()
    write_run(tmp_path / "divider.dat", time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["16", "23"]) == 0
    printed = printed_figures(capsys)
    assert float(printed["count_errors"]) == 0
    assert float(printed["ladder_count_errors"]) == 0
    assert float(printed["input_ghz"]) == pytest.approx(1 / 0.217, rel=1e-2)
    assert float(printed["roundtrip_margin_ps"]) == pytest.approx(217 - 217 / 1.2, abs=1)
    assert float(printed["counted_ghz"]) == pytest.approx(1.2 / 0.217, rel=1e-2)


def test_main_gives_no_margin_when_the_faster_part_miscounts(tmp_path, monkeypatch, capsys):
    time, waves = two_part_chain(second_wrong_period=6)
    write_run(tmp_path / "divider.dat", time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["16", "23"]) == 0
    printed = printed_figures(capsys)
    assert float(printed["ladder_count_errors"]) == 1
    assert float(printed["roundtrip_margin_ps"]) == pytest.approx(0, abs=0.5)


def test_main_counts_a_stopped_chain_as_every_ratio_wrong(tmp_path, monkeypatch, capsys):
    time, waves = two_part_chain()
    faster = time > 330 * PERIOD
    waves["div_clk"] = np.where(faster, 0.0, waves["div_clk"])
    write_run(tmp_path / "divider.dat", time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["16", "23"]) == 0
    printed = printed_figures(capsys)
    assert float(printed["count_errors"]) == 0
    assert float(printed["ladder_count_errors"]) == 8
    assert float(printed["roundtrip_margin_ps"]) == pytest.approx(0, abs=0.5)


def test_judge_part_without_div_clk_prints_only_the_count():
    time, waves = synthetic_chain()
    waves["div_clk"] = np.zeros_like(time)
    figures, bad, missing = post.judge_part(time, waves, 1.2, range(24, 32))
    assert figures["count_errors"] == 8 and missing == list(range(24, 32)) and not bad
    assert figures["input_ghz"] == pytest.approx(1 / 0.217, rel=1e-3)
    assert "div_pulse_ps" not in figures


def test_main_fails_on_a_single_frequency(tmp_path, monkeypatch):
    time, waves = synthetic_chain()
    write_run(tmp_path / "divider.dat", time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.MeasureError):
        post.main(["16", "23"])


# ---------------------------------------------------------------------------
# Parts of the run
# ---------------------------------------------------------------------------
def test_split_finds_the_change_of_frequency():
    time, waves = two_part_chain()
    (begin, change), (again, end) = post.split_parts(time, waves["ck"])
    assert change == again
    assert change == pytest.approx(329 * PERIOD + 50e-12, abs=PERIOD / 4)
    assert begin == pytest.approx(50e-12, abs=5e-12)
    assert end == post.crossings(time, waves["ck"], 0.0)[-1] and end < time[-1]


def test_split_waits_for_the_clock_to_start():
    time, waves = two_part_chain()
    quiet = time < 2e-9
    clock = np.where(quiet, 1e-4 * np.sin(time * 1e11), waves["ck"])
    (begin, _), _ = post.split_parts(time, clock)
    assert begin >= 2e-9


@pytest.mark.parametrize("scale", [1.0, 1.5])
def test_split_rejects_a_wrong_step(scale):
    time, waves = synthetic_chain()
    second_time = time / scale
    joined = np.concatenate([time, time[-1] + 1e-12 + second_time])
    clock = np.concatenate([waves["ck"], waves["ck"]])
    with pytest.raises(post.MeasureError):
        post.split_parts(joined, clock)


def test_split_rejects_a_still_clock():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(post.MeasureError):
        post.split_parts(time, np.zeros_like(time))


# ---------------------------------------------------------------------------
# Margin by count
# ---------------------------------------------------------------------------
def test_margin_takes_the_shortest_exact_period():
    margin, shortest = post.count_margin([(200e-12, 0), (170e-12, 0)])
    assert margin == pytest.approx(30.0) and shortest == pytest.approx(170e-12)


@pytest.mark.parametrize("runs", [
    [(200e-12, 0), (170e-12, 2)],
    [(200e-12, 0), (170e-12, 1), (185e-12, 3)],
])
def test_margin_ignores_runs_that_miscount(runs):
    margin, _ = post.count_margin(runs)
    assert margin == pytest.approx(0.0)


def test_margin_picks_the_worst_in_either_order():
    first, _ = post.count_margin([(200e-12, 0), (180e-12, 0), (160e-12, 1)])
    second, _ = post.count_margin([(200e-12, 0), (160e-12, 1), (180e-12, 0)])
    assert first == pytest.approx(20.0) and second == pytest.approx(20.0)


def test_margin_is_negative_when_nothing_counts():
    margin, shortest = post.count_margin([(200e-12, 1), (170e-12, 4)])
    assert shortest is None
    assert margin == pytest.approx(-(post.LADDER - 1) * 200)
    assert margin < 0


@pytest.mark.parametrize("runs", [[], [(np.nan, 0)], [(-1e-12, 0), (1e-12, 0)]])
def test_margin_rejects_garbled_runs(runs):
    with pytest.raises(post.MeasureError):
        post.count_margin(runs)


@pytest.mark.parametrize("arguments", [[], ["16"], ["23", "16"], ["15", "20"]])
def test_ratio_range_arguments(arguments):
    with pytest.raises(SystemExit):
        post.ratio_range(arguments)
