# Pump charge at zero phase error across the corners

## 1. Failure

With the law now measured at codes 8 and 40 and at every corner, the net charge a cycle at zero phase error misses the project row of +-5 fC at tt (code 8) and at fast (both codes). The charges below come from a scratch copy of bench cp_lock with a 5 ps step, four cycles at zero error and the output held at 1.55 V, with the dump buffer, shifter and PFD changes of the notes on the dump buffer and on the law's kink in place.

| Corner | Code 8 | Code 40 | Fixed part | Width part |
|---|---|---|---|---|
| tt | -5.5 fC | -3.1 fC | -6.2 fC | 12 ps |
| slow | -2.8 fC | +1.9 fC | -4.0 fC | 28 ps |
| fast | -8.7 fC | -7.9 fC | -8.9 fC | 3 ps |

The last two columns split each corner's charge into a part that does not depend on the pump current and a part proportional to it (an on-time difference between the UP and DN filter switches). The fixed part dominates and grows from slow to fast. At fast no on-time difference alone can bring both codes within 5 fC, because code 8 would need about 66 ps and code 40 would then reach +10 fC. Before the shifter change the width part at tt was about 30 ps and the two codes measured at the time (15 and 38) lay within the row.

## 2. Attempts

A pair of half-width dummy switches on cpout, driven in antiphase from upo and dnob, changed the charges by less than 1 fC (tt -5.8 and -3.1 fC, fast -9.6 and -8.5 fC). With the output held by a source, a dummy whose terminals are both on cpout returns its channel charge within the same cycle, so it cannot change the net charge a cycle. The dummies were not kept.

## 3. Charge by branch

A scratch copy with zero-volt sources in series with the two filter switches split the charge at fast and zero error by branch, as listed below.

| Branch at fast | Code 8 | Code 40 | Fixed part | On-time |
|---|---|---|---|---|
| UP (MW1) | +30.5 fC | +139.5 fC | +3.2 fC | 462 ps |
| DN (MW3) | -39.2 fC | -147.4 fC | -12.1 fC | 459 ps |

The fixed part came mainly from the DN switch, and the cause was the switch order. Both branches released the filter switch before the dump switch closed, so at the end of a DN pulse sd was held only by the sink, a high impedance, and most of MW3's channel charge left through cpout. At the start of a pulse the dump switch was still closed and the channel was filled from both sides.

## 4. Fix

Each dump switch now closes again before its filter switch opens, so the filter switch turns on and off with its dump switch closed and both of its terminals held. Its channel charge then splits the same way as it forms and as it leaves.

The dump gate is a NOR of upob and a tap two inverters ahead of it for UP (upy), and a NAND of dno and its tap for DN (dnx). At the start of a pulse the dump gate follows the filter gate, and at the end it follows the tap, two stages before the filter gate. Each tap is an inverter output, so that the shifter latches keep the load they had after the change in the note on the law's kink. The UP chain after uxb is therefore four inverters (upx, upy, upz, upob) and the DN chain after dxb three (dnx, dny, dno). The UP filter gate driver is 6 um (MU7) and 12 um (MU8), which keeps the on-times of the two branches within 12 ps of each other at every corner. The new nodes upy, upz, dnx and dny are held for the operating point with the other shifter nodes in benches cp_lock and model_pump.

## 5. Attempts on the switch order

Every attempt was run in a scratch copy of bench cp_lock like that of section 1, with zero-volt sources on both filter switches (output held at 1.55 V, 7 ps step, six warm-up cycles, then three cycles at zero error, whose charges agreed within 0.01 fC). The charges are listed below. A dash marks a run that was not made.

| Attempt | tt 8 | tt 40 | slow 8 | slow 40 | fast 8 | fast 40 |
|---|---|---|---|---|---|---|
| Before (inverter dump gates) | -5.62 | - | - | - | -8.63 | -8.02 |
| A: dump gates from the latch nodes | - | - | - | - | +9.21 | +33.28 |
| B: DN tap dnx, UP gate on uxb | - | - | - | - | +3.21 | +10.08 |
| C: both taps on inverters, 2 um / 4 um upob driver | +0.78 | +2.38 | +1.62 | +7.70 | +0.21 | -1.65 |
| D: as C, 6 um / 12 um upob driver (kept) | -0.26 | -0.36 | +0.40 | +2.27 | -0.54 | -2.60 |

