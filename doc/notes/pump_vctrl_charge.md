# Pump charge at zero phase error across the vctrl range

## 1. Failure

The net charge a cycle at zero phase error moved with the held output voltage, by about +10 fC/V at fast and code 18. Bench cp_lock judged it at 1.55 V only, where it lay within 3 fC. The charges below come from scratch decks with the circuit of bench cp_lock at zero phase error (five warm-up cycles and one measured cycle, 7 ps step, schematic), with zero-volt sources in series with the filter switches MW1 and MW3 to split the charge by branch.

| Fast, code 18 | 0.8 V | 1.55 V | 2.0 V | 2.565 V |
|---|---|---|---|---|
| UP (MW1) | +62.51 fC | +63.12 fC | +67.26 fC | +73.09 fC |
| DN (MW3) | -64.39 fC | -64.16 fC | -63.77 fC | -64.79 fC |
| Net | -1.88 fC | -1.05 fC | +3.49 fC | +8.30 fC |

At codes 8 and 40 the same decks gave -1.52 and -2.49 fC at 0.8 V, and +10.05 and +4.99 fC at 2.565 V, so code 8 missed the row of +-5 fC at the top of the range. The new form of bench cp_lock (section 5) confirmed it at tt on the same circuit with +8.65 fC (code 8) and +5.38 fC (code 40) at 2.4 V (`signoff sim signoff/loft.toml cp_lock --corner tt`, schematic).

## 2. Cause

The DC currents are not the cause. In bench cp at fast (`signoff sim signoff/loft.toml cp --corner fast`) UP exceeds DN by 0.71 uA at 0.8 V and by 0.17 uA at 2.6 V at code 14, which would move the charge by less than 0.3 fC over the reset overlap, and in the opposite direction. A replica that servoes the UP source, or more output resistance, would therefore not remove it.

The excess is a fixed charge of the UP branch. Between 0.8 V and 2.565 V it rose by 10.8 fC at code 8 and by 9.6 fC at code 40, so it does not scale with the current (11.1 fC fixed, -5 ps of width). At the end of an UP pulse the dump gate upo fell through MU11 (2 um) over about 200 ps, at the same time as upob rose, so MW1 opened while MW2 was still partly off. su was then held by neither switch and rose by about 0.2 V, and part of MW1's channel charge left through cpout. That channel charge grows with su and therefore with the output voltage, which gave the slope.

## 3. Fix

MU11 was widened from 2 um to 3 um, so that upo falls sooner and MW2 holds su before MW1 opens. This removes the fixed part's slope (+0.75 fC over the range at fast) but shortens UP by about 8 ps. MU8 was narrowed from 12 um to 9 um, so that upob rises later and more slowly. UP then regains its width, and it gains most at the top of the range, where MW1's threshold on upob is highest and a slower rise delays its opening most. This offsets the DN branch, which is about 12 ps longer at 2.565 V than at 0.8 V at fast. No device of the current path, the dump buffer or the PFD was changed.

