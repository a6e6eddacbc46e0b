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

## 3. Status

The row cp_lock_q_net_fc stays at +-5 fC and is reported as failing at tt (code 8) and fast. A scratch copy with zero-volt sources in series with the two filter switches split the charge at fast and zero error by branch, as listed below.

| Branch at fast | Code 8 | Code 40 | Fixed part | On-time |
|---|---|---|---|---|
| UP (MW1) | +30.5 fC | +139.5 fC | +3.2 fC | 462 ps |
| DN (MW3) | -39.2 fC | -147.4 fC | -12.1 fC | 459 ps |

The fixed part comes mainly from the DN switch. The likely cause, not yet shown by a run, is the switch order. Both branches release the filter switch before the dump switch closes, so at the end of a DN pulse sd is held only by the sink, a high impedance, and most of MW3's channel charge (an estimated 25 to 30 fC at fast) leaves through cpout. At the start of a pulse the dump switch is still closed and the channel is filled from both sides. The proposed fix closes the dump switch before the filter switch opens at the end of each pulse as well as at its start, so that the channel charge splits the same way on both edges. This needs dump-gate drivers that lead the filter gate at the end of the pulse and lag it at the start (a NOR of uxb and upob for UP, and a matching gate with one more stage ahead of dno for DN). It has not been built or simulated.
