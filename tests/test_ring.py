# ---------------------------------------------------------------------------
# test_ring.py: ring bench frequency, swing, overlap and gain
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring_post  # noqa: E402
from ring_post import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sine(freq, cycles=20, steps=50, phase=0.3, amplitude=0.3):
    time = np.arange(int(cycles * steps)) / (freq * steps)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


# ---------------------------------------------------------------------------
# Frequency from zero crossings
# ---------------------------------------------------------------------------
def test_known_sine():
    time, signal = sine(3.0e9)
    assert ring_post.frequency(time, signal) == pytest.approx(3.0e9, rel=1e-4)


def test_start_up_is_dropped():
    slow_time, slow = sine(1.0e9, cycles=10)
    fast_time, fast = sine(4.0e9, cycles=40)
    time = np.concatenate([slow_time, slow_time[-1] + 1e-12 + fast_time])
    signal = np.concatenate([slow, fast])
    assert ring_post.frequency(time, signal, skip=0.6) == pytest.approx(4.0e9, rel=1e-3)


def test_rising_edges_only():
    time, signal = sine(2.0e9)
    edges = ring_post.rising_crossings(time, signal)
    assert np.all(np.interp(edges + 1e-12, time, signal) > 0)
    assert np.diff(edges).mean() == pytest.approx(0.5e-9, rel=1e-4)


def test_flat_signal_raises():
    time = np.linspace(0, 5e-9, 500)
    with pytest.raises(MeasureError):
        ring_post.frequency(time, np.full_like(time, 0.2))


def test_garbled_input_raises():
    with pytest.raises(MeasureError):
        ring_post.rising_crossings([0, 1, 2], [0.1, float("nan"), -0.1])
    with pytest.raises(MeasureError):
        ring_post.frequency([], [])
    with pytest.raises(MeasureError):
        ring_post.read_run(CASES / "ring_garbled.data")
    with pytest.raises(MeasureError):
        ring_post.read_run(CASES / "no_such_run.data")


def test_full_swing_passes_and_decay_fails():
    time, signal = sine(2.0e9, cycles=40, amplitude=0.25)
    ring = 0.6 * signal
    assert ring_post.oscillates(time, signal, ring)
    # a decaying ring node fails although the buffer output stays full
    assert not ring_post.oscillates(time, signal, ring * np.exp(-time / 10e-9))
    # so does a decaying buffer output that still ends above the bar
    fading = 4 * signal * np.exp(-time / 20e-9)
    assert ring_post.late_swing(time, fading)[0] > ring_post.FULL_SWING
    assert not ring_post.oscillates(time, fading, ring)


def test_small_swing_fails():
    time, signal = sine(2.0e9, cycles=40, amplitude=0.25)
    # 0.3 V peak to peak, under the 0.4 V bar, and 0.5 V over it
    assert not ring_post.oscillates(time, 0.6 * signal, signal)
    assert ring_post.oscillates(time, signal, signal)


def test_stopped_ring_fails():
    time, signal = sine(2.0e9, cycles=40)
    stopped = np.where(time < 0.8 * time[-1], signal, 0.0)
    assert not ring_post.oscillates(time, stopped, 2 * signal)


def test_late_swing_known():
    time, signal = sine(2.0e9, cycles=40)
    growing = signal * (1 + time / time[-1])
    late, early = ring_post.late_swing(time, growing)
    assert late == pytest.approx(1.2, rel=0.03)
    assert early == pytest.approx(0.96, rel=0.03)
    assert late > early


def test_read_run_ring_column():
    path = CASES / "ring_four_columns.data"
    time, signal, vctrl, ring = ring_post.read_run(path, ring=True)
    assert vctrl == pytest.approx(1.5)
    assert ring[0] == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        ring_post.read_run(CASES / "ring_garbled.data", ring=True)


