# ---------------------------------------------------------------------------
# test_dsm.py: modulator model and logic bench arithmetic
# ---------------------------------------------------------------------------
import importlib.util
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))

import dsm  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# ---------------------------------------------------------------------------
# Register-level reference
# ---------------------------------------------------------------------------
def reference(word, cycles, lsb_bits=6, msb_bits=14):
    """Cycle-by-cycle modulator with stored delayed carries, written apart from the model."""
    acc0 = acc1 = acc2 = acc3 = 0
    c2_d1 = c3_d1 = c3_d2 = 0
    lsb, msb = word % (1 << lsb_bits), word >> lsb_bits
    top = 1 << msb_bits
    output = []
    for _ in range(cycles):
        total0 = acc0 + lsb
        c0, acc0 = total0 >> lsb_bits, total0 % (1 << lsb_bits)
        total1 = acc1 + msb + c0
        c1, acc1 = total1 // top, total1 % top
        total2 = acc2 + acc1
        c2, acc2 = total2 // top, total2 % top
        total3 = acc3 + acc2
        c3, acc3 = total3 // top, total3 % top
        output.append(c1 + c2 - c2_d1 + c3 - 2 * c3_d1 + c3_d2)
        c2_d1, c3_d2, c3_d1 = c2, c3_d1, c3
    return np.array(output)


def first64():
    rows = [line.split() for line in (CASES / "dsm_first64.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    return {314573: np.array(rows[0], int), 157287: np.array(rows[1], int)}


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
def test_accumulator_carries_and_residues():
    carry, residue = dsm.accumulate([3, 3, 3, 0], 2)
    assert carry.tolist() == [0, 1, 1, 0]
    assert residue.tolist() == [3, 2, 1, 1]


def test_difference_has_zero_history():
    assert dsm.difference([2, 5, 1]).tolist() == [2, 3, -4]


@pytest.mark.parametrize("word", [314573, 157287, 1, (1 << 20) - 1, 0x5A5A5])
def test_nested_matches_register_reference(word):
    assert np.array_equal(dsm.nested(word, 3000), reference(word, 3000))


def test_nested_matches_rtl_start():
    for word, known in first64().items():
        assert np.array_equal(dsm.nested(word, 64), known)


def test_nested_with_zero_lsbs_is_a_14_bit_mash():
    word = 0x1333 << 6
    assert np.array_equal(dsm.nested(word, 5000), dsm.mash111(np.full(5000, word >> 6), 14))


def test_conventional_first_order_limit():
    # half scale: stage 1 carries every other cycle, the rest cancels
    output = dsm.conventional(1 << 19, 8)
    assert output.sum() == 4
    assert output.min() >= -3 and output.max() <= 4


@pytest.mark.parametrize("word", [314573, 157287])
def test_full_cycles(word):
    assert dsm.full_cycle(word, "nested") == 1 << 20
    assert dsm.full_cycle(word, "conventional") == 1 << 21


def test_short_cycle_of_even_word():
    assert dsm.full_cycle(1 << 19, "conventional") == 4


def test_missing_cycle_raises():
    with pytest.raises(ValueError):
        dsm.full_cycle(314573, "nested", limit=1000)


@pytest.mark.parametrize("word", [314573, 157287])
def test_mean_exact_over_full_cycle(word):
    length = dsm.full_cycle(word)
    output = dsm.nested(word, length)
    assert output.min() == -3 and output.max() == 4
    assert output.sum() == word * length // (1 << 20)
    assert dsm.mean_error(output, word) == 0


def test_mean_error_sign_and_size():
    quarter = 1 << 18
    assert dsm.mean_error([1, 0, 0, 0], quarter) == 0
    assert dsm.mean_error([1, 1, 0, 0], quarter) == 1
    assert dsm.mean_error([0, 0, 0, 0], quarter) == -1
    with pytest.raises(ValueError):
        dsm.mean_error([], quarter)


@pytest.mark.parametrize("word", [-1, 1 << 20])
def test_word_outside_range_raises(word):
    with pytest.raises(ValueError):
        dsm.nested(word, 10)


def test_constant_word_needs_cycles():
    with pytest.raises(ValueError):
        dsm.nested(314573)


def test_inband_power_of_known_tone():
    length, f_ref = 4096, 125e6
    n = np.arange(length)
    tone = 0.5 * np.cos(2 * np.pi * 40 * n / length)
    line = 40 * f_ref / length
    assert dsm.inband_power(tone, f_ref, 1.01 * line) == pytest.approx(0.125, rel=1e-9)
    with pytest.raises(ValueError):
        dsm.inband_power(tone, f_ref, 0.5 * f_ref / length)
    far = 0.5 * np.cos(2 * np.pi * 400 * n / length)
    assert dsm.inband_power(tone + far, f_ref, 2 * line) == pytest.approx(0.125, rel=1e-9)


def test_spectrum_delta_near_zero_at_design_words():
    delta, nested, conventional = bench.spectrum_delta(314573, 1 << 21)
    assert abs(delta) < 1.0
    assert nested.size == conventional.size == 1 << 21


# ---------------------------------------------------------------------------
# Bench parsing
# ---------------------------------------------------------------------------
def test_results_of_passing_run():
    assert bench.parse_results((CASES / "logic_tb_pass.log").read_text()) == (6, 0)


def test_results_count_failures():
    assert bench.parse_results((CASES / "logic_tb_fail.log").read_text()) == (5, 2)


@pytest.mark.parametrize("case", ["logic_tb_truncated.log", "logic_tb_disagree.log"])
def test_results_of_bad_run_raise(case):
    with pytest.raises(bench.BenchError):
        bench.parse_results((CASES / case).read_text())


def test_results_error_line_raises():
    with pytest.raises(bench.BenchError):
        bench.parse_results("ERROR tb_dsm needs +word, +cycles and +out\n")


def test_value_lines():
    text = (CASES / "logic_tb_fail.log").read_text()
    assert bench.parse_value(text, "margin") == 0.0
    assert bench.parse_value("unknowns = 3\n", "unknowns") == 3
    for bad in ("", "unknowns = 3\nunknowns = 4\n", "unknowns = many\n"):
        with pytest.raises(bench.BenchError):
            bench.parse_value(bad, "unknowns")


def test_sequence_reading(tmp_path):
    good = tmp_path / "y.txt"
    good.write_text("0\n1\n-1\n2\n")
    assert bench.read_sequence(good, 4).tolist() == [0, 1, -1, 2]
    with pytest.raises(bench.BenchError):
        bench.read_sequence(good, 5)
    with pytest.raises(bench.BenchError):
        bench.read_sequence(CASES / "logic_y_garbled.txt", 6)
    with pytest.raises(bench.BenchError):
        bench.read_sequence(tmp_path / "none.txt", 4)


def test_mismatch_count():
    assert bench.mismatches([0, 1, -1, 2], [0, 1, -1, 2]) == 0
    assert bench.mismatches([0, 1, -1, 2], [0, -1, 1, 2]) == 2
    with pytest.raises(bench.BenchError):
        bench.mismatches([0, 1], [0, 1, 2])


def test_flop_count():
    stat = json.loads((CASES / "logic_yosys_stat.json").read_text())
    assert bench.count_flops(stat) == 16
    assert bench.count_flops(stat, "other") == 5
    with pytest.raises(bench.BenchError):
        bench.count_flops(stat, "loft_ratio")