Attempt A took the NOR's input from uxb and the NAND's from dx, with no new inverters. dx falls on the fast latch edge at the end of a DN pulse, so MW4 closed 147 ps before MW3 opened against 28 ps for UP, and the DN on-time fell by 49 ps. The 10 um of NOR gate on uxb also slowed the latch's slow edge and lengthened UP. It was withdrawn. Attempt B gave DN its own tap (dnx) but left the NOR on uxb, and UP stayed 29 ps longer than DN at fast. It was withdrawn.

Attempt C brought the fixed part to within 1 fC of zero at every corner (+0.4 fC at tt, +0.1 fC at slow and +0.7 fC at fast, from the codes 8 and 40 with the unit currents of bench cp), but UP ran 36 ps longer than DN at slow against 8 ps shorter at fast, which put slow code 40 over the row. The spread came from upob's slow rise through the 4 um MU8 into MW1's gate, which grows with the corner's gate delay. Single sizes were then moved from attempt C and run at code 40 at fast and slow, as listed below.

| Change from attempt C | fast 40 | slow 40 |
|---|---|---|
| MU8 6 um | -7.89 | -1.87 |
| MU8 12 um | -19.68 | -19.26 |
| MU7 4 um | +8.66 | +20.81 |
| MU7 4 um, MU8 12 um | -7.25 | -3.82 |
| MU7 6 um, MU8 12 um (attempt D) | -2.60 | +2.27 |
| MU7 6 um, MU8 12 um, MK13 4 um, MK14 8 um | -4.02 | -1.25 |
| MK14 8 um | -8.65 | -4.91 |
| NOR PMOS (MU10, MU12) 16 um | +3.40 | +21.61 |
| NOR PMOS 4 um, MU7 3.6 um | +0.92 | +7.41 |

A strong upob driver nearly removed the spread between fast and slow (0.4 fC at MU8 12 um), and MU7 then set the level. Attempt D was kept. Its charges split into a fixed part and an on-time difference as listed below.

| Corner | Fixed part | UP minus DN on-time | UP fixed, on-time | DN fixed, on-time |
|---|---|---|---|---|
| tt | -0.24 fC | -0.5 ps | +0.24 fC, 664 ps | -0.47 fC, 664 ps |
| slow | -0.06 fC | +11.2 ps | +0.86 fC, 944 ps | -0.93 fC, 933 ps |
| fast | -0.03 fC | -8.7 ps | +0.13 fC, 473 ps | -0.16 fC, 482 ps |

## 6. Results

The figures below are from the schematic, by `signoff sim signoff/loft.toml cp_lock --corner CORNER` with attempt D in place. The charge at zero error is the law point at zero of the bench's sweep.

| Corner | Charge, code 8 | Charge, code 40 | Slope, code 8 | Slope, code 40 | Gain deviation, code 8 | Gain deviation, code 40 |
|---|---|---|---|---|---|---|
| tt | -0.31 fC | -0.42 fC | 50.1 fC/ns | 249.3 fC/ns | 3.6 % at 120 ps | 1.5 % at 40 ps |
| slow | +0.34 fC | +2.19 fC | 42.1 fC/ns | 209.1 fC/ns | 2.1 % at 240 ps | 1.5 % at 20 ps |
| fast | -0.58 fC | -2.64 fC | 59.1 fC/ns | 294.4 fC/ns | 9.0 % at 760 ps | 2.1 % at 40 ps |

The row cp_lock_q_net_fc (+-5 fC) is met at every corner. The gain deviation at fast, code 8, rose from 5.2 % to 9.0 %, still within its 10 % row. Between 600 ps and 800 ps of error on either side, successive law points there alternate by 0.3 to 0.5 fC about the straight fit, which is the scatter of the 7 ps step described in the note on the law's kink and not a bend of the law. A scratch copy of that deck over +600 ps to +900 ps gave the same points at 7 ps, and at 3.5 ps its points lay within 0.11 fC of a straight line and its local slope within 3.2 % of the bench's mean slope (59.1 fC/ns).

Bench cp (`signoff sim signoff/loft.toml cp --corner CORNER`) gives the same figures as before at every corner, and all seven of its rows are met, because the change touches only the switch gates. The currents at code 32 are 200.0 and 199.4 uA (tt), 167.4 and 167.0 uA (slow) and 236.7 and 235.8 uA (fast), the mismatch is 0.82, 0.67 and 1.14 %, and the dump node stays within 2.5, 3.9 and 1.9 mV at full scale.

Bench loop and bench model were not run with the new cells, so the balance point of the closed loop at fast has not been measured again. Bench pfd was not run, because the PFD is unchanged.
