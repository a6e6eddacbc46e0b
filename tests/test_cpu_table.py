# ---------------------------------------------------------------------------
# test_cpu_table.py: CPU account of a sign-off run
# ---------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cpu_table  # noqa: E402

CASES  = ROOT / "tests" / "cases"
RUN    = CASES / "cpu_run"
CONFIG = CASES / "cpu_config" / "loft.toml"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "loft"
    shutil.copytree(RUN, folder)
    return folder


def test_known_sum_with_the_fault_rerun():
    counted, deck_only = cpu_table.configured_benches(CONFIG)
    assert counted == ["model", "ring"]
    assert deck_only == ["bias"]
    rows, corners = cpu_table.account(cpu_table.collect(RUN), counted)
    assert corners == ["fast", "slow", "tt"]
    by_bench = {bench: (by_corner, faults, total) for bench, by_corner, faults, total in rows}
    assert by_bench["model"] == ([30.0, 20.0, 10.0], 11.0, 71.0)
    assert by_bench["ring"] == ([0.0, 0.0, 2.0], 0.0, 2.0)


def test_table_prints_the_total(capsys):
    assert cpu_table.main([str(RUN), "--config", str(CONFIG)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["bench", "fast", "slow", "tt", "faults", "total"]
    assert lines[3].split() == ["total", "30.0", "20.0", "12.0", "11.0", "73.0"]
    assert "bias" in lines[-1]


def test_missing_bench_record_fails(run, capsys):
    shutil.rmtree(run / "spec" / "ring")
    assert cpu_table.main([str(run), "--config", str(CONFIG)]) == 1
    assert "no record of bench ring" in capsys.readouterr().err


def test_log_without_a_record_fails(run):
    (run / "spec" / "model" / "slow" / "command.log").write_text("lock_time_us = 13.032\n")
    with pytest.raises(cpu_table.AccountError, match="no bench_cpu_s record"):
        cpu_table.collect(run)


def test_garbled_record_fails(run):
    shutil.copy(CASES / "cpu_garbled.log", run / "spec" / "ring" / "tt" / "post.log")
    with pytest.raises(cpu_table.AccountError, match="unparsed record"):
        cpu_table.collect(run)


def test_faults_that_left_no_log_fail(run):
    shutil.rmtree(run / "faults")
    with pytest.raises(cpu_table.AccountError, match="no fault rerun"):
        cpu_table.collect(run)


def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(cpu_table.AccountError, match="report.json"):
        cpu_table.collect(run)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_table.AccountError, match="no run folder"):
        cpu_table.collect(tmp_path / "absent")
