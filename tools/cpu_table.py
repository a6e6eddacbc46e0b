#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_table.py: CPU-minutes of every bench in a sign-off run
# ---------------------------------------------------------------------------
"""Table of the bench_cpu_s records that each bench prints.

A bench's command or post prints bench_cpu_s, the CPU seconds of its own
process and of the children that it has waited for. The deck run that
signoff starts itself before a post is not a child of the post and is not in
the record.
"""

import argparse
import json
import pathlib
import re
import sys
import tomllib

LOGS   = ("command.log", "post.log")
RECORD = re.compile(r"^bench_cpu_s\s*=\s*(\S+)\s*$")


class AccountError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def configured_benches(config):
    """Names of the benches with a command or a post, and of those with a deck only."""
    config = pathlib.Path(config)
    root = config.resolve().parents[1]
    counted, deck_only = [], []
    pending = [config]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise AccountError(f"configuration {path} unreadable: {error}") from None
        include = data.get("include", [])
        pending.extend(root / name for name in ([include] if isinstance(include, str) else include))
        for bench in data.get("bench", []):
            if "command" in bench or "post" in bench:
                counted.append(bench["name"])
            else:
                deck_only.append(bench["name"])
    return counted, deck_only


# ---------------------------------------------------------------------------
# Records of a run
# ---------------------------------------------------------------------------
def read_record(path):
    """CPU seconds from one bench log; a missing or unparsed record fails."""
    values = []
    for line in path.read_text(errors="replace").splitlines():
        match = RECORD.match(line.strip())
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise AccountError(f"{path}: unparsed record '{line.strip()}'") from None
    if not values:
        raise AccountError(f"{path}: no bench_cpu_s record")
    if len(values) > 1:
        raise AccountError(f"{path}: {len(values)} bench_cpu_s records")
    if values[0] < 0:
        raise AccountError(f"{path}: negative CPU time {values[0]}")
    return values[0]


def collect(folder):
    """(run, bench, corner) -> CPU seconds, for every bench log under folder.

    run is "" for the sign-off run itself and the path in front of spec/ for
    a fault's rerun.
    """
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise AccountError(f"no run folder {folder}")
    records = {}
    for name in LOGS:
        for path in sorted(folder.rglob(name)):
            parts = path.relative_to(folder).parts
            if "spec" not in parts[:-1]:
                continue
            index = len(parts) - 1 - parts[::-1].index("spec")
            if len(parts) - index != 4:
                continue
            run = "/".join(parts[:index])
            bench, corner = parts[index + 1], parts[index + 2]
            key = (run, bench, corner)
            records[key] = records.get(key, 0.0) + read_record(path)
    if not records:
        raise AccountError(f"no bench logs under {folder}")

    # A faults check that ran must have left the logs of its reruns.
    try:
        report = json.loads((folder / "report.json").read_text())
        faults_ran = "faults" in report["checks"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise AccountError(f"report.json of {folder} missing or garbled: {error}") from None
    if faults_ran and not any(run for run, _, _ in records):
        raise AccountError(f"the faults check ran, but no fault rerun left a bench log under {folder}")
    return records


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def account(records, counted):
    """Rows of (bench, minutes by corner, fault minutes, total), and the corners."""
    corners = sorted({corner for run, _, corner in records if not run})
    benches = sorted({bench for _, bench, _ in records} | set(counted))
    missing = [bench for bench in counted if not any(b == bench and not run for run, b, _ in records)]
    if missing:
        raise AccountError(f"no record of bench {', '.join(missing)} in the sign-off run")
    rows = []
    for bench in benches:
        by_corner = [sum(s for (run, b, c), s in records.items() if not run and b == bench and c == corner) / 60
                     for corner in corners]
        faults = sum(s for (run, b, _), s in records.items() if run and b == bench) / 60
        rows.append((bench, by_corner, faults, sum(by_corner) + faults))
    return rows, corners


def table(rows, corners, deck_only):
    width = max(len(row[0]) for row in rows + [("total",)])
    head = "".join(f"{name:>9}" for name in [*corners, "faults", "total"])
    lines = [f"{'bench':<{width}}{head}"]
    for bench, by_corner, faults, total in rows:
        cells = "".join(f"{value:9.1f}" for value in [*by_corner, faults, total])
        lines.append(f"{bench:<{width}}{cells}")
    sums = [sum(row[1][k] for row in rows) for k in range(len(corners))]
    fault_sum = sum(row[2] for row in rows)
    cells = "".join(f"{value:9.1f}" for value in [*sums, fault_sum, sum(sums) + fault_sum])
    lines.append(f"{'total':<{width}}{cells}")
    lines.append("CPU-minutes of the commands and posts with their children; deck runs that signoff "
                 "starts itself are not counted.")
    if deck_only:
        lines.append(f"Deck only, no record: {', '.join(sorted(deck_only))}.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU-minutes of every bench in a sign-off run")
    parser.add_argument("folder", type=pathlib.Path, help="output folder of the run (build/signoff/loft)")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/loft.toml"))
    args = parser.parse_args(argv)
    try:
        counted, deck_only = configured_benches(args.config)
        rows, corners = account(collect(args.folder), counted)
    except AccountError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(table(rows, corners, deck_only))
    return 0


if __name__ == "__main__":
    sys.exit(main())
