# ---------------------------------------------------------------------------
# test_pump.py: checks of the pump bench measurements
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import cp_post      # noqa: E402
import lpf_post     # noqa: E402
import pfd_post     # noqa: E402
import preset_post  # noqa: E402


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------
def pulse_train(time, edges, width, high=1.2, edge=50e-12):
    value = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        value = np.maximum(value, high * (rise - fall))
    return value


def pfd_record(phase, reset=400e-12, period=8e-9):
    """Ideal PFD: the later input starts a pulse of the reset width."""
    time = np.arange(0, 2 * period + 3e-9, 1e-12)
    ref_edges = np.array([1e-9, 1e-9 + period]) + 1e-9
    div_edges = ref_edges + phase
    ref = pulse_train(time, ref_edges, period / 2)
    div = pulse_train(time, div_edges, period / 2)
    up = pulse_train(time, ref_edges, reset + max(phase, 0))
    dn = pulse_train(time, div_edges, reset + max(-phase, 0))
    return np.column_stack([time, ref, div, up, dn])


# ---------------------------------------------------------------------------
# PFD
# ---------------------------------------------------------------------------
def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert pfd_post.crossings(time, value, 0.25)[0] == pytest.approx(0.25)
    assert pfd_post.crossings(time, value, 0.25, rising=False)[0] == pytest.approx(2.75)


def test_step_sign_and_widths():
    phase, up, down = pfd_post.measure_step(pfd_record(150e-12), 1.2)
    assert phase == pytest.approx(150e-12, abs=2e-12)
    assert up == pytest.approx(550e-12, abs=3e-12)
    assert down == pytest.approx(400e-12, abs=3e-12)

    phase, up, down = pfd_post.measure_step(pfd_record(-150e-12), 1.2)
    assert phase == pytest.approx(-150e-12, abs=2e-12)
    assert up == pytest.approx(400e-12, abs=3e-12)
    assert down == pytest.approx(550e-12, abs=3e-12)


def test_ideal_sweep_has_no_dead_zone():
    steps = [(p, 400e-12 + max(p, 0), 400e-12 + max(-p, 0))
             for p in np.array([-1000, -100, -20, -10, 0, 10, 20, 100, 1000]) * 1e-12]
    figures = pfd_post.summarize(steps)
    assert figures["reset_pulse_ps"] == pytest.approx(400)
    assert figures["dead_zone_ps"] == 0
    assert figures["gain"] == pytest.approx(1.0, abs=1e-6)
    assert figures["linearity_pct"] < 1e-6


@pytest.mark.parametrize("order", [1, -1])
def test_dead_zone_is_widest_failing_phase(order):
    phases = np.array([-1000, -50, -20, -10, 0, 10, 20, 50, 1000])[::order] * 1e-12
    steps = []
    for p in phases:
        net = 0.0 if abs(p) <= 20e-12 else p
        steps.append((p, 400e-12 + max(net, 0), 400e-12 + max(-net, 0)))
    assert pfd_post.summarize(steps)["dead_zone_ps"] == pytest.approx(20)


def test_half_gain_is_seen():
    steps = [(p, 400e-12 + max(p / 2, 0), 400e-12 + max(-p / 2, 0))
             for p in np.array([-1000, -100, -20, 0, 20, 100, 1000]) * 1e-12]
    figures = pfd_post.summarize(steps)
    assert figures["gain"] == pytest.approx(0.5, abs=1e-6)
    assert figures["dead_zone_ps"] == pytest.approx(1000)


def test_pfd_rejects_garbled_input():
    with pytest.raises(pfd_post.MeasureError):
        pfd_post.load_columns(CASES / "pump_garbled_step.txt")
    with pytest.raises(pfd_post.MeasureError):
        pfd_post.summarize([(0, 1e-10, 1e-10)])
    with pytest.raises(pfd_post.MeasureError):
        pfd_post.measure_step(np.zeros((10, 5)), 1.2)


