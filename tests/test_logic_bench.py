# ---------------------------------------------------------------------------
# test_logic_bench.py: logic bench parsing of part logs and synthesis
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# ---------------------------------------------------------------------------
# Part logs
# ---------------------------------------------------------------------------
def test_sequencer_log_that_passes():
    assert bench.parse_results((CASES / "logic_sequencer_pass.log").read_text()) == (29, 0)


def test_sequencer_log_with_the_lock_fault():
    checks, failures = bench.parse_results((CASES / "logic_sequencer_fail.log").read_text())
    assert (checks, failures) == (29, 9)


@pytest.mark.parametrize("case", ["logic_sequencer_truncated.log", "logic_sequencer_garbled.log"])
def test_sequencer_log_that_is_cut_or_garbled_raises(case):
    with pytest.raises(bench.BenchError):
        bench.parse_results((CASES / case).read_text())


def test_time_limit_fail_counts_as_a_failure():
    text = (CASES / "logic_sequencer_truncated.log").read_text()
    passed = sum(line.startswith("PASS ") for line in text.splitlines())
    text += f"FAIL tb_sequencer ends within its time limit\nRESULT checks={passed + 1} failures=1\n"
    assert passed > 5
    assert bench.parse_results(text) == (passed + 1, 1)


def test_every_part_has_its_bench_and_sources():
    for part in bench.PARTS:
        assert (ROOT / f"tb/tb_{part}.sv").exists()
        for path in bench.RTL[part]:
            assert (ROOT / path).exists(), path
    assert "rtl/loft_logic.sv" in bench.RTL["reset"]


# ---------------------------------------------------------------------------
# Synthesis statistics
# ---------------------------------------------------------------------------
def test_flops_of_the_logic_without_latch():
    stat = bench.read_stat(CASES / "logic_stat_logic.json")
    assert bench.flops_and_latches(stat) == (282 + 1 + 31 + 148 + 2, 0)


def test_latches_counted_apart_from_flops():
    stat = bench.read_stat(CASES / "logic_stat_latch.json")
    assert bench.flops_and_latches(stat) == (15, 3)
    assert bench.count_flops(stat, "loft_logic") == 18


def test_statistics_missing_garbled_or_wrong_raise(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_stat(CASES / "logic_stat_garbled.json")
    with pytest.raises(bench.BenchError):
        bench.read_stat(tmp_path / "none.json")
    stat = bench.read_stat(CASES / "logic_stat_logic.json")
    with pytest.raises(bench.BenchError):
        bench.flops_and_latches(stat, "loft_sequencer")
    with pytest.raises(bench.BenchError):
        bench.flops_and_latches({"modules": {"\\loft_logic": {"num_cells_by_type": {"$_DFF_P_": "4"}}}})
    with pytest.raises(bench.BenchError):
        bench.flops_and_latches([])
