# Monitor with automatic relock

## 1. Failure

The monitor judges a 512-cycle window every 256 reference cycles, and only a window whose two steps both ran armed. With CTRL automatic relock set, a 0.5 % divider-frequency error makes the lock detector declare loss about 300 cycles after the onset. The sequencer then restarts at once, the restart disarms the monitor before the window that holds the error ends, and recalibration cannot lock while the error lasts, so the monitor never arms again. In tb_monitor (RTL of commit 695609b in Icarus, testbench run alone) every one of eight onsets with automatic relock, +0.5 % and -0.5 % at four points of the monitor step, ended with no flag after 2,048 cycles and STATUS 0x0a02.

## 2. Fix

The monitor judges the slip at every loss of lock, in every mode of CTRL. It keeps a third mark, so that at the loss it holds the edge count at the step ends 1 to 3 steps back, and it compares the edges since the oldest mark taken while armed with the reference cycles since that mark. A difference of 2 or more sets the failure bit, the same tolerance as a whole window. Once three steps ran armed that mark lies 513 to 768 cycles back, which holds the whole slip of a 0.5 % error. MONITOR then reads the slip referred to 512 cycles (514 for a gain of two edges), and a whole window overwrites it at the next step end as before.

A loss within the first step after the monitor arms is not judged, because no armed mark exists yet. A loss in the second or third step is judged over a shorter span, which may miss part of the slip of an error that began right at lock. No case starts an error within 700 cycles of lock.

Slower errors that still lose lock can be flagged at the loss as well. A ring 0.15 % off drifts 0.8 to 1.2 edges in 513 to 768 cycles, which the two counts can read as 2, so such a loss can set the failure bit. In tb_lock the two 0.15 % cases lost lock 672 and 632 cycles after lock without setting it (STATUS 0x0a02 in the logic run at tt on commit d54b2b4), and no case requires either outcome.

## 3. Results

The following table gives the cycles from the onset to the STATUS flag in tb_monitor (RTL in Icarus with the ideal ring of tb_ring). The figures after the fix are from `signoff sim signoff/loft.toml logic --corner tt` on commit d54b2b4, and those before it from the same testbench run alone on the RTL of commit 695609b.

| Mode | +0.5 % | -0.5 % |
|---|---|---|
| default, before the fix | 481 | 276 |
| default | 287 | 202 |
| automatic relock, four onsets, before the fix | not flagged within 2,048 | not flagged within 2,048 |
| automatic relock, four onsets | 294 to 305 | 279 to 291 |

The cocotb cases monitor_fast and monitor_slow of bench model each gained one onset with automatic relock, 700 cycles after lock. The following table gives the cycles from the onset to the STATUS flag there (model with the RTL, blocks of `signoff sim signoff/loft.toml model --corner tt` on commit d54b2b4). The figures before the fix come from the same cases, run alone through tb/cocotb/run.py with those blocks on the RTL of commit 695609b.

| Case | Before the fix | After the fix |
|---|---|---|
| monitor_fast, eight onsets in the default mode | 340 to 564 | 278 to 297 |
| monitor_fast, automatic relock | not flagged within 2,000 | 281 |
| monitor_slow, eight onsets in the default mode | 308 to 532 | 283 to 468 |
| monitor_slow, automatic relock | not flagged within 2,000 | 276 |

Each added onset runs about 2,900 reference cycles, from the cold start to the flag, and took 3.1 s (+0.5 %) and 2.8 s (-0.5 %) of CPU in a scratch copy with the tt blocks, on a machine shared with other runs at a load of about 14. The default-mode figures fall because the loop model loses lock at a 0.5 % error as well, and the slip is now judged at the loss. The model run gives model.monitor_detect_cycles = 468, model.monitor_false_flags = 0 and model.logic_failures = 0 at tt.