The reset overlap was not shortened. The PFD row requires at least 250 ps, the fast corner gives 438 ps, and the switch order of the two steering pairs was set on the present reset pulse (note on the pump's charge at zero phase error across the corners).

## 4. Attempts

Every attempt was run in the scratch decks of section 1 at 0.8 V and at the top of the usable range (2.565 V at fast, 2.235 V at slow, 2.4 V at tt). The net charges are listed below, and a dash marks a run that was not made. The two rows marked code 18 were run at that code only, and their figures stand in the first column.

| Attempt | fast 8 | fast 40 | slow 8 | slow 40 |
|---|---|---|---|---|
| Before | -1.52, +10.05 | -2.49, +4.99 | - | - |
| MU11 6 um (code 18) | -6.94, -13.18 | - | - | - |
| MU11 4 um (code 18) | -5.09, -8.85 | - | - | - |
| MU11 3 um | -2.52, -1.53 | -5.44, -9.48 | -3.22, -0.90 | -2.68, -5.69 |
| MU11 3 um, MK10 8 um | +7.43, +1.16 | +9.75, -6.45 | - | +14.70, -1.91 |
| MU11 3 um, MK10 5 um | +1.75, -0.97 | +0.61, -9.06 | - | - |
| MU11 3 um, MK14 3 um | -1.59, -0.98 | -0.40, -6.35 | - | - |
| MU11 3 um, MU8 9 um (kept) | -1.60, +0.37 | -1.17, -3.60 | -1.96, +0.61 | +3.80, +1.69 |

MU11 alone brought code 18 within 0.7 fC over the range at 3 um, and turned the slope negative at 4 um and 6 um. With MU11 at 3 um the DN branch set the remaining slope. A faster dnob rise (MK10) or a slower dno rise (MK14) shortened DN at 0.8 V but hardly at the top, because MW3 and MW4 turn on close to vdd33 there, so both made the slope worse. The kept attempt gave -2.27 and +0.51 fC at code 8, and +0.16, +0.76 (1.6 V) and -1.48 fC at code 40 at tt.

## 5. Bench cp_lock

The bench holds the output at a share of the usable range, 0.8 V to vdd33 - 0.9 V (place 0, 0.5 and 1 in the row's `at`), so that every corner gets its own range. The middle runs the whole law, with 20 ps steps within 0.3 ns of zero and 100 ps steps out to 1.5 ns (55 points after six warm-up cycles). The two ends run five points from -40 ps to +40 ps after six warm-up cycles, and give the charge at zero error only. Each phase error is measured from the edges of the two sources. The local slope is the least-squares slope of five neighbouring points, whatever their spacing, and the mean slope weights each point by the span it stands for. The post treats a sweep within +-200 ps as a window and rejects any other sweep that does not reach +-1.5 ns.

The old and new forms of the bench were compared at tt on the circuit before the fix, both with trap integration. The figures are listed below.

| Figure at tt | Old form (1.55 V) | Old data on the new points | New form (1.60 V) |
|---|---|---|---|
| slope, code 8 | 50.11 fC/ns | 50.11 fC/ns | 50.10 fC/ns |
| gain deviation, code 8 | 3.65 % at 120 ps | 3.65 % at 120 ps | 6.15 % at 200 ps |
| slope, code 40 | 249.3 fC/ns | 249.4 fC/ns | 249.2 fC/ns |
| gain deviation, code 40 | 1.49 % at 40 ps | 1.48 % at 40 ps | 1.52 % at 40 ps |
| charge at zero error, codes 8 and 40 | -0.31, -0.42 fC | - | +0.03, -0.16 fC |
| CPU time (user + system) | 1498 s | - | 958 s |

The scatter of a law point about a cubic fit within +-0.3 ns is 0.025 to 0.040 fC at code 8 and 0.041 to 0.051 fC at code 40, which is 0.8 to 1.3 % and 0.3 % of the local slope at 20 ps steps. The figure is the largest of about 50 such slopes, so a single point 0.2 fC off its neighbours moves it by up to 4 % at code 8. In the new form the points at 240 ps and 280 ps at code 8 lie 0.2 fC above their neighbours, which gives the 6.15 %. Taken on the new points alone, the old data give the old figures within 0.01 %, so the grid and the post leave the measurement as it was, and the move at code 8 is the 7 ps step's scatter. The charge at zero error is 0.3 fC higher in the new form because the middle of the range lies at 1.60 V instead of 1.55 V at tt. Both CPU times were taken with `/usr/bin/time -v` while about a dozen other ngspice runs shared the 8 cores.

The sweep changes from 100 ps to 20 ps steps at -0.3 ns, and the points that follow carry the change for a few cycles. On the circuit before the fix at tt the local slope at -260 ps and -240 ps lies 2.5 and 2.8 % above the mean in the new form, against -1.8 and +0.6 % in the old, a move of up to 4.3 % that exceeds the scatter of a local slope there (0.8 to 1.3 %) but stays below that run's figure (6.15 % at 200 ps). With the fix and Gear integration at slow, code 8, the local slope rises to 6.2 % at -260 ps and falls back over the next five points (5.9, 4.8, 3.7, 2.6 and 1.6 %), with a point scatter of only 0.007 fC, so this figure (6.17 %) is set by the change of step and not by the law. It stays within the row's 10 %. A few unmeasured 20 ps cycles before -0.3 ns are expected to remove it, and were not tried.

## 6. Integration method

With trap integration the bench with the fix gave 11.15 % of gain deviation at fast, code 8, against the row's 10 % (`signoff sim signoff/loft.toml cp_lock --corner fast`, schematic). Between 240 ps and 300 ps on either side the law points alternated by 0.3 to 0.4 fC about the straight fit, which is the scatter of the 7 ps step described in the note on the law's kink (it gave 9.0 % at fast from points between 600 ps and 800 ps in the bench's earlier form). Three changes were tried on scratch copies of that run's deck (fast, code 8, mid-range), as listed below.

| Attempt | Point scatter | Gain deviation | Charge at zero error | Slope | CPU time of the run |
|---|---|---|---|---|---|
| Trap, 7 ps (bench) | 0.180 fC | 11.15 % at 260 ps | -1.227 fC | 59.27 fC/ns | not taken alone |
| Trap, 7 ps, charge between ref falling edges | 0.173 fC | 9.08 % at 260 ps | -1.207 fC | 59.27 fC/ns | same run |
| Trap, 5 ps | 0.089 fC | 8.73 % at 60 ps | -1.625 fC | 59.41 fC/ns | 400 s |
| Gear, 7 ps (kept) | 0.017 fC | 4.75 % at 140 ps | -1.611 fC | 59.23 fC/ns | 303 s |

The point scatter is taken about a cubic fit within +-0.3 ns. Taking each cycle's charge between the two ref falling edges, where the source's breakpoints place time points exactly, hardly lowered it. A 5 ps step halved it, and its charge at zero error agrees with Gear's within 0.02 fC, while the 7 ps trap run lies 0.4 fC away. Gear at 7 ps removed the alternation and costs less CPU than trap, so the bench now uses it. The bench holds no oscillator, so Gear's damping of oscillation amplitude does not bear on it. At tt, code 8, Gear shows the residual rise of the local slope within 100 ps of zero (up to 6.7 % at -40 ps) that the trap run's scatter had partly hidden, with a point scatter of 0.013 fC against 0.032 fC.

## 7. Results

The figures below come from the schematic with the fix in place and Gear integration, by `signoff sim signoff/loft.toml cp_lock --corner CORNER`. The three charges of each code are at 0.8 V, mid-range and vdd33 - 0.9 V of that corner.

| Corner | Charge, code 8 | Charge, code 40 | Slope, codes 8 and 40 | Gain deviation, code 8 | Gain deviation, code 40 | CPU time |
|---|---|---|---|---|---|---|
| tt | -2.23, -1.33, +0.11 fC | +0.19, +0.54, -1.93 fC | 50.19, 249.2 fC/ns | 6.66 % at -40 ps | 1.41 % at 80 ps | 736 s |
| slow | -2.07, -0.70, +0.56 fC | +3.64, +4.61, +1.48 fC | 42.08, 209.0 fC/ns | 6.17 % at -260 ps | 1.69 % at 20 ps | 864 s |
| fast | -1.98, -1.61, +0.56 fC | -1.60, -2.20, -3.72 fC | 59.23, 294.3 fC/ns | 4.75 % at 140 ps | 1.35 % at 200 ps | 868 s |

Both rows of the bench are met at every corner, with the least margin at slow, code 40, mid-range (+4.61 fC). At slow, code 8, the gain deviation comes from the change of step at -0.3 ns (section 5). With trap integration the same bench took 912 s at tt, 1099 s at slow and 1186 s at fast, and the earlier form took 1498 s at tt. Every CPU time is user plus system time from `/usr/bin/time -v` while other ngspice runs shared the 8 cores.

Bench cp (`signoff sim signoff/loft.toml cp --corner CORNER`) gives the same figures as before at every corner, because the change touches only the UP switch gates: 200.0 and 199.4 uA at code 32 (tt), 167.4 and 167.0 uA (slow), 236.7 and 235.8 uA (fast), mismatch 0.82, 0.67 and 1.14 %, and dump-node error 2.5, 3.9 and 1.9 mV. Bench pfd (`signoff sim signoff/loft.toml pfd --corner CORNER`) gives a reset pulse of 605.8, 855.4 and 438 ps, no dead zone, gain 1.000, 1.001 and 1.000, and linearity 0.036, 0.024 and 0.071 %. Every row of both benches is met. Bench loop and bench model were not run with the new cell.

## 8. Withdrawn from the design

The change of MU11 and MU8 was withdrawn after the sign-off run of commit 29e78eb, and the pump is back to its earlier circuit. With it the settling run of bench loop found no operating point at slow and at fast ("Transient op failed, timestep too small" in loop_settle.sp), so lock_corners had no figure there. The same deck at slow with the earlier cp.sch, and every other cell unchanged, passed its operating point (scratch copy of the run's deck), and so did the deck with the new cp.sch and a 10 GOhm node shunt in place of 1 TOhm. The shunt was not taken, because 0.2 nA into the filter is about 1.6 fC a cycle, the size of the charges that bench cp_lock judges.

Bench cp_lock keeps its new form (three points of the usable range, the law at mid-range on 20 ps and 100 ps steps, Gear integration), so cp_lock_q_net_fc is missed at the top of the range with the earlier circuit (section 1: +10.05 fC at fast and +8.65 fC at tt, code 8) and stands on the pending list. The attempts of sections 4 and 9 are the record.

## 9. Ninth attempt: the fix with nodesets in the settling run

The ninth attempt brought back the change of section 3 (MU11 3 um, MU8 9 um) and gave loop_settle.sp nodesets for the PFD and pump, 22 nodes at the rest levels of the transistor run's held state, so that the settling run's operating point does not depend on where Newton starts. The runs were `signoff sim signoff/loft.toml loop --corner C` at tt, slow and fast and `signoff sim signoff/loft.toml cp_lock --corner tt`, made on a working copy that was not kept after the runs; the figures below are those written down from their logs at the time, and the offsets at slow and fast were not written down.

| Figure | tt | slow | fast |
|---|---|---|---|
| settling run's operating point | found | found | found |
| transistor run: cycles judged and right | 10 and 10 | 10 and 10 | 10 and 10 |
| loop_charge_offset | +101.4 ps | not recorded | not recorded |

The settling run found its operating point at every corner and the loop locked at each, but the static offset of the transistor run's charge law came out at +101.4 ps at tt against the row's 100 ps, where the earlier pump gives +75.6 ps in the same bench. Why the fix moves the offset at mid-range, where the loop settles, by about 26 ps was not analysed. cp_lock at tt gave the figures of section 7. The fix was withdrawn a third time, and the nodesets, which alone move the tt settling figures a little (16.6 ppm frequency error and 24.2 ps worst 16-cycle phase error at tt with the earlier pump, against 24.2 ppm and 26.7 ps without them), did not go into the design without a whole sign-off run. Nine attempts are recorded (sections 4, 8 and 9).