# ---------------------------------------------------------------------------
# Charge pump
# ---------------------------------------------------------------------------
def pump_sweeps(up_scale=1.0, down_scale=1.0, droop_above=2.7, source_mv=3.0, sink_mv=2.0):
    voltage = np.arange(0.3, 3.0001, 0.05)
    sweeps = {}
    for code in cp_post.CODES:
        nominal = code * 6.25e-6
        up = nominal * up_scale * np.where(voltage > droop_above, 0.9, 1.0)
        down = nominal * down_scale * np.where(voltage < 0.475, 0.9, 1.0)
        sweeps[(code, "up")] = (voltage, up, np.full(voltage.size, -source_mv * 1e-3))
        sweeps[(code, "dn")] = (voltage.copy(), -down, np.full(voltage.size, sink_mv * 1e-3))
    return sweeps


def test_pump_currents_and_unit():
    figures = cp_post.summarize_static(pump_sweeps(), 3.3)
    assert figures["i_up_ua"] == pytest.approx(200)
    assert figures["i_dn_ua"] == pytest.approx(200)
    assert figures["i_full_ua"] == pytest.approx(393.75)
    assert figures["i_unit_ua"] == pytest.approx(6.25)
    assert figures["mismatch_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["compliance_low_v"] == pytest.approx(0.5)
    assert figures["compliance_high_v"] == pytest.approx(2.7)


@pytest.mark.parametrize("up_scale, down_scale", [(1.03, 1.0), (1.0, 1.03)])
def test_mismatch_either_side(up_scale, down_scale):
    figures = cp_post.summarize_static(pump_sweeps(up_scale, down_scale), 3.3)
    assert figures["mismatch_pct"] == pytest.approx(3 / 1.015, rel=1e-3)


def test_mismatch_only_inside_usable_range():
    sweeps = pump_sweeps()
    voltage, up, offset = sweeps[(32, "up")]
    sweeps[(32, "up")] = (voltage, np.where(voltage > 2.5, up * 1.5, up), offset)
    assert cp_post.summarize_static(sweeps, 3.3)["mismatch_pct"] < 1e-9
    assert cp_post.summarize_static(sweeps, 3.465)["mismatch_pct"] > 10


@pytest.mark.parametrize("source_mv, sink_mv", [(30.0, 4.0), (4.0, 30.0)])
def test_dump_error_worse_direction(source_mv, sink_mv):
    figures = cp_post.summarize_static(pump_sweeps(source_mv=source_mv, sink_mv=sink_mv), 3.3)
    assert figures["dump_source_mv"] == pytest.approx(source_mv)
    assert figures["dump_sink_mv"] == pytest.approx(sink_mv)
    assert figures["dump_err_mv"] == pytest.approx(30.0)


def test_dump_error_only_at_full_scale_and_in_range():
    sweeps = pump_sweeps()
    voltage, up, offset = sweeps[(63, "up")]
    sweeps[(63, "up")] = (voltage, up, np.where(voltage < 0.75, -0.7, offset))
    voltage, up, offset = sweeps[(14, "up")]
    sweeps[(14, "up")] = (voltage, up, offset - 0.2)
    assert cp_post.summarize_static(sweeps, 3.3)["dump_err_mv"] == pytest.approx(3.0)

    voltage, up, offset = sweeps[(63, "up")]
    sweeps[(63, "up")] = (voltage, up, np.where(voltage > 1.5, -0.06, offset))
    assert cp_post.summarize_static(sweeps, 3.3)["dump_err_mv"] == pytest.approx(60.0)


def test_pump_rejects_missing_or_garbled():
    sweeps = pump_sweeps()
    del sweeps[(38, "dn")]
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_static(sweeps, 3.3)
    sweeps = pump_sweeps()
    del sweeps[(63, "up")]
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_static(sweeps, 3.3)
    with pytest.raises(cp_post.MeasureError):
        cp_post.load(CASES / "pump_garbled_step.txt", 3)


# ---------------------------------------------------------------------------
# Charge law
# ---------------------------------------------------------------------------
ERRORS = np.arange(-1500, 1500.1, 20.0)
SPARSE = np.concatenate([np.arange(-1500, -299, 100.0), np.arange(-280, 300.1, 20.0),
                         np.arange(400, 1500.1, 100.0)])


def law_file(path, code, error, charge):
    rows = "\n".join(f"{code} {e:g} {q:g}" for e, q in zip(error, charge))
    path.write_text("code error_ps charge_fc\n" + rows + "\n")
    return path


def test_sparse_grid_is_the_bench_plan():
    assert SPARSE.size == 55
    assert np.count_nonzero(np.abs(SPARSE) <= 300) == 31


@pytest.mark.parametrize("errors", [ERRORS, SPARSE])
def test_law_of_ideal_pump(errors):
    charge = 0.25 * errors + 1.5
    figures = cp_post.summarize_law(errors, charge)
    assert figures["slope_fc_ns"] == pytest.approx(250)
    assert figures["gain_dev_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["q_net_fc"] == pytest.approx(1.5)
    assert figures["law_points"] == errors.size


@pytest.mark.parametrize("errors", [ERRORS, SPARSE])
def test_law_slope_catches_factor_two(errors):
    figures = cp_post.summarize_law(errors, 0.5 * errors)
    assert figures["slope_fc_ns"] == pytest.approx(500)


@pytest.mark.parametrize("errors", [ERRORS, SPARSE])
def test_law_kink_at_lock_is_seen(errors):
    # 1.4 times the slope within +-100 ps, as the first cut had
    charge = 0.25 * errors + 0.1 * np.clip(errors, -100, 100)
    figures = cp_post.summarize_law(errors, charge)
    assert figures["gain_dev_pct"] > 30
    assert abs(figures["gain_dev_at_ps"]) < 100


def test_sparse_mean_slope_weights_by_span():
    # Steeper beyond 0.3 ns: the dense middle must not pull the mean slope.
    def law(errors):
        return 0.25 * errors + 0.05 * np.sign(errors) * np.maximum(np.abs(errors) - 300, 0)
    uniform = cp_post.summarize_law(ERRORS, law(ERRORS))["slope_fc_ns"]
    sparse = cp_post.summarize_law(SPARSE, law(SPARSE))["slope_fc_ns"]
    assert uniform > 280
    assert sparse == pytest.approx(uniform, rel=0.01)


@pytest.mark.parametrize("errors", [ERRORS, SPARSE])
@pytest.mark.parametrize("side", [1, -1])
def test_law_kink_at_either_end(errors, side):
    charge = 0.25 * errors + 0.05 * np.maximum(side * errors - 1000, 0) * side
    figures = cp_post.summarize_law(errors, charge)
    assert figures["gain_dev_pct"] > 10
    assert side * figures["gain_dev_at_ps"] > 700


def test_law_single_step_is_seen_on_coarse_points():
    charge = 0.25 * SPARSE + np.where(SPARSE >= 800, 20.0, 0.0)
    figures = cp_post.summarize_law(SPARSE, charge)
    assert figures["gain_dev_pct"] > 15
    assert 600 <= figures["gain_dev_at_ps"] <= 1000


def test_law_offset_keeps_sign_between_points():
    charge = 0.25 * (ERRORS + 10)
    assert cp_post.summarize_law(ERRORS, charge)["q_net_fc"] == pytest.approx(2.5)
    assert cp_post.summarize_law(ERRORS, -charge[::-1])["q_net_fc"] == pytest.approx(-2.5)


def test_law_with_swapped_sign_fails():
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_law(ERRORS, -0.25 * ERRORS)


def test_law_rejects_bad_sweeps():
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_law(ERRORS[:3], ERRORS[:3])
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_law(ERRORS[::-1], 0.25 * ERRORS)
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_law(ERRORS[ERRORS > 0], 0.25 * ERRORS[ERRORS > 0])
    repeated = SPARSE.copy()
    repeated[20] = repeated[19]
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_law(repeated, 0.25 * repeated)
    short = SPARSE[SPARSE <= 1000]
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_law(short, 0.25 * short)


def test_zero_window_gives_charge_only():
    window = np.arange(-40, 40.1, 20.0)
    figures = cp_post.summarize_lock(window, 0.25 * window - 3.0)
    assert figures == {"q_net_fc": pytest.approx(-3.0), "law_points": 5}
    figures = cp_post.summarize_lock(window, -(0.25 * window[::-1]) + 4.0)
    assert figures["q_net_fc"] == pytest.approx(4.0)
    assert "gain_dev_pct" in cp_post.summarize_lock(SPARSE, 0.25 * SPARSE)


def test_zero_window_must_cross_zero():
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_lock(np.array([20.0, 40.0, 60.0]), np.array([5.0, 10.0, 15.0]))
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_lock(np.array([-20.0, 0.0]), np.array([-5.0, 0.0]))


def test_cut_law_is_not_a_window():
    # A law cut short after 0.2 ns must fail, not pass as a window.
    cut = SPARSE[SPARSE <= 300]
    with pytest.raises(cp_post.MeasureError):
        cp_post.summarize_lock(cut, 0.25 * cut)


def test_law_file_round_trip(tmp_path):
    path = law_file(tmp_path / "cp_law.txt", 40, SPARSE, 0.25 * SPARSE)
    code, error, charge = cp_post.load_law(path)
    assert code == 40
    assert cp_post.summarize_law(error, charge)["slope_fc_ns"] == pytest.approx(250)


def test_law_file_missing_garbled_or_failed(tmp_path):
    with pytest.raises(cp_post.MeasureError):
        cp_post.load_law(tmp_path / "cp_law.txt")
    with pytest.raises(cp_post.MeasureError):
        cp_post.load_law(CASES / "pump_law_garbled.txt")
    with pytest.raises(cp_post.MeasureError):
        cp_post.load_law(CASES / "pump_law_failed.txt")
    with pytest.raises(cp_post.MeasureError):
        cp_post.load_law(CASES / "pump_law_two_codes.txt")
    with pytest.raises(cp_post.MeasureError):
        cp_post.load_law(CASES / "pump_law_failed_edge.txt")


# ---------------------------------------------------------------------------
# Loop filter
# ---------------------------------------------------------------------------
def series_rc(frequency, resistance=10e3, capacitance=48e-12):
    s = 2j * np.pi * frequency
    return resistance + 1 / (s * capacitance)


def test_margin_of_second_order_loop():
    frequency = np.logspace(4, 9, 2001)
    impedance = series_rc(frequency)
    loop = lpf_post.open_loop(frequency, impedance, delay=0)
    crossing, phase_margin = lpf_post.margin(frequency, loop)

    # Closed form for K (1 + s R C) / s^2 with K = I Kv R-free gain.
    gain = 150e-6 * 270e6 / (24.3 * 48e-12)
    zero = 1 / (10e3 * 48e-12)
    omega = np.sqrt(0.5 * (gain ** 2 / zero ** 2 + np.sqrt(gain ** 4 / zero ** 4 + 4 * gain ** 2)))
    assert crossing == pytest.approx(omega / (2 * np.pi), rel=2e-3)
    assert phase_margin == pytest.approx(np.degrees(np.arctan(omega / zero)), abs=0.2)


def test_delay_costs_phase():
    frequency = np.logspace(4, 9, 2001)
    impedance = series_rc(frequency)
    plain = lpf_post.margin(frequency, lpf_post.open_loop(frequency, impedance, delay=0))
    late = lpf_post.margin(frequency, lpf_post.open_loop(frequency, impedance, delay=4e-9))
    assert plain[0] == pytest.approx(late[0], rel=1e-3)
    assert plain[1] - late[1] == pytest.approx(360 * plain[0] * 4e-9, abs=0.2)


def test_magnitude_and_garbled_ac():
    frequency = np.logspace(4, 9, 501)
    impedance = np.full(frequency.size, 5e3 + 0j)
    assert lpf_post.magnitude_at(frequency, impedance, 2e6) == pytest.approx(5e3)
    with pytest.raises(lpf_post.MeasureError):
        lpf_post.magnitude_at(frequency, impedance, 5e9)
    with pytest.raises(lpf_post.MeasureError):
        lpf_post.load_impedance(CASES / "pump_garbled_ac.txt")
    with pytest.raises(lpf_post.MeasureError):
        lpf_post.margin(frequency, np.full(frequency.size, 0.5))


# ---------------------------------------------------------------------------
# Preset ladder
# ---------------------------------------------------------------------------
def preset_record(vdd33=3.3, tau=60e-9):
    time = np.arange(0, 3.2e-6, 1e-9)
    plan = [(0.1e-6, (0, 1)), (1.0e-6, (0, 0)), (1.75e-6, (1, 0)), (2.5e-6, (0, 1))]
    fraction = {(0, 0): 0.30, (0, 1): 0.47, (1, 0): 0.64}
    enable = np.where(time >= 0.1e-6, vdd33, 0.0)
    select1 = np.zeros_like(time)
    select0 = np.zeros_like(time)
    vctrl = np.zeros_like(time)
    level = 0.0
    for index, (start, code) in enumerate(plan):
        stop = plan[index + 1][0] if index + 1 < len(plan) else time[-1] + 1
        inside = (time >= start) & (time < stop)
        select1[inside] = code[0] * vdd33
        select0[inside] = code[1] * vdd33
        target = fraction[code] * vdd33
        vctrl[inside] = target + (level - target) * np.exp(-(time[inside] - start) / tau)
        level = vctrl[inside][-1]
    return np.column_stack([time, vctrl, vctrl, enable, select1, select0])


def test_preset_taps_and_settling():
    leakage = np.column_stack([np.arange(0.8, 2.61, 0.05), np.full(37, 5e-12)])
    figures = preset_post.summarize(preset_record(), leakage, 3.3)
    assert figures["vlo_frac"] == pytest.approx(0.30, abs=1e-4)
    assert figures["vmid_frac"] == pytest.approx(0.47, abs=1e-4)
    assert figures["vhi_frac"] == pytest.approx(0.64, abs=1e-4)

    # vlo to vhi is the largest step: 1.122 V down to 2 mV takes tau ln(561).
    assert figures["settle_ns"] == pytest.approx(60 * np.log(1.122 / 2e-3), abs=2)
    assert figures["leak_pa"] == pytest.approx(5)


def test_preset_slower_filter_settles_later():
    leakage = np.column_stack([np.arange(0.8, 2.61, 0.05), np.full(37, 5e-12)])
    fast = preset_post.summarize(preset_record(tau=30e-9), leakage, 3.3)["settle_ns"]
    slow = preset_post.summarize(preset_record(tau=60e-9), leakage, 3.3)["settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_worst_in_range(order):
    voltage = np.array([0.5, 0.8, 1.6, 2.4, 2.9])[::order]
    current = np.array([9e-9, 1e-12, -3e-12, 2e-12, 9e-9])[::order]
    assert preset_post.worst_leakage(voltage, current, 0.8, 2.4) == pytest.approx(3e-12)


def test_preset_ignores_select_overlap():
    leakage = np.column_stack([np.arange(0.8, 2.61, 0.05), np.full(37, 5e-12)])
    record = preset_record()
    overlap = (record[:, 0] >= 2.5e-6) & (record[:, 0] < 2.502e-6)
    record[overlap, 4] = 3.3
    record[overlap, 5] = 3.3
    figures = preset_post.summarize(record, leakage, 3.3)
    assert figures["vmid_frac"] == pytest.approx(0.47, abs=1e-4)


def test_preset_never_settling_or_missing_raises():
    leakage = np.column_stack([np.arange(0.8, 2.61, 0.05), np.full(37, 5e-12)])
    with pytest.raises(preset_post.MeasureError):
        preset_post.summarize(preset_record(tau=2e-6), leakage, 3.3)
    record = preset_record()
    record[:, 3] = 0
    with pytest.raises(preset_post.MeasureError):
        preset_post.summarize(record, leakage, 3.3)
    with pytest.raises(preset_post.MeasureError):
        preset_post.load(CASES / "pump_garbled_step.txt", 6)
