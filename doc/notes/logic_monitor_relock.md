# Monitor with automatic relock

## 1. Failure

The monitor judges a 512-cycle window every 256 reference cycles, and only a window whose two steps both ran armed. With CTRL automatic relock set, a 0.5 % divider-frequency error makes the lock detector declare loss about 300 cycles after the onset. The sequencer then restarts at once, the restart disarms the monitor before the window that holds the error ends, and recalibration cannot lock while the error lasts, so the monitor never arms again. In tb_monitor (RTL in Icarus, bench logic run outside sign-off) every one of eight onsets with automatic relock, +0.5 % and -0.5 % at four points of the monitor step, ended with no flag after 2,048 cycles and STATUS 0x0a02.

## 2. Fix

The monitor judges the slip at every loss of lock, in every mode of CTRL. It keeps a third mark, so that at the loss it holds the edge count at the step ends 1 to 3 steps back, and it compares the edges since the oldest mark taken while armed with the reference cycles since that mark. A difference of 2 or more sets the failure bit, the same tolerance as a whole window. Once three steps ran armed that mark lies 513 to 768 cycles back, which holds the whole slip of a 0.5 % error. MONITOR then reads the slip referred to 512 cycles (514 for a gain of two edges), and a whole window overwrites it at the next step end as before.

A loss within the first step after the monitor arms is not judged, because no armed mark exists yet. A 0.5 % error cannot give four equal lock windows, so it cannot start before lock and be lost that early.

Slower errors that still lose lock can be flagged at the loss as well. A ring 0.15 % off gains 2 edges within 513 to 768 cycles only when the loss falls near the end of a whole edge of drift, so such a loss sets the failure bit in some cases and not in others.

## 3. Results

All figures below are from the RTL in Icarus. The ring of tb_ring is ideal, and the cocotb cases ran around the loop model with the synthetic blocks of the model's unit tests, not with blocks measured at a corner.

The following table gives the cycles from the onset to the STATUS flag in tb_monitor (bench logic run outside sign-off).

| Mode | +0.5 % | -0.5 % |
|---|---|---|
| default, before the fix | 481 | 276 |
| default | 287 | 202 |
| automatic relock, before the fix | not flagged | not flagged |
| automatic relock, four onsets | 294 to 305 | 279 to 291 |

In the cocotb cases monitor_fast and monitor_slow one onset each with automatic relock was added, 100 cycles after the first 600 cycles of lock. The following table gives the cycles from the onset to the STATUS flag there (model with logic, the eight default-mode onsets spread over a monitor step, cases run alone through tb/cocotb/run.py with the synthetic blocks).

| Case | RTL before the fix | RTL after the fix |
|---|---|---|
| monitor_fast, default mode | 340 to 564 | 278 to 293 |
| monitor_fast, automatic relock | not flagged within 2,000 | 281 |
| monitor_slow, default mode | 308 to 532 | 283 to 468 |
| monitor_slow, automatic relock | not flagged within 2,000 | 276 |

The default-mode figures fall because the loop model loses lock at a 0.5 % error too, and the slip is now judged at the loss.
