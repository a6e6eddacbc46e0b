# CPU time of the benches

## 1. Account

signoff records the wall time of each check in report.json (checks, seconds) and keeps each bench's output (spec/BENCH/CORNER/command.log for a command bench, post.log for the post of a deck bench), but it records no CPU time for a bench, and the processes that a bench starts itself are counted nowhere. Each bench command or post therefore prints its own account as the figure bench_cpu_s, the CPU seconds of its process and of every child process that it has waited for (`spicerun.print_cpu()`). Grandchildren are included once their own parent has waited for them, which holds for ngspice runs through loopdeck.run_ngspice or spicerun.run and for the Icarus runs of the cocotb cases.

`python3 tools/cpu_table.py build/signoff/loft` reads these records from a sign-off run's output folder and prints CPU-minutes for every bench, one column a corner, a column for the faults' reruns (logs that lie under the folder in front of a spec/ path) and the total. It fails on a bench with a command or a post that left no record, on a log without a record or with one it cannot read, on a missing report.json, and on a run whose faults check ran but left no rerun logs. The folder layout of the faults' reruns is taken from the path in front of spec/ and has not been seen in a whole sign-off run yet.

The account has two gaps, which the table states in its footer:

- The deck run that signoff starts before a post is not a child of the post and is not counted. ngspice prints no CPU time of its own in batch mode unless the deck asks for it.
- A bench with a deck and no post (bias, power) prints no record and is listed by name only.

Bench model prints its record today. The other posts print it once they call `spicerun.print_cpu()` as their last step.

## 2. Pools of the benches

Benches ring, drift, model and loop start pools of three ngspice runs each, so a sign-off run on eight slots puts about twenty simulator processes on eight cores. The same ring deck was seen to take between 10.3 and 17.5 s of CPU, which raised the question whether pools sized to signoff's slots would cut the total CPU.

One deck (model_ring.sp, band 7 at 1.5524 V, 11 ns, tt, one ngspice thread) was run alone, then 8 and 16 copies at once, on the shared eight-core machine while other simulations ran beside them. The following table gives the CPU time of each copy (user plus system, `/usr/bin/time`) with the one-minute load average, which includes the copies themselves.

| Copies at once | Load during the runs (mean, peak) | CPU a run (mean, least, most) |
|---|---|---|
| 1 | 9.1, 9.1 | 12.27 s |
| 8 | 13.4, 16.7 | 13.83 s, 13.37 s, 14.47 s |
| 16 | 25.0, 29.0 | 11.55 s, 11.27 s, 11.75 s |
| 1, again after the 16 | 27.5, 28.3 | 9.91 s |

The CPU time of a run does not grow with the number of copies. Sixteen copies on eight cores cost less per run than eight, and a single run on a machine loaded to 28 cost the least of all. The spread of 9.9 to 14.5 s follows whatever else runs on the machine, not how many processes the benches put there, so pools sized to signoff's slots would not cut the total CPU. The pools are left as they are.

In the first run of bench model at tt in section 8 of the note "Loop model bench", band 0 at vmid cost 11.6 s of CPU at a load near 5, and the same band at its four other points 18.4 to 19.8 s when the load had risen to 10 to 15. Those points differ in vctrl, so this is a hint and not a measurement.
