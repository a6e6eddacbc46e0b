#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_sampler.py: CPU time of the sign-off run's processes
# ---------------------------------------------------------------------------
"""Sample /proc while a sign-off run goes on, and keep each bench process's CPU.

signoff records no CPU time for a bench, and the deck run that it starts
itself is no child of the bench's post. Every process whose working folder or
SIGNOFF_DIR lies in a bench's run folder (a path holding spec/BENCH/RUN) is
therefore read from /proc at a fixed interval. Its own user and system time
at the last sample is kept, so a process loses at most one interval of CPU,
and one that lives less than an interval is missed.
"""

import argparse
import json
import os
import pathlib
import re
import signal
import sys
import time

RUN_FOLDER = re.compile(r"^(?P<prefix>.*)/spec/(?P<bench>[^/]+)/(?P<run>[^/]+)(/|$)")


class SampleError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# One process
# ---------------------------------------------------------------------------
def parse_stat(text, ticks):
    """(start tick, own CPU seconds) from the text of /proc/PID/stat.

    The command name may hold spaces and brackets, so the fields are counted
    from the last closing bracket.
    """
    close = text.rfind(")")
    if close < 0:
        raise SampleError(f"stat line without a command name: {text[:60]!r}")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise SampleError(f"stat line with {len(fields)} fields after the name: {text[:60]!r}")
    try:
        user, system, start = int(fields[11]), int(fields[12]), int(fields[19])
    except ValueError:
        raise SampleError(f"stat line with a non-numeric time: {text[:60]!r}") from None
    return start, (user + system) / ticks


def run_folder(cwd, environ):
    """The bench run folder of a process: SIGNOFF_DIR if set, else its working folder."""
    for entry in environ.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            folder = entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
            if RUN_FOLDER.match(folder):
                return folder
    return cwd if RUN_FOLDER.match(cwd) else None


def read_process(proc, pid, ticks, known=()):
    """(start, cpu, folder) of one process, or None once it has gone.

    The folder of a process already in known is not read again.
    """
    base = proc / str(pid)
    try:
        start, cpu = parse_stat((base / "stat").read_text(), ticks)
        if (pid, start) in known:
            return start, cpu, None
        cwd = os.readlink(base / "cwd")
        environ = (base / "environ").read_bytes()
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    return start, cpu, run_folder(cwd, environ)


# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------
class Sampler:
    def __init__(self, proc="/proc", ticks=None):
        self.proc = pathlib.Path(proc)
        self.ticks = ticks or os.sysconf("SC_CLK_TCK")
        self.seen = {}
        self.folder = {}

    def sample(self):
        """Read every process once; a bench process keeps its largest CPU seen."""
        for entry in self.proc.iterdir():
            if not entry.name.isdigit():
                continue
            state = read_process(self.proc, int(entry.name), self.ticks, self.folder)
            if state is None:
                continue
            start, cpu, folder = state
            key = (int(entry.name), start)
            if key not in self.folder:
                if folder is None:
                    continue
                self.folder[key] = folder
            self.seen[key] = max(self.seen.get(key, 0.0), cpu)

    def records(self):
        return [{"pid": pid, "start": start, "folder": self.folder[(pid, start)], "cpu_s": round(cpu, 3)}
                for (pid, start), cpu in sorted(self.seen.items())]


def main(argv=None):
    parser = argparse.ArgumentParser(description="sample the CPU time of sign-off bench processes")
    parser.add_argument("out", type=pathlib.Path, help="JSON file written when the sampler is stopped")
    parser.add_argument("--interval", type=float, default=0.5, help="seconds between samples")
    args = parser.parse_args(argv)

    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopped.append(True))

    sampler = Sampler()
    samples = 0
    while not stopped:
        sampler.sample()
        samples += 1
        time.sleep(args.interval)
    sampler.sample()

    own = os.times()
    result = {"interval_s": args.interval, "samples": samples + 1,
              "sampler_cpu_s": round(own.user + own.system, 3), "processes": sampler.records()}
    args.out.parent.mkdir(parents=True, exist_ok=True)
    partial = args.out.with_suffix(".partial")
    partial.write_text(json.dumps(result, indent=1))
    partial.replace(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
