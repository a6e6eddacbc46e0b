#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_table.py: CPU-minutes of every bench in a sign-off run
# ---------------------------------------------------------------------------
"""Table of the bench processes that tools/cpu_sampler.py saw in a sign-off run.

A process belongs to the sign-off run when its run folder lies under the
run's output folder: spec/BENCH/RUN directly below it for the run itself,
deeper for a fault's rerun in its copy. The corner is the first word of the
RUN folder (tt, slow_code_8 and tt_temp_-40 give tt, slow and tt).
"""

import argparse
import json
import pathlib
import re
import sys

RUN_FOLDER = re.compile(r"^(?P<prefix>.*)/spec/(?P<bench>[^/]+)/(?P<run>[^/]+)(/.*)?$")
CORNERS    = ("tt", "slow", "fast")


class AccountError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def read_samples(path):
    """Process records of a sampler file; a missing or garbled file fails."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        processes = data["processes"]
        sampler = float(data["sampler_cpu_s"])
        records = [(str(item["folder"]), float(item["cpu_s"])) for item in processes]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise AccountError(f"sampler file {path} missing or garbled: {error}") from None
    if any(cpu < 0 for _, cpu in records):
        raise AccountError(f"sampler file {path} holds a negative CPU time")
    return records, sampler


def read_time(path):
    """User plus system seconds of a /usr/bin/time -f '%U %S' file."""
    try:
        user, system = (float(word) for word in pathlib.Path(path).read_text().split()[-2:])
    except (OSError, ValueError) as error:
        raise AccountError(f"time file {path} missing or garbled: {error}") from None
    return user + system


def classify(records, run):
    """(bench, corner, is_fault) -> CPU seconds for the processes of one run."""
    run = str(pathlib.Path(run).resolve())
    account = {}
    for folder, cpu in records:
        match = RUN_FOLDER.match(folder)
        if not match or not (match["prefix"] + "/").startswith(run + "/"):
            continue
        fault = match["prefix"] != run
        corner = match["run"].split("_")[0]
        key = (match["bench"], corner, fault)
        account[key] = account.get(key, 0.0) + cpu
    if not any(not fault for _, _, fault in account):
        raise AccountError(f"no bench process of the run {run} was sampled")
    return account


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def rows(account):
    """(bench, minutes by corner, fault minutes, total), largest total first."""
    corners = [c for c in CORNERS if any(k[1] == c for k in account)]
    corners += sorted({k[1] for k in account} - set(corners))
    result = []
    for bench in sorted({k[0] for k in account}):
        by_corner = [account.get((bench, corner, False), 0.0) / 60 for corner in corners]
        faults = sum(cpu for (b, _, fault), cpu in account.items() if b == bench and fault) / 60
        result.append((bench, by_corner, faults, sum(by_corner) + faults))
    result.sort(key=lambda row: -row[3])
    return result, corners


def table(account, extra=()):
    """Text table; extra holds (name, minutes) lines added below the benches."""
    bench_rows, corners = rows(account)
    width = max(len(name) for name in [row[0] for row in bench_rows] + [name for name, _ in extra] + ["total"])
    head = "".join(f"{name:>9}" for name in [*corners, "faults", "total"])
    lines = [f"{'bench':<{width}}{head}"]
    for bench, by_corner, faults, total in bench_rows:
        lines.append(f"{bench:<{width}}" + "".join(f"{value:9.1f}" for value in [*by_corner, faults, total]))
    blank = " " * 9 * (len(corners) + 1)
    for name, minutes in extra:
        lines.append(f"{name:<{width}}{blank}{minutes:9.1f}")
    total = sum(row[3] for row in bench_rows) + sum(minutes for _, minutes in extra)
    lines.append(f"{'total':<{width}}{blank}{total:9.1f}")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU-minutes of every bench in a sign-off run")
    parser.add_argument("samples", type=pathlib.Path, help="file written by tools/cpu_sampler.py")
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/loft"),
                        help="output folder of the sign-off run")
    parser.add_argument("--signoff", type=pathlib.Path, help="time file of the whole signoff run")
    parser.add_argument("--pytest", type=pathlib.Path, help="time file of the pytest run")
    args = parser.parse_args(argv)
    try:
        records, sampler = read_samples(args.samples)
        account = classify(records, args.run)
        benches = sum(account.values())
        extra = []
        if args.signoff:
            extra.append(("signoff and short processes", max(read_time(args.signoff) - benches, 0.0) / 60))
        if args.pytest:
            extra.append(("pytest", read_time(args.pytest) / 60))
        extra.append(("sampler", sampler / 60))
        text, _ = table(account, extra)
    except AccountError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print("CPU-minutes of the sign-off run's processes, sampled from /proc "
          "(each process loses at most one sampling interval)")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
