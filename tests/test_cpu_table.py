# ---------------------------------------------------------------------------
# test_cpu_table.py: CPU sampler and account of a sign-off run
# ---------------------------------------------------------------------------
import json
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cpu_sampler  # noqa: E402
import cpu_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN   = "/ci/build/signoff/loft"


# ---------------------------------------------------------------------------
# Sampler
# ---------------------------------------------------------------------------
STAT = "4242 (ngspice (b) x) R 1 2 3 0 -1 0 0 0 0 0 {user} {system} 0 0 20 0 1 0 {start} 0 0"


def test_stat_fields_after_a_bracketed_name():
    start, cpu = cpu_sampler.parse_stat(STAT.format(user=250, system=50, start=777), 100)
    assert start == 777
    assert cpu == pytest.approx(3.0)


def test_user_and_system_not_swapped_for_start():
    start, cpu = cpu_sampler.parse_stat(STAT.format(user=10, system=0, start=5000), 100)
    assert (start, cpu) == (5000, pytest.approx(0.1))


@pytest.mark.parametrize("text", ["4242 ngspice R 1 2 3", "4242 (ngspice) R 1 2", "4242 (x) R " + "a " * 30])
def test_garbled_stat_fails(text):
    with pytest.raises(cpu_sampler.SampleError):
        cpu_sampler.parse_stat(text, 100)


def test_folder_from_environment_before_working_folder():
    environ = b"HOME=/root\0SIGNOFF_DIR=/r/spec/ring/tt\0"
    assert cpu_sampler.run_folder("/r/spec/drift/slow", environ) == "/r/spec/ring/tt"
    assert cpu_sampler.run_folder("/r/spec/drift/slow", b"HOME=/root\0") == "/r/spec/drift/slow"
    assert cpu_sampler.run_folder("/r/build", b"HOME=/root\0") is None


def fake_process(proc, pid, cwd, environ, user, start=1):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "stat").write_text(STAT.format(user=user, system=0, start=start))
    (folder / "environ").write_bytes(environ)
    os.symlink(cwd, folder / "cwd")
    return folder


def test_sampler_keeps_bench_processes_and_their_last_time(tmp_path):
    proc = tmp_path / "proc"
    bench = fake_process(proc, 10, "/r/spec/cp_lock/tt", b"", user=100)
    fake_process(proc, 11, "/home", b"", user=900)
    (proc / "self").mkdir()
    sampler = cpu_sampler.Sampler(proc, ticks=100)
    sampler.sample()
    (bench / "stat").write_text(STAT.format(user=350, system=0, start=1))
    sampler.sample()
    assert sampler.records() == [{"pid": 10, "start": 1, "folder": "/r/spec/cp_lock/tt", "cpu_s": 3.5}]


def test_sampler_tells_a_reused_pid_apart(tmp_path):
    proc = tmp_path / "proc"
    first = fake_process(proc, 10, "/r/spec/ring/tt", b"", user=200, start=1)
    sampler = cpu_sampler.Sampler(proc, ticks=100)
    sampler.sample()
    os.unlink(first / "cwd")
    os.symlink("/r/spec/ring/fast", first / "cwd")
    (first / "stat").write_text(STAT.format(user=100, system=0, start=9))
    sampler.sample()
    assert sorted(r["cpu_s"] for r in sampler.records()) == [1.0, 2.0]


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def test_known_sums_by_bench_corner_and_fault():
    records, sampler = cpu_table.read_samples(CASES / "cpu_samples.json")
    assert sampler == 6.0
    account = cpu_table.classify(records, RUN)
    assert account[("model", "tt", False)] == 600.0
    assert account[("model", "tt", True)] == 660.0
    assert account[("cp_lock", "slow", False)] == 180.0
    assert account[("startup", "tt", False)] == 30.0
    bench_rows, corners = cpu_table.rows(account)
    assert corners == ["tt", "slow", "fast"]
    assert bench_rows[0] == ("model", [10.0, 20.0, 30.0], 11.0, 71.0)
    assert [row[0] for row in bench_rows] == ["model", "cp_lock", "startup"]


def test_other_runs_are_left_out():
    records, _ = cpu_table.read_samples(CASES / "cpu_samples.json")
    total = sum(cpu_table.classify(records, RUN).values())
    assert total == pytest.approx((600 + 1200 + 1800 + 60 + 120 + 30 + 660))


def test_table_total_with_the_extra_lines(capsys):
    status = cpu_table.main([str(CASES / "cpu_samples.json"), "--run", RUN,
                             "--pytest", str(CASES / "cpu_time.txt")])
    assert status == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1].split()[-1] == f"{71 + 3 + 0.5 + 0.025 + 0.1:.1f}"
    assert any(line.startswith("pytest") and line.split()[-1] == "0.0" for line in out)


def test_time_file_sums_user_and_system():
    assert cpu_table.read_time(CASES / "cpu_time.txt") == pytest.approx(1.5)


@pytest.mark.parametrize("name", ["cpu_time_garbled.txt", "no_such_time.txt"])
def test_bad_time_file_fails(name):
    with pytest.raises(cpu_table.AccountError):
        cpu_table.read_time(CASES / name)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(cpu_table.AccountError):
        cpu_table.read_samples(tmp_path / "samples.json")


def test_garbled_samples_fail(tmp_path):
    path = tmp_path / "samples.json"
    path.write_text(json.dumps({"sampler_cpu_s": 1, "processes": [{"folder": "/r/spec/a/tt"}]}))
    with pytest.raises(cpu_table.AccountError):
        cpu_table.read_samples(path)


def test_run_without_bench_processes_fails():
    records, _ = cpu_table.read_samples(CASES / "cpu_samples.json")
    with pytest.raises(cpu_table.AccountError):
        cpu_table.classify(records, "/nokit/build/signoff/loft")