def test_circuit_stops_at_control(tmp_path):
    (tmp_path / "run.sp").write_text("* title\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert ring_post.circuit(tmp_path) == "* title\nv1 a 0 1\n"
    (tmp_path / "run.sp").write_text("* title\nv1 a 0 1\n.end\n")
    with pytest.raises(MeasureError):
        ring_post.circuit(tmp_path)


# ---------------------------------------------------------------------------
# Band figures
# ---------------------------------------------------------------------------
FAST = [(0.8, 4.00e9), (1.6, 4.20e9), (2.4, 4.40e9)]
SLOW = [(0.8, 3.70e9), (1.6, 3.90e9), (2.4, 4.10e9)]
SLOWER = [(0.8, 3.60e9), (1.6, 3.75e9), (2.4, 3.90e9)]


def test_overlap_known():
    # 4.10 - 4.00 shared, over the wider span of 0.40 GHz
    assert ring_post.overlap_pct({0: FAST, 1: SLOW}) == pytest.approx(25.0)


def test_overlap_both_orders():
    forward = ring_post.overlap_pct({0: FAST, 1: SLOW, 2: SLOWER})
    backward = ring_post.overlap_pct({0: SLOWER, 1: SLOW, 2: FAST})
    assert forward == pytest.approx(backward)
    # the worst pair is FAST and SLOW, not SLOW and SLOWER (50 %)
    assert forward == pytest.approx(25.0)


def test_overlap_gap_is_negative():
    apart = [(0.8, 3.0e9), (2.4, 3.2e9)]
    assert ring_post.overlap_pct({0: FAST, 1: apart}) < 0


def test_overlap_bad_input_raises():
    with pytest.raises(MeasureError):
        ring_post.overlap_pct({0: FAST})
    with pytest.raises(MeasureError):
        ring_post.overlap_pct({0: FAST, 2: SLOW})
    with pytest.raises(MeasureError):
        ring_post.overlap_pct({0: FAST, 1: [(0.8, 3.0e9), (2.4, 3.0e9)]})


def test_gain_and_linearity():
    assert ring_post.mean_gain(FAST) == pytest.approx(250e6)
    bent = [(0.8, 4.0e9), (1.6, 4.24e9), (2.4, 4.40e9)]
    # local slopes 300 and 200 MHz/V against a mean of 250 MHz/V
    assert ring_post.linearity_pct(bent) == pytest.approx(20.0)
    assert ring_post.linearity_pct(list(reversed(bent))) == pytest.approx(20.0)


def test_curve_bad_input_raises():
    with pytest.raises(MeasureError):
        ring_post.curve([(1.0, 3e9)])
    with pytest.raises(MeasureError):
        ring_post.curve([(1.0, 3e9), (1.0, 3.1e9)])
    with pytest.raises(MeasureError):
        ring_post.linearity_pct([(0.8, 3e9), (2.4, 3e9)])


# ---------------------------------------------------------------------------
# Run files and plan
# ---------------------------------------------------------------------------
def test_repeated_last_point_is_dropped(tmp_path):
    time, signal = sine(3.0e9, cycles=40)
    rows = np.column_stack([time, signal, np.full_like(time, 1.5)])
    rows = np.vstack([rows, rows[-1]])
    path = tmp_path / "repeat.data"
    np.savetxt(path, rows)
    read_time, read_signal, _ = ring_post.read_run(path)
    assert read_time.size == time.size
    assert ring_post.frequency(read_time, read_signal) == pytest.approx(3.0e9, rel=1e-4)


def test_backwards_time_still_fails(tmp_path):
    time, signal = sine(3.0e9, cycles=40)
    rows = np.column_stack([time, signal, np.full_like(time, 1.5)])
    rows[[100, 101]] = rows[[101, 100]]
    path = tmp_path / "swapped.data"
    np.savetxt(path, rows)
    read_time, read_signal, _ = ring_post.read_run(path)
    with pytest.raises(MeasureError):
        ring_post.frequency(read_time, read_signal)


def test_run_plan_at_tt_keeps_runs_apart():
    text = ring_post.run_plan(3.3, [0, 3, 6])
    assert "foreach b 0 3 6" in text
    assert "let supply = 3.3" in text
    assert "foreach k 0 1 2 3 4\n" in text
    assert "foreach k 0 1 2 3\n" in text
    assert "wrdata ring_b{$b}_v{$k}.data vdiff v(vctrl) vring" in text
    assert "wrdata ring_full_b{$b}_v{$k}.data" in text
    assert "tran $tstep 8n 0 $tstep" in text
    assert "tran $tcoarse 20n 0 $tcoarse" in text
    assert text.count("tran ") == 2


def test_run_plan_at_slow_shares_the_usable_ends():
    text = ring_post.run_plan(3.135, [1, 4])
    assert "foreach k 1 2 3\n" in text
    assert "foreach k 0 4\n" in text
    assert "foreach k 0 3\n" in text
    assert "tran $tstep 16n 0 $tstep" in text
    assert "tran $tstep 20n 0 $tstep" in text
    assert "tran $tcoarse 20n 0 $tcoarse" in text
    assert text.count("tran ") == 3


def test_shared_points_by_length():
    assert ring_post.shared_points("8n") == {}
    assert ring_post.shared_points("16n") == {1: 0, 2: 4}
    with pytest.raises(MeasureError):
        ring_post.shared_points("16")


def test_stretched_run_reads_the_tuning_window(tmp_path):
    # 3 GHz for 16 ns, then 4 GHz up to 20 ns
    first_time, first = sine(3.0e9, cycles=48)
    second_time, second = sine(4.0e9, cycles=16, phase=0.0)
    time = np.concatenate([first_time, first_time[-1] + 1e-12 + second_time])
    signal = np.concatenate([first, second])
    rows = np.column_stack([time, signal, np.full_like(time, 0.8), signal])
    path = tmp_path / "ring_b0_v0.data"
    np.savetxt(path, rows)
    vctrl, freq = ring_post.tuning_point(path, 16e-9)
    assert vctrl == pytest.approx(0.8)
    assert freq == pytest.approx(3.0e9, rel=1e-3)
    assert ring_post.tuning_point(path, 20e-9)[1] > 3.3e9
    with pytest.raises(MeasureError):
        ring_post.tuning_point(path, 1e-9)
    with pytest.raises(MeasureError):
        ring_post.tuning_point(tmp_path / "missing.data", 16e-9)


def test_run_length_in_seconds():
    assert ring_post.seconds("16n") == pytest.approx(16e-9)
    assert ring_post.seconds("8n") == pytest.approx(8e-9)
    with pytest.raises(MeasureError):
        ring_post.seconds("8u")


def test_tuning_stop_by_corner():
    assert ring_post.tuning_stop(3.3) == "8n"
    assert ring_post.tuning_stop(3.465) == "8n"
    assert ring_post.tuning_stop(3.135) == "16n"


# ---------------------------------------------------------------------------
# Swing over the whole range
# ---------------------------------------------------------------------------
SHARED = {1: 0, 2: 4}


def write_swing_runs(folder, amplitudes, shared=None):
    """Four 20 ns swing runs for every band, with the given buffer amplitudes.

    With shared, the runs of those swing points are written as the tuning
    runs that judge them.
    """
    shared = shared or {}
    time, signal = sine(2.0e9, cycles=40, steps=25)
    for band in range(ring_post.BANDS):
        for index in range(ring_post.SWING_POINTS):
            scale = amplitudes.get((band, index), 0.3) / 0.3
            rows = np.column_stack([time, scale * signal, np.zeros_like(time), 0.6 * signal])
            np.savetxt(ring_post.swing_file(folder, band, index, shared), rows)


def test_full_range_known_answer(tmp_path):
    write_swing_runs(tmp_path, {(3, 2): 0.24})
    full, smallest = ring_post.full_range(tmp_path, {})
    assert full
    assert smallest == pytest.approx(0.48, rel=0.01)


def test_full_range_smallest_both_orders(tmp_path):
    write_swing_runs(tmp_path, {(0, 0): 0.23, (15, 3): 0.24})
    assert ring_post.full_range(tmp_path, {})[1] == pytest.approx(0.46, rel=0.01)
    write_swing_runs(tmp_path, {(0, 0): 0.24, (15, 3): 0.23})
    assert ring_post.full_range(tmp_path, {})[1] == pytest.approx(0.46, rel=0.01)


def test_full_range_small_swing_fails(tmp_path):
    # 0.3 V peak to peak at vdd33 - 0.9 V in band 9, under the 0.4 V bar
    write_swing_runs(tmp_path, {(9, 2): 0.15})
    full, smallest = ring_post.full_range(tmp_path, {})
    assert not full
    assert smallest == pytest.approx(0.3, rel=0.01)


def test_full_range_reads_shared_tuning_runs(tmp_path):
    write_swing_runs(tmp_path, {(9, 2): 0.15}, SHARED)
    assert not (tmp_path / "ring_full_b9_v2.data").exists()
    assert (tmp_path / "ring_b9_v4.data").exists()
    full, smallest = ring_post.full_range(tmp_path, SHARED)
    assert not full
    assert smallest == pytest.approx(0.3, rel=0.01)
    with pytest.raises(MeasureError):
        ring_post.full_range(tmp_path, {})


def test_full_range_shared_small_swing_both_ends(tmp_path):
    write_swing_runs(tmp_path, {(4, 1): 0.23, (4, 2): 0.24}, SHARED)
    assert ring_post.full_range(tmp_path, SHARED)[1] == pytest.approx(0.46, rel=0.01)
    write_swing_runs(tmp_path, {(4, 1): 0.24, (4, 2): 0.23}, SHARED)
    assert ring_post.full_range(tmp_path, SHARED)[1] == pytest.approx(0.46, rel=0.01)


def test_full_range_bad_runs_fail(tmp_path):
    write_swing_runs(tmp_path, {})
    (tmp_path / "ring_full_b5_v1.data").write_text((CASES / "ring_garbled.data").read_text())
    with pytest.raises(MeasureError):
        ring_post.full_range(tmp_path, {})
    (tmp_path / "ring_full_b5_v1.data").unlink()
    with pytest.raises(MeasureError):
        ring_post.full_range(tmp_path, {})


def test_full_range_missing_shared_run_fails(tmp_path):
    write_swing_runs(tmp_path, {}, SHARED)
    (tmp_path / "ring_b5_v0.data").unlink()
    with pytest.raises(MeasureError):
        ring_post.full_range(tmp_path, SHARED)


# ---------------------------------------------------------------------------
# Safe-operating-area warnings
# ---------------------------------------------------------------------------
def test_soa_known_count():
    # one line from the operating point and five, the default maxwarns, from the transient
    assert ring_post.soa_warnings((CASES / "ring_soa_vce.log").read_text()) == 6


def test_soa_clean_log_counts_zero():
    assert ring_post.soa_warnings((CASES / "ring_soa_clean.log").read_text()) == 0


def test_soa_line_after_other_output_counts():
    assert ring_post.soa_warnings((CASES / "ring_soa_glued.log").read_text()) == 3


def test_soa_kit_mos_form_counts():
    log = (CASES / "ring_soa_clean.log").read_text().replace(
        "No. of Data Rows : 1",
        "OSDI(debug) n.xm1.nsg13_hv_nmos: PSP103VA: Vdb=2 has exceeded Vdb_max=1.6\nNo. of Data Rows : 1", 1)
    assert ring_post.soa_warnings(log) == 1


@pytest.mark.parametrize("name", ["ring_soa_garbled.log", "ring_soa_truncated.log"])
def test_soa_bad_log_fails(name):
    with pytest.raises(MeasureError):
        ring_post.soa_warnings((CASES / name).read_text())


def test_soa_empty_log_fails():
    with pytest.raises(MeasureError):
        ring_post.soa_warnings("")


def copy_run(folder, name, deck, log):
    (folder / f"{name}.sp").write_text((CASES / deck).read_text())
    (folder / f"{name}.log").write_text((CASES / log).read_text())


def test_soa_count_sums_runs(tmp_path):
    copy_run(tmp_path, "run", "ring_soa_clean.sp", "ring_soa_clean.log")
    copy_run(tmp_path, "ring_batch0", "ring_soa_vce.sp", "ring_soa_vce.log")
    assert ring_post.soa_count(tmp_path, ["run", "ring_batch0"]) == 6
    assert ring_post.soa_count(tmp_path, ["ring_batch0", "run"]) == 6


def test_soa_count_missing_log_fails(tmp_path):
    copy_run(tmp_path, "run", "ring_soa_clean.sp", "ring_soa_clean.log")
    (tmp_path / "ring_batch0.sp").write_text((CASES / "ring_soa_vce.sp").read_text())
    with pytest.raises(MeasureError):
        ring_post.soa_count(tmp_path, ["run", "ring_batch0"])


def test_soa_count_needs_warn_option(tmp_path):
    copy_run(tmp_path, "run", "ring_soa_clean.sp", "ring_soa_clean.log")
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace(".option warn=1\n", ""))
    with pytest.raises(MeasureError):
        ring_post.soa_count(tmp_path, ["run"])
