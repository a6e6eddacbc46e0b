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
PERIOD = 1 / 3.2e9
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


# ---------------------------------------------------------------------------
# Whole bench on synthetic waveforms
# ---------------------------------------------------------------------------
def square_clock(time, period, start=0.0, high=VDD):
    running = time >= start
    return np.where(running & (((time - start) % period) < period / 2), high, 0.0)


def write_bench(folder, fast_scale=1.3, bump=False, main_scale=1.0, power_up_bump=False):
    """gate_wave.data of a clean enable burst, chain B settling for its first 2 ns."""
    time = np.arange(0.0, 12e-9, 1e-12)
    period = PERIOD / main_scale
    enable = np.where((time > 3e-9) & (time < 3e-9 + 20 * period), VDD, 0.0)
    start = 12 * period
    clock_a = square_clock(time, period)
    output_a = np.where((time >= start) & (time < start + 15 * period), clock_a, 0.0)
    clock_b = square_clock(time, PERIOD / fast_scale, start=2e-9)
    output_b = np.zeros_like(time)
    if bump:
        output_b[9000:9030] = 0.5
    if power_up_bump:
        output_a[500:530] = 0.5
        output_b[500:530] = 0.5
    columns = {
        "time": time, "v(ringa_p)": 3.1 + 0.2 * clock_a / VDD, "v(ena)": enable, "v(cka)": clock_a,
        "v(clk_outa)": output_a, "i(vsupa)": np.full(time.size, -1e-3),
        "v(ringb_p)": 3.1 + 0.2 * clock_b / VDD, "v(ckb)": clock_b, "v(clk_outb)": output_b,
    }
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns.values())]
    (folder / "gate_wave.data").write_text("\n".join(lines) + "\n")


def ramp_clock(time, period, edge=20e-12):
    """Clock with linear edges whose rising mid-swing falls on whole periods."""
    phase = (time + period / 4) % period - period / 4
    inside = np.minimum(phase, period / 2 - phase)
    return VDD * np.clip(0.5 + inside / edge, 0.0, 1.0)


def sweep_waves(cycles=31, first=-30e-12, step=2e-12, cut=None, sample=1e-12, stuck=None):
    """Columns of a sweep run: clock, enable cycles walking by step, gated output.

    Cycle k rises first + k * step after a rising clock edge and falls ten
    periods later (20 ps linear edges); the output passes whole pulses from
    the third rising edge after each rise to the last before the fall.
    cut = (k, share) makes the first pulse of cycle k that share of a period,
    cut at its start; stuck = k keeps the output running through cycle k's
    low time.
    """
    period, edge = PERIOD, 20e-12
    time = np.arange(0.0, (4 + 20 * cycles + 2) * period, sample)
    clock = ramp_clock(time, period)
    enable = np.zeros_like(time)
    output = np.zeros_like(time)
    for k in range(cycles):
        rise = (4 + 20 * k) * period + first + k * step
        fall = rise + 10 * period
        enable += VDD * np.clip(0.5 + np.minimum(time - rise, fall - time) / edge, 0.0, 1.0)
        gate_open = (np.ceil(rise / period) + 2) * period - period / 4
        gate_close = (np.ceil(fall / period) + 2) * period - period / 4
        if stuck == k:
            gate_close = (4 + 20 * (k + 1)) * period + period / 4
        window = (time >= gate_open) & (time < gate_close)
        output[window] = clock[window]
        if cut and cut[0] == k:
            output[(time >= gate_open) & (time < gate_open + (0.75 - cut[1]) * period)] = 0.0
    gate_pass = np.zeros_like(time)
    for k in range(cycles):
        rise = (4 + 20 * k) * period + first + k * step
        opened = (np.ceil(rise / period) + 1) * period + 0.75 * period
        closed = (np.ceil((rise + 10 * period) / period) + 1) * period + 0.75 * period
        gate_pass += VDD * np.clip(0.5 + np.minimum(time - opened, closed - time) / edge, 0.0, 1.0)
    return {"time": time, "v(enable_s)": enable, "v(ens)": enable, "v(cks)": clock,
            "v(clk_outs)": output, "v(xgates.pass)": gate_pass}


