# ---------------------------------------------------------------------------
# test_model_spur.py: fractional spur reading and the case summary
# ---------------------------------------------------------------------------
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))

from model import spur

import run as cocotb_run

F_REF = 125e6
CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------------------
# Phase line
# ---------------------------------------------------------------------------
def phase_record(n=24.3, beta=0.01, line=1.5e6, cycles=8192, slope=0.0):
    """Ring cycles at each reference edge with a beta-radian phase line."""
    index = np.arange(cycles)
    return n * index + slope * index + beta / (2 * np.pi) * np.sin(2 * np.pi * line / F_REF * index)


def test_phase_line_known_answer():
    frequency, level = spur.phase_line(phase_record(beta=0.01), 24.3, F_REF)
    assert frequency == pytest.approx(1.5e6, abs=F_REF / 8192)
    # beta/2 = 0.005, so -46.0 dBc; a factor of 2 in amplitude would move it 6 dB
    assert level == pytest.approx(20 * math.log10(0.005), abs=0.2)


def test_phase_line_ignores_a_frequency_offset():
    _, level = spur.phase_line(phase_record(beta=0.002, slope=1e-6), 24.3, F_REF)
    assert level == pytest.approx(20 * math.log10(0.001), abs=0.3)


def test_phase_line_picks_the_larger_line_in_either_order():
    index = np.arange(8192)
    low = 0.004 / (2 * np.pi) * np.sin(2 * np.pi * 0.5e6 / F_REF * index)
    high = 0.001 / (2 * np.pi) * np.sin(2 * np.pi * 3e6 / F_REF * index)
    for first, second, where in ((low, high, 0.5e6), (high * 4, low / 4, 3e6)):
        frequency, level = spur.phase_line(24 * index + first + second, 24, F_REF)
        assert frequency == pytest.approx(where, abs=2 * F_REF / 8192)
        assert level == pytest.approx(20 * math.log10(0.002), abs=0.3)


def test_phase_line_garbled_fails():
    record = phase_record()
    record[100] = np.nan
    with pytest.raises(ValueError):
        spur.phase_line(record, 24.3, F_REF)
    with pytest.raises(ValueError):
        spur.phase_line(record[:10], 24.3, F_REF)


# ---------------------------------------------------------------------------
# Words of the spur run
# ---------------------------------------------------------------------------
def test_register_word_known_answers():
    assert spur.register_word(24.3) == (24, 314573)
    assert spur.register_word(24 + 314573 / 2 ** 20) == (24, 314573)
    assert spur.register_word(19.2) == (19, 209715)
    assert spur.register_word(24 + 1 / 1024) == (24, 1024)


def fake_runs(monkeypatch, levels):
    """spur_at and the trim replaced; returns the list of n that were run."""
    calls = []

    def fake_spur_at(blocks, n, band, code):
        calls.append(n)
        return 1e6 * n, levels[n]

    monkeypatch.setattr(spur, "spur_at", fake_spur_at)
    monkeypatch.setattr(spur.events, "predicted_trim", lambda ring, n, taps, f_ref: (4, 21))
    return calls


class FakeBlocks:
    ring = None
    f_ref = F_REF

    class preset:
        taps = (0.99, 1.551, 2.112)


def test_equal_register_words_run_once(monkeypatch):
    jitter_point = 24 + 314573 / 2 ** 20
    calls = fake_runs(monkeypatch, {24.3: -48.9, jitter_point: -10.0, 25.6: -49.0})
    worst, rows = spur.worst_spur(FakeBlocks, {"a": 24.3, "b": jitter_point, "c": 25.6})
    assert calls == [24.3, 25.6]
    assert [row["dbc"] for row in rows] == [-48.9, -48.9, -49.0]
    assert worst == -48.9


@pytest.mark.parametrize("order", [(19.2, 25.6), (25.6, 19.2)])
def test_worst_spur_in_either_order(monkeypatch, order):
    fake_runs(monkeypatch, {19.2: -41.0, 25.6: -47.5})
    worst, rows = spur.worst_spur(FakeBlocks, {f"w{k}": n for k, n in enumerate(order)})
    assert worst == -41.0
    assert len(rows) == 2


# ---------------------------------------------------------------------------
# Case summary
# ---------------------------------------------------------------------------
def records():
    return json.loads((CASES / "model_records.json").read_text())


def test_summary_takes_the_worst_of_each_figure():
    figures, failures, unmeasured = cocotb_run.summarize(records(), list(records()))
    assert figures["lock_time_us"] == "14.200"
    assert figures["bw_min_mhz"] == "1.8000"
    assert figures["bw_max_mhz"] == "2.2000"
    assert figures["pm_min_deg"] == "55.00"
    assert figures["monitor_detect_cycles"] == "700"
    assert figures["monitor_false_flags"] == "1"
    assert figures["logic_failures"] == "1"
    assert not unmeasured and len(failures) == 1


