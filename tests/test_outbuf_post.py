# ---------------------------------------------------------------------------
# test_outbuf_post.py: clk_out cycles counted against ring cycles
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import outbuf_post  # noqa: E402
from gate_post import MeasurementError  # noqa: E402

VDD = 1.14
STEP = 1e-12
STOP = 16e-9
LAG = 0.37e-9
CASES = pathlib.Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def square(time, period, delay=0.0, high=VDD):
    phase = (time - delay) % period
    return np.where((time >= delay) & (phase < period / 2), high, 0.0)


def ring_and_output(frequency, output_period_scale=1.0):
    time = np.arange(0.0, STOP, STEP)
    period = 1 / frequency
    ring = 3.0 + 0.2 * square(time, period) / VDD
    output = square(time, period * output_period_scale, delay=LAG)
    return time, ring, output


# ---------------------------------------------------------------------------
# Cycle count
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [2.4e9, 3.2e9])
def test_one_output_cycle_per_ring_cycle(frequency):
    time, ring, output = ring_and_output(frequency)
    missed, cycles = outbuf_post.missed_cycles(time, ring, output, VDD)
    assert missed == 0
    assert cycles == pytest.approx((STOP - outbuf_post.JUDGE_START) * frequency - 1.5, abs=1.5)


@pytest.mark.parametrize("frequency", [2.4e9, 3.2e9])
def test_output_lagging_by_whole_periods_with_jitter_misses_nothing(frequency):
    time, ring, _ = ring_and_output(frequency)
    period = 1 / frequency
    output = np.zeros(time.size)
    for k, edge in enumerate(np.arange(period, STOP, period)):
        rise = edge + (1.5e-12 if k % 2 else -1.5e-12)
        output[(time >= rise) & (time < rise + period / 2)] = VDD
    missed, cycles = outbuf_post.missed_cycles(time, ring, output, VDD)
    assert missed == 0
    assert cycles >= 20


@pytest.mark.parametrize("duty", [0.52, 0.58])
def test_a_pulse_cut_by_the_end_of_the_run_is_not_judged(duty):
    period = 1 / 2.4e9
    time = np.arange(0.0, STOP, STEP)
    ring = 3.0 + 0.2 * square(time, period) / VDD
    phase = (time - LAG) % period
    output = np.where((time >= LAG) & (phase < duty * period), VDD, 0.0)

    # the run ends after the window of the last rise but before its fall
    last_rise = LAG + period * np.floor((STOP - LAG - period) / period)
    end = np.searchsorted(time, last_rise + period / 2 + 2e-12)
    missed, _ = outbuf_post.missed_cycles(time[:end], ring[:end], output[:end], VDD)
    assert missed == 0


def test_output_at_twice_the_ring_frequency_misses_every_cycle():
    time, ring, output = ring_and_output(2.4e9, output_period_scale=0.5)
    missed, cycles = outbuf_post.missed_cycles(time, ring, output, VDD)
    assert missed == cycles


def test_output_at_half_the_ring_frequency_misses_every_other_cycle():
    time, ring, output = ring_and_output(3.2e9, output_period_scale=2.0)
    missed, cycles = outbuf_post.missed_cycles(time, ring, output, VDD)
    assert missed == pytest.approx(cycles / 2, abs=1)


def test_stopped_output_misses_every_cycle():
    time, ring, _ = ring_and_output(3.2e9)
    missed, cycles = outbuf_post.missed_cycles(time, ring, np.zeros(time.size), VDD)
    assert missed == cycles


def pulse_span(time, output, after):
    """Sample indices of the first high pulse of output that starts after a time."""
    rising = np.nonzero((output[1:] > 0) & (output[:-1] == 0) & (time[1:] > after))[0][0] + 1
    falling = rising + np.nonzero(output[rising:] == 0)[0][0]
    return rising, falling


def test_one_dropped_pulse_is_one_miss():
    time, ring, output = ring_and_output(2.4e9)
    rising, falling = pulse_span(time, output, 10e-9)
    output[rising:falling] = 0.0
    missed, _ = outbuf_post.missed_cycles(time, ring, output, VDD)
    assert missed == 1


def test_runt_counts_as_a_miss():
    time, ring, output = ring_and_output(2.4e9)
    _, falling = pulse_span(time, output, 10e-9)
    middle = falling + int(0.25 / 2.4e9 / STEP)
    output[middle:middle + 40] = 0.5 * VDD + 0.05
    missed, _ = outbuf_post.missed_cycles(time, ring, output, VDD)
    assert missed == 1


def test_cycles_before_the_window_are_not_judged():
    time, ring, output = ring_and_output(3.2e9)
    output[time < 0.9 * outbuf_post.JUDGE_START] = 0.0
    missed, _ = outbuf_post.missed_cycles(time, ring, output, VDD)
    assert missed == 0


def test_still_ring_raises():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(MeasurementError):
        outbuf_post.missed_cycles(time, np.full(time.size, 3.1), np.zeros(time.size), VDD)


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------
def write_bench(folder, frequency_a=2.4e9, frequency_b=3.2e9, stop_b=False):
    time = np.arange(0.0, STOP, STEP)
    columns = {"time": time}
    for chain, frequency in (("a", frequency_a), ("b", frequency_b)):
        clock = square(time, 1 / frequency)
        output = square(time, 1 / frequency, delay=LAG)
        if chain == "b" and stop_b:
            output = np.zeros(time.size)
        columns[f"v(ring{chain}_p)"] = 3.0 + 0.2 * clock / VDD
        columns[f"v(ck{chain})"] = clock
        columns[f"v(clk_out{chain})"] = output
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns.values())]
    (folder / "outbuf_wave.data").write_text("\n".join(lines) + "\n")


def bench_figures(tmp_path, monkeypatch, capsys, **options):
    write_bench(tmp_path, **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    outbuf_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_main_on_clean_chains(tmp_path, monkeypatch, capsys):
    figures = bench_figures(tmp_path, monkeypatch, capsys)
    assert int(figures["missed_cycles"]) == 0
    assert int(figures["judged_cycles"]) == pytest.approx((STOP - outbuf_post.JUDGE_START) * 5.6e9 - 3, abs=3)


def test_main_counts_a_stopped_chain(tmp_path, monkeypatch, capsys):
    figures = bench_figures(tmp_path, monkeypatch, capsys, stop_b=True)
    assert int(figures["missed_cycles"]) == pytest.approx((STOP - outbuf_post.JUDGE_START) * 3.2e9 - 1.5, abs=1.5)


@pytest.mark.parametrize("frequency_a, frequency_b", [(3.2e9, 2.4e9), (2.4e9, 2.4e9)])
def test_main_rejects_chains_at_other_frequencies(tmp_path, monkeypatch, capsys, frequency_a, frequency_b):
    with pytest.raises(MeasurementError):
        bench_figures(tmp_path, monkeypatch, capsys, frequency_a=frequency_a, frequency_b=frequency_b)


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        outbuf_post.main()


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "outbuf_wave.data").write_text((CASES / "output_garbled.data").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        outbuf_post.main()