def write_waves(path, columns):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def bench_figures(tmp_path, monkeypatch, capsys, sweep=None, **options):
    write_bench(tmp_path, **options)
    write_waves(tmp_path / "gate_sweep.data", sweep or sweep_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    gate_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_main_on_a_clean_burst(tmp_path, monkeypatch, capsys):
    figures = bench_figures(tmp_path, monkeypatch, capsys)
    assert float(figures["min_pulse_pct"]) == pytest.approx(50.0, abs=1.0)
    assert float(figures["duty_pct"]) == pytest.approx(50.0, abs=1.0)
    assert float(figures["main_ghz"]) == pytest.approx(1e-9 / PERIOD, rel=0.01)
    assert float(figures["fast_ghz"]) == pytest.approx(1.3e-9 / PERIOD, rel=0.01)
    assert float(figures["stuck_low_ok"]) == 1
    assert float(figures["outbuf_duty_pct"]) == pytest.approx(50.0, abs=1.0)
    assert float(figures["sweep_min_pulse_pct"]) == pytest.approx(50.0, abs=1.0)
    assert float(figures["sweep_missed"]) == 0
    assert float(figures["sweep_pass_margin_pct"]) == pytest.approx(25.0, abs=1.0)


def test_main_fails_the_stuck_low_check_on_a_bump(tmp_path, monkeypatch, capsys):
    figures = bench_figures(tmp_path, monkeypatch, capsys, bump=True)
    assert float(figures["stuck_low_ok"]) == 0


@pytest.mark.parametrize("fast_scale", [1.0, 0.8])
def test_main_rejects_chain_b_not_faster(tmp_path, monkeypatch, capsys, fast_scale):
    with pytest.raises(gate_post.MeasurementError):
        bench_figures(tmp_path, monkeypatch, capsys, fast_scale=fast_scale)


@pytest.mark.parametrize("main_scale", [0.5, 1.05])
def test_main_rejects_chain_a_off_the_output_top(tmp_path, monkeypatch, capsys, main_scale):
    with pytest.raises(gate_post.MeasurementError):
        bench_figures(tmp_path, monkeypatch, capsys, main_scale=main_scale)


def test_main_leaves_out_power_up(tmp_path, monkeypatch, capsys):
    figures = bench_figures(tmp_path, monkeypatch, capsys, power_up_bump=True)
    assert float(figures["min_pulse_pct"]) == pytest.approx(50.0, abs=1.0)
    assert float(figures["stuck_low_ok"]) == 1


def test_clock_start_is_the_first_steady_full_swing():
    time = np.arange(0.0, 8e-9, 1e-12)
    clock = np.where(time < 1e-9, 0.6 * (time > 0.2e-9), square_clock(time, PERIOD, start=1.5e-9))
    clock[(time > 0.4e-9) & (time < 0.45e-9)] = VDD
    assert gate_post.clock_start(time, clock, VDD) == pytest.approx(1.5e-9, abs=2e-12)


@pytest.mark.parametrize("level", [0.6, 1.2])
def test_clock_start_needs_a_full_swing(level):
    time = np.arange(0.0, 6e-9, 1e-12)
    clock = 0.6 - 0.6 * np.cos(2 * np.pi * time / PERIOD) if level < 1 else np.full(time.size, level)
    clock = 0.5 * clock + 0.3 if level < 1 else clock
    with pytest.raises(gate_post.MeasurementError):
        gate_post.clock_start(time, clock, VDD)


# ---------------------------------------------------------------------------
# Enable sweep
# ---------------------------------------------------------------------------
def sweep_of(**options):
    waves = sweep_waves(**options)
    return gate_post.sweep_cycles(waves["time"], waves["v(cks)"], waves["v(enable_s)"],
                                  waves["v(clk_outs)"], VDD, PERIOD)


def test_sweep_offsets_keep_their_sign():
    cycles = sweep_of(cycles=5, first=-7e-12, step=5e-12)
    assert len(cycles) == 5
    assert [c["rise_offset"] * 1e12 for c in cycles] == pytest.approx([-7, -2, 3, 8, 13], abs=0.5)
    assert [c["fall_offset"] * 1e12 for c in cycles] == pytest.approx([-7, -2, 3, 8, 13], abs=0.5)
    assert not any(c["missed"] for c in cycles)


def test_sweep_finds_the_cut_cycle():
    cycles = sweep_of(cycles=6, cut=(4, 0.3))
    shortest = [c["shortest"] / PERIOD for c in cycles]
    assert shortest[4] == pytest.approx(0.3, abs=0.01)
    assert min(shortest[:4] + shortest[5:]) == pytest.approx(0.5, abs=0.01)


def test_sweep_counts_a_gate_that_never_closes():
    cycles = sweep_of(cycles=4, stuck=1)
    assert [c["missed"] for c in cycles] == [False, True, False, False]


def test_sweep_counts_a_dead_gate():
    waves = sweep_waves(cycles=3)
    waves["v(clk_outs)"][:] = 0.0
    waves["v(clk_outs)"][-200:-100] = VDD
    cycles = gate_post.sweep_cycles(waves["time"], waves["v(cks)"], waves["v(enable_s)"],
                                    waves["v(clk_outs)"], VDD, PERIOD)
    assert [c["missed"] for c in cycles] == [True, True, True]


def test_sweep_needs_a_fall_in_each_cycle():
    waves = sweep_waves(cycles=3)
    waves["v(enable_s)"][waves["time"] > waves["time"][-1] - 6e-9] = VDD
    with pytest.raises(gate_post.MeasurementError):
        gate_post.sweep_cycles(waves["time"], waves["v(cks)"], waves["v(enable_s)"],
                               waves["v(clk_outs)"], VDD, PERIOD)


def test_sweep_coverage():
    gate_post.sweep_coverage(np.arange(-30e-12, 31e-12, 2e-12))
    with pytest.raises(gate_post.MeasurementError):
        gate_post.sweep_coverage(np.arange(-30e-12, 20e-12, 2e-12))
    with pytest.raises(gate_post.MeasurementError):
        gate_post.sweep_coverage(np.arange(-20e-12, 31e-12, 2e-12))
    with pytest.raises(gate_post.MeasurementError):
        gate_post.sweep_coverage(np.arange(-30e-12, 31e-12, 6e-12))


def test_main_takes_the_worse_of_chain_and_sweep(tmp_path, monkeypatch, capsys):
    figures = bench_figures(tmp_path, monkeypatch, capsys, sweep=sweep_waves(cut=(17, 0.31)))
    assert float(figures["sweep_min_pulse_pct"]) == pytest.approx(31.0, abs=1.0)
    assert float(figures["chain_min_pulse_pct"]) == pytest.approx(50.0, abs=1.0)
    assert float(figures["min_pulse_pct"]) == pytest.approx(31.0, abs=1.0)
    assert float(figures["sweep_worst_offset_ps"]) == pytest.approx(4.0, abs=0.5)


def test_main_fails_without_the_sweep(tmp_path, monkeypatch):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(gate_post.MeasurementError):
        gate_post.main()


@pytest.mark.parametrize("early, late", [(0.60, 0.95), (0.95, 0.60)])
def test_pass_margin_in_the_low_phase(early, late):
    time = np.arange(0.0, 12 * PERIOD, 1e-12)
    clock = ramp_clock(time, PERIOD)
    gate_pass = np.where((time > (3 + early) * PERIOD) & (time < (8 + late) * PERIOD), VDD, 0.0)
    # a move at 0.60 of a period is 0.40 of a period before the next rise,
    # one at 0.95 only 0.05: the smaller margin wins either way
    assert gate_post.pass_margin(time, clock, gate_pass, VDD) == pytest.approx(0.05 * PERIOD, abs=2e-12)


def test_pass_margin_counts_to_the_next_rise():
    time = np.arange(0.0, 12 * PERIOD, 1e-12)
    clock = ramp_clock(time, PERIOD)
    gate_pass = np.where((time > 3.52 * PERIOD) & (time < 8.70 * PERIOD), VDD, 0.0)
    assert gate_post.pass_margin(time, clock, gate_pass, VDD) == pytest.approx(0.30 * PERIOD, abs=2e-12)


def test_pass_margin_in_the_high_phase_is_negative():
    time = np.arange(0.0, 12 * PERIOD, 1e-12)
    clock = ramp_clock(time, PERIOD)
    gate_pass = np.where((time > 3.75 * PERIOD) & (time < 8.15 * PERIOD), VDD, 0.0)
    assert gate_post.pass_margin(time, clock, gate_pass, VDD) == pytest.approx(-0.15 * PERIOD, abs=2e-12)


def test_pass_margin_needs_a_move():
    time = np.arange(0.0, 12 * PERIOD, 1e-12)
    with pytest.raises(gate_post.MeasurementError):
        gate_post.pass_margin(time, ramp_clock(time, PERIOD), np.zeros(time.size), VDD)
