# ---------------------------------------------------------------------------
# spicerun.py: extra ngspice runs beside a signoff bench run
# ---------------------------------------------------------------------------
"""Header extraction, batch ngspice runs and wrdata reading for bench scripts."""

import os
import pathlib
import resource
import signal
import subprocess

import numpy as np


class SpiceError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceError("SIGNOFF_DIR is not set; run this through signoff")
    return pathlib.Path(folder)


def header(folder=None):
    """Models, corner and cells of the current signoff run, as deck lines.

    A command bench gets header.spice and cells.spice.  A deck bench gets only
    run.sp, whose lines up to the cells' include are the same header.
    """
    folder = pathlib.Path(folder) if folder else run_folder()
    if os.environ.get("SIGNOFF_HEADER") and pathlib.Path(os.environ["SIGNOFF_HEADER"]).exists():
        text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        return text + f"\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.strip().lower().startswith(".include cells.spice"):
            lines.append(f".include {folder / 'cells.spice'}")
            return "\n".join(lines) + "\n"
        lines.append(line)
    raise SpiceError(f"no cells include in {folder / 'run.sp'}")


def cpu_limit(seconds):
    """preexec_fn that stops the child after this much CPU time of its own.

    The limit counts work, not wall time, so a bench keeps its limits on a
    loaded machine where a dozen runs share the cores.
    """
    def apply():
        resource.setrlimit(resource.RLIMIT_CPU, (int(seconds), int(seconds) + 5))
    return apply


def bench_cpu():
    """CPU seconds of this process and of every child that it has waited for.

    Grandchildren count once their own parent has waited for them, as
    subprocess.run and os.wait4 do.
    """
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    """The bench's CPU account line, read by tools/cpu_table.py."""
    print(f"bench_cpu_s = {bench_cpu():.0f}")


def over_cpu(returncode):
    """True for the exit of a child that the CPU limit stopped."""
    return returncode in (-signal.SIGXCPU, -signal.SIGKILL)


def run(deck, name, folder=None, cpu_seconds=3600):
    """Run one batch deck in the bench folder; fail on any ngspice error."""
    folder = pathlib.Path(folder) if folder else run_folder()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            preexec_fn=cpu_limit(cpu_seconds))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if over_cpu(result.returncode):
        raise SpiceError(f"{path} ran over {cpu_seconds} s of CPU")
    check_log(log, path, result.returncode)
    return log


def check_log(log, deck, returncode):
    """Fail on a non-zero exit or any error line of an ngspice log."""
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {deck}: {bad[:3] or returncode}")


def wrdata(path):
    """Columns of an ngspice wrdata file (x0 y0 x1 y1 ...), as one 2-D array."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SpiceError(f"{path} holds no data")
    return data