def test_summary_worst_in_the_other_order():
    data = records()
    lock = data["lock_judged"]["figures"]
    lock["n19p2"], lock["n25p6"] = lock["n25p6"], lock["n19p2"]
    fast, slow = data["monitor_fast"]["figures"], data["monitor_slow"]["figures"]
    fast["detect_cycles"], slow["detect_cycles"] = slow["detect_cycles"][::-1], fast["detect_cycles"][::-1]
    figures, _, _ = cocotb_run.summarize(data, list(data))
    assert figures["lock_time_us"] == "14.200"
    assert figures["bw_min_mhz"] == "1.8000"
    assert figures["pm_min_deg"] == "55.00"
    assert figures["monitor_detect_cycles"] == "700"


def test_summary_missing_case_fails_and_leaves_figures_out():
    data = records()
    del data["lock_judged"], data["quiet_middle"]
    figures, failures, unmeasured = cocotb_run.summarize(data, list(records()))
    assert "lock_time_us" not in figures and "monitor_false_flags" not in figures
    assert any("lock_judged: case left no record" in line for line in failures)
    assert figures["logic_failures"] == str(len(failures))
    assert len(unmeasured) == 2


def test_summary_counts_calibration_failures_alone():
    data = records()
    data["lock_judged"]["failures"] = ["N = 24.3: no lock within 5000 reference cycles"]
    data["bands_windows"] = dict(data["quiet_middle"], name="bands_windows",
                                 failures=["N = 24.504000: no lock", "N = 21.1: vctrl 0.7 to 0.7 V"])
    figures, failures, _ = cocotb_run.summarize(data, list(data))
    assert figures["calibration_failures"] == "3"
    assert figures["logic_failures"] == "4"


def test_summary_missing_calibration_case_counts():
    data = records()
    figures, _, _ = cocotb_run.summarize(data, list(data) + ["bands_windows"])
    assert figures["calibration_failures"] == "1"


def test_summary_undetected_onset_leaves_detection_out():
    data = records()
    data["monitor_slow"]["figures"]["detect_cycles"].pop()
    figures, _, unmeasured = cocotb_run.summarize(data, list(data))
    assert "monitor_detect_cycles" not in figures
    assert any("15 of 16" in line for line in unmeasured)


def test_summary_unsettled_ratio_leaves_lock_time_out():
    data = records()
    data["lock_judged"]["figures"]["n24p3"]["lock_time_us"] = math.inf
    figures, _, unmeasured = cocotb_run.summarize(data, list(data))
    assert "lock_time_us" not in figures
    assert "bw_min_mhz" in figures


# ---------------------------------------------------------------------------
# CPU time of a case
# ---------------------------------------------------------------------------
BURNER = """import sys, time
end = time.process_time() + 0.4
while time.process_time() < end:
    pass
print("case", sys.argv[2])
sys.exit(3)
"""


def test_single_case_returns_its_code_output_and_cpu(tmp_path, monkeypatch):
    (tmp_path / "run.py").write_text(BURNER)
    monkeypatch.setattr(cocotb_run, "HERE", tmp_path)
    code, text, cpu = cocotb_run.run_single("quiet_integer", tmp_path / "blocks.json", tmp_path)
    assert code == 3
    assert "case quiet_integer" in text
    assert 0.35 < cpu < 1.5


# ---------------------------------------------------------------------------
# Lock time of targets rejected by their first band's gain window
# ---------------------------------------------------------------------------
def with_rejected(times):
    data = records()
    data["lock_rejected"] = dict(name="lock_rejected", checks=4, failures=[], false_flags=0, flag_lines=[],
                                 figures=dict(targets=[24.7] * len(times), lock_times_us=times, rejections=1))
    return data


@pytest.mark.parametrize("times", [[15.25, 21.125], [21.125, 15.25]])
def test_rejected_targets_give_their_worst_and_raise_lock_time(times):
    data = with_rejected(times)
    figures, failures, unmeasured = cocotb_run.summarize(data, list(data))
    assert figures["rejected_lock_time_us"] == "21.125"
    assert figures["rejection_case_targets"] == "2"
    assert figures["rejection_case_rejections"] == "1"
    assert figures["lock_time_us"] == "21.125"
    assert not unmeasured


def test_rejected_targets_below_the_judged_leave_lock_time():
    data = with_rejected([13.5])
    figures, _, _ = cocotb_run.summarize(data, list(data))
    assert figures["rejected_lock_time_us"] == "13.500"
    assert figures["lock_time_us"] == "14.200"


def test_no_rejected_target_gives_no_rejected_figure():
    data = with_rejected([])
    figures, _, unmeasured = cocotb_run.summarize(data, list(data))
    assert figures["rejection_case_targets"] == "0"
    assert "rejected_lock_time_us" not in figures
    assert figures["lock_time_us"] == "14.200"
    assert not unmeasured


def test_unsettled_rejected_target_leaves_both_lock_figures_out():
    data = with_rejected([15.0, float("inf")])
    figures, _, unmeasured = cocotb_run.summarize(data, list(data))
    assert "rejected_lock_time_us" not in figures and "lock_time_us" not in figures
    assert any("rejected_lock_time_us" in line for line in unmeasured)


def test_missing_rejected_case_fails():
    data = records()
    figures, failures, unmeasured = cocotb_run.summarize(data, list(data) + ["lock_rejected"])
    assert any("lock_rejected: case left no record" in line for line in failures)
    assert any("rejected_lock_time_us" in line for line in unmeasured)
    assert figures["calibration_failures"] == "1"
