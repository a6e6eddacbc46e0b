# ---------------------------------------------------------------------------
# run.py: build the logic in Icarus and run the cases in parallel
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import resource
import signal
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# Longest cases first, so that four workers finish together
CASES = (
    "quiet_judged", "quiet_middle", "monitor_fast", "monitor_slow", "bands_even", "bands_odd",
    "bands_windows", "lock_rejected", "lock_judged", "quiet_integer", "temperature_ramp", "relock_new_ratio",
    "reference_stops_in_search", "reference_stops_in_lock", "calibration_out_of_range",
    "calibration_no_count",
)
CASE_CPU_LIMIT = 800

# Cases that start from the band search and must calibrate and lock
CALIBRATION_CASES = ("lock_judged", "bands_even", "bands_odd", "bands_windows", "lock_rejected")


def cpu_limit():
    """Stop a case after CASE_CPU_LIMIT s of its own CPU time, whatever the load."""
    resource.setrlimit(resource.RLIMIT_CPU, (CASE_CPU_LIMIT, CASE_CPU_LIMIT + 5))


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "loft_logic.sv" for path in files):
        raise SystemExit("rtl/loft_logic.sv is missing")
    return [str(path) for path in files] + [str(HERE / "loft_tb.sv")]


def build(out):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="loft_tb", build_args=["-g2012"],
                 build_dir=str(out / "build"), timescale=("1ns", "1ps"), always=True,
                 log_file=str(out / "build.log"))


def run_case(name, blocks, out):
    """One case in its own simulator process."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    runner.test(test_module="test_loft", hdl_toplevel="loft_tb", hdl_toplevel_lang="verilog", testcase=name, build_dir=str(out / "build"),
                test_dir=str(folder), results_xml=str(folder / "results.xml"),
                # No pytest assertion rewriting: under PYTHONDONTWRITEBYTECODE it
                # recompiled numpy and scipy in every case, and no case uses it.
                extra_env=dict(LOFT_BLOCKS=str(blocks), LOFT_OUT=str(out / "records"),
                               COCOTB_REWRITE_ASSERTION_FILES="",
                               PYTHONPATH=os.pathsep.join([str(HERE), str(ROOT),
                                                           os.environ.get("PYTHONPATH", "")])),
                log_file=str(folder / "sim.log"))


def run_single(name, blocks, out):
    """One case in a child process; its exit code, output and CPU seconds."""
    command = [sys.executable, str(HERE / "run.py"), "--single", name, "--blocks", str(blocks), "--out", str(out)]
    with tempfile.TemporaryFile("w+") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True, preexec_fn=cpu_limit)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.seek(0)
        return process.returncode, log.read(), usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Figures from the case records
# ---------------------------------------------------------------------------
def summarize(records, cases):
    """Figures, failures and the figures that could not be measured."""
    failures, unmeasured = [], []
    figures = {}
    for name in cases:
        if name not in records:
            failures.append(f"{name}: case left no record")
    for name, record in records.items():
        failures.extend(f"{name}: {line}" for line in record["failures"])

    lock = records.get("lock_judged", {}).get("figures", {})
    judged = [lock.get(key) for key in ("n19p2", "n24p3", "n25p6")]
    if all(judged):
        times = [row["lock_time_us"] for row in judged]
        if all(math.isfinite(value) for value in times):
            figures["lock_time_us"] = f"{max(times):.3f}"
        else:
            unmeasured.append("lock_time_us: a judged ratio never settled within 100 ppm")
        figures["bw_min_mhz"] = f"{min(row['bw_mhz'] for row in judged):.4f}"
        figures["bw_max_mhz"] = f"{max(row['bw_mhz'] for row in judged):.4f}"
        figures["pm_min_deg"] = f"{min(row['pm_deg'] for row in judged):.2f}"
        for key, row in zip(("n19p2", "n24p3", "n25p6"), judged):
            for name in ("lock_time_us", "bw_mhz", "pm_deg", "cl3db_mhz", "kv_mhz_per_v", "band", "code"):
                value = row[name]
                figures[f"{key}_{name}"] = f"{value:.4g}" if isinstance(value, float) else str(value)
    else:
        unmeasured.append("lock_time_us, bw_min_mhz, bw_max_mhz, pm_min_deg: a judged ratio did not lock")

    # Targets handed first to a band whose gain window misses them. Their
    # worst lock time is its own figure and also counts in lock_time_us.
    if "lock_rejected" in cases:
        rejected = records.get("lock_rejected", {}).get("figures", {})
        times = rejected.get("lock_times_us")
        if times is None:
            unmeasured.append("rejected_lock_time_us: the case left no lock times")
        elif not times:
            figures["rejection_case_targets"] = "0"
        elif all(math.isfinite(value) for value in times):
            figures["rejection_case_targets"] = str(len(times))
            figures["rejection_case_rejections"] = str(rejected.get("rejections", 0))
            figures["rejected_lock_time_us"] = f"{max(times):.3f}"
            if "lock_time_us" in figures:
                figures["lock_time_us"] = f"{max(float(figures['lock_time_us']), max(times)):.3f}"
        else:
            figures.pop("lock_time_us", None)
            unmeasured.append("rejected_lock_time_us, lock_time_us: a rejected target never settled within 100 ppm")

    detections, onsets = [], 0
    for name in ("monitor_fast", "monitor_slow"):
        row = records.get(name, {}).get("figures", {})
        detections.extend(row.get("detect_cycles", []))
        onsets += row.get("onsets", 0)
    if detections and len(detections) == onsets == 2 * 8:
        figures["monitor_detect_cycles"] = str(max(detections))
    else:
        unmeasured.append(f"monitor_detect_cycles: {len(detections)} of {onsets or 16} onsets detected")

    quiet = [name for name in ("quiet_judged", "quiet_middle", "quiet_integer") if name in records]
    if len(quiet) == 3:
        figures["monitor_false_flags"] = str(sum(record["false_flags"] for record in records.values()))
    else:
        unmeasured.append("monitor_false_flags: a long in-lock run left no record")

    calibration = [line for line in failures if line.split(":")[0] in CALIBRATION_CASES]
    if any(name in cases for name in CALIBRATION_CASES):
        figures["calibration_failures"] = str(len(calibration))
    figures["logic_checks"] = str(sum(record["checks"] for record in records.values()))
    figures["logic_failures"] = str(len(failures))
    return figures, failures, unmeasured


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", required=True, type=pathlib.Path)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--case", action="append")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases = args.case or list(CASES)

    build(out)
    cpu = {}
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        jobs = {name: pool.submit(run_single, name, args.blocks.resolve(), out) for name in cases}
        for name, job in jobs.items():
            code, text, cpu[name] = job.result()
            if code in (-signal.SIGXCPU, -signal.SIGKILL):
                text += f"{name} ran over {CASE_CPU_LIMIT} s of CPU\n"
            (out / f"{name}.log").write_text(text)

    records = {}
    for path in sorted((out / "records").glob("*.json")):
        records[path.stem] = json.loads(path.read_text())
    figures, failures, unmeasured = summarize(records, cases)
    (out / "summary.json").write_text(json.dumps(dict(figures=figures, failures=failures,
                                                      unmeasured=unmeasured, records=records, cpu_s=cpu),
                                                 indent=1))
    for line in failures:
        print(f"failed: {line}")


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--single":
        name = sys.argv[2]
        options = dict(zip(sys.argv[3::2], sys.argv[4::2]))
        run_case(name, pathlib.Path(options["--blocks"]), pathlib.Path(options["--out"]))
    else:
        main()
