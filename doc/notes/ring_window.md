# Measurement window of the ring runs

## 1. Failure

The first cut of bench ring measured each frequency from the last two thirds of a 16-period run, which starts at about 1.3 ns at the top band. Two effects still move the frequency there. At -40 C some runs start in a faster mode for 6 to 8 periods. Over the first 10 to 20 ns every run also creeps, because the npn13G2 model heats itself (rth about 11 kK/W and cth about 0.43 pJ/K at Nx = 1, a time constant near 5 ns), and the ring's devices settle to their mean dissipation from the state of the operating point. A window that includes either one reads a frequency that the ring does not keep.

## 2. Fix

Every run of bench ring and bench drift starts from the free operating point with a kick and is measured over its second half only. The first such benches ran 16 ns (20 ns where the swing was judged). Section 4 gives the shorter runs that replaced them at tt and fast. A vctrl staircase within one run was tried to save time and rejected, because after a step from 0.8 V to 1.2 V band 7 at tt was still 2.7 % away from its settled frequency 6 to 10 ns later.

## 3. Results

The window was chosen from 40 ns runs at -40 C (fast corner) and 125 C (slow corner), in the slowest and fastest bands at both ends of the usable range. These runs used an earlier ring_ctrl of the same topology (steering mirrored down by 8 rather than 5.8, a 2 uA floor, a 4 um follower) and the first-cut band switches, and they have not been repeated on the final circuit. The table below gives each window's frequency against the one from 30 to 40 ns.

| Corner, band, vctrl | 30 to 40 ns | 6 to 12 ns | 8 to 16 ns | 10 to 20 ns | 20 to 30 ns |
|---|---|---|---|---|---|
| fast (-40 C), 0, 0.8 V | 4.4564 GHz | -0.026 % | -0.012 % | -0.006 % | -0.001 % |
| fast (-40 C), 0, 2.565 V | 4.9258 GHz | -0.040 % | -0.021 % | -0.011 % | -0.002 % |
| fast (-40 C), 15, 0.8 V | 1.9325 GHz | -0.035 % | -0.015 % | -0.008 % | -0.002 % |
| fast (-40 C), 15, 2.565 V | 2.2258 GHz | -0.054 % | -0.027 % | -0.015 % | -0.002 % |
| slow (125 C), 0, 0.8 V | 2.7091 GHz | -0.033 % | -0.017 % | -0.009 % | -0.001 % |
| slow (125 C), 0, 2.235 V | 2.9141 GHz | -0.037 % | -0.022 % | -0.013 % | -0.002 % |
| slow (125 C), 15, 0.8 V | 1.2998 GHz | -0.060 % | -0.031 % | -0.016 % | -0.001 % |
| slow (125 C), 15, 2.235 V | 1.4772 GHz | +0.161 % | -0.031 % | -0.026 % | -0.003 % |

At -40 C the first periods of the fast corner runs are short (105 to 260 ps against 204 to 519 ps settled), the fast start-up mode. At 125 C in band 15 near the top of the usable range the ring grows slowly from the kick and its period settles only after about 8 ns.

The windows from 8 to 16 ns and from 10 to 20 ns agree with the 30 to 40 ns window within 0.04 % in every case, while a window from 6 to 12 ns misses by 0.16 % at 125 C.

## 4. Shorter runs at tt and fast

The tuning runs of bench ring now last 8 ns and the runs of bench drift 7 ns at tt and fast, read from 4 to 8 ns and from 3.5 to 7 ns. At slow both keep 16 ns, because the ring there can take 8 ns to settle from the kick (section 3). Swing is no longer judged on the tuning runs. Each band gets four 20 ns runs at vctrl 0, 0.8 V, vdd33 - 0.9 V and vdd33 at 12.5 steps a cycle, where the frequency is not read.

The 8 ns window reads the self-heating creep earlier, so it sits about 0.05 % below the 16 ns window. The following table compares the two windows for band 0 at tt, from `signoff sim signoff/loft.toml ring --corner tt` before and after the change (schematic).

| vctrl | 8 to 16 ns or 10 to 20 ns | 4 to 8 ns | Change |
|---|---|---|---|
| 0.8 V | 3.8555 GHz | 3.8534 GHz | -0.054 % |
| 1.2 V | 3.9714 GHz | 3.9695 GHz | -0.048 % |
| 1.6 V | 4.0851 GHz | 4.0830 GHz | -0.051 % |
| 2.0 V | 4.2022 GHz | 4.2001 GHz | -0.050 % |
| 2.4 V | 4.3220 GHz | 4.3195 GHz | -0.058 % |

Over all 80 tuning points at tt the largest change is -0.084 % (band 15 at 2.4 V). Because the tuning runs are deterministic, the 4 to 8 ns read equals the read of the first 8 ns of a 16 ns run, which is how the run length was chosen. A 6 ns run would move a point by up to 0.124 %. Bench drift with 7 ns runs moves each figure by at most 0.024 at tt (temperature share 1.767 against 1.791 %, margin 1.082 against 1.061 %), from `signoff sim signoff/loft.toml drift --corner tt` before and after the change (schematic). For the swing runs, band 0 at tt gives a late swing of 568.6 and 535.9 mV at 12.5 steps a cycle against 567.4 and 534.6 mV at 25 steps, at vctrl 0 and vdd33 (scratch decks of the bench circuit, tt).

A vctrl staircase was tried again for band 0 at tt, in one run with 8 ns steps from 0 V through the five tuning points to vdd33 at 50 steps a cycle (scratch deck of the bench circuit). ring_ctrl settles far more slowly than the ring. At the end of the 0.8 V step the ring ran at 3.663 GHz against 3.856 GHz from the operating point (-5.0 %), and at the end of the 2.4 V step at 4.176 GHz against 4.322 GHz (-3.4 %), so the staircase stays rejected.
