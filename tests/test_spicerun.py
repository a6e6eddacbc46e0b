# ---------------------------------------------------------------------------
# test_spicerun.py: CPU-time limit of the bench runs
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loopdeck  # noqa: E402
import spicerun  # noqa: E402

BUSY = [sys.executable, "-c", "while True: pass"]
IDLE = [sys.executable, "-c", "import time; time.sleep(1.5)"]


def test_busy_child_stops_at_its_cpu_limit():
    result = subprocess.run(BUSY, preexec_fn=spicerun.cpu_limit(1), timeout=60)
    assert spicerun.over_cpu(result.returncode)


def test_sleeping_child_outlives_a_shorter_cpu_limit():
    result = subprocess.run(IDLE, preexec_fn=spicerun.cpu_limit(1), timeout=60)
    assert result.returncode == 0
    assert not spicerun.over_cpu(result.returncode)


def test_ordinary_failure_is_not_a_cpu_stop():
    assert not spicerun.over_cpu(1)
    assert not spicerun.over_cpu(0)


def fake_ngspice(folder, body):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!{sys.executable}\n{body}\n")
    tool.chmod(0o755)
    return {"PATH": f"{tool.parent}{os.pathsep}{os.environ['PATH']}"}


def test_run_ngspice_reports_a_cpu_stop(tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "while True: pass").items():
        monkeypatch.setenv(name, value)
    deck = tmp_path / "busy.sp"
    deck.write_text("busy\n.end\n")
    with pytest.raises(spicerun.SpiceError, match="ran over 1 s of CPU"):
        loopdeck.run_ngspice(deck, tmp_path, 1)


def test_run_ngspice_returns_its_own_cpu_time(tmp_path, monkeypatch):
    body = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\nprint('done')"
    for name, value in fake_ngspice(tmp_path, body).items():
        monkeypatch.setenv(name, value)
    deck = tmp_path / "short.sp"
    deck.write_text("short\n.end\n")
    cpu, log = loopdeck.run_ngspice(deck, tmp_path, 30)
    assert 0.3 < cpu < 2.0
    assert "done" in log


def test_batch_run_reports_a_cpu_stop(tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "while True: pass").items():
        monkeypatch.setenv(name, value)
    with pytest.raises(spicerun.SpiceError, match="ran over 1 s of CPU"):
        spicerun.run("busy\n.end\n", "busy", tmp_path, cpu_seconds=1)


# ---------------------------------------------------------------------------
# CPU account of a bench
# ---------------------------------------------------------------------------
BURN = [sys.executable, "-c", "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass"]


def test_bench_cpu_counts_a_waited_child():
    before = spicerun.bench_cpu()
    subprocess.run(BURN, check=True, timeout=60)
    grown = spicerun.bench_cpu() - before
    assert 0.45 < grown < 1.5


def test_print_cpu_writes_one_record(capsys):
    spicerun.print_cpu()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "bench_cpu_s"
    assert float(value) >= 0
