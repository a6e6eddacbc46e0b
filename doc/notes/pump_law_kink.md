# Kink in the pump law at zero phase error

## 1. Failure

The charge per cycle against phase error rose 1.4 to 1.6 times faster within about 100 ps of zero error than elsewhere (390 fC/ns against 237 fC/ns at code 38, tt, 20 ps steps, output held at 1.55 V). Each branch delivered about 40 ps more charge when its pulse was longer than the reset pulse than when it was the reset pulse alone, so the leading branch gained a step as the error crossed zero.

Two causes were found by timing every stage of both branches across the sweep.

- The level shifters in cp. The latch node ux rises through a 1 um PMOS only after uxb has been pulled down against the other 1 um PMOS, and it crossed mid-supply 528 ps after the input edge, against a 540 ps reset pulse. The end of a reset-width pulse therefore started from a half-risen node and came 32 ps (UP) and 39 ps (DN) earlier than the end of a long pulse.
- The PFD. The NAND of the reset path loaded the flop outputs directly, and its Miller charge slowed the clock-to-output edge of whichever flop switched last. UP minus DN width was 6.3 ps longer than the error with UP leading and 0.6 ps shorter with DN leading.

## 2. Fix

The shifter pull-downs (MU1, MU2, MK1, MK2) were widened from 8 um to 24 um and the cross-coupled PMOS (MU3, MU4, MK3, MK4) from 1 um to 2 um, and the 1.2 V input inverters became inv_4 to drive the wider gates. ux now crosses mid-supply 355 ps after the input edge and the end delay no longer depends on the pulse width. In the PFD, a buf_1 (xiu, xid) now sits between each flop output and the NAND, which lengthens the reset pulse by about 50 ps. Two other shifters were tried and dropped: a current-mirror shifter with the diode current limited by the input device kept 9 to 12 ps of memory, and with a 100 uA tail it lost the reset-width pulse altogether.

## 3. Results

Bench cp_lock (`signoff sim signoff/loft.toml cp_lock --corner CORNER`) sweeps the error from -1.5 ns to +1.5 ns in 20 ps steps at codes 8 and 40 with a 7 ps time step. Its figure is the largest deviation of the local slope (least squares over five points, 80 ps) from the mean slope over the whole span. The results are listed below.

| Corner | Code 8 slope | Code 8 deviation | Code 40 slope | Code 40 deviation |
|---|---|---|---|---|
| tt | 50.1 fC/ns | 4.1 % at 60 ps | 249.4 fC/ns | 1.1 % at 60 ps |
| slow | 42.1 fC/ns | 2.2 % at 80 ps | 209.0 fC/ns | 1.2 % at 20 ps |
| fast | 59.3 fC/ns | 5.2 % at 300 ps | 294.4 fC/ns | 2.1 % at 40 ps |

At code 8 one 20 ps step is about 1 fC. With a 10 ps time step the charge of successive cycles scattered by up to 0.5 fC at fast, and code 8 showed a false 16.4 % there; a scratch sweep over +-300 ps at 7 ps gave 2.9 %, and the bench now uses 7 ps. A scratch sweep at code 38 with a 5 ps step, +-240 ps in 20 ps steps, gave 233 to 241 fC/ns at tt, 194 to 201 fC/ns at slow and 275 to 287 fC/ns at fast, with no rise at zero error.

The PFD bench's linearity fell from 0.51 % to 0.04 % at tt, and its reset pulse is now 606 ps (tt), 855 ps (slow) and 438 ps (fast).

Bench cp_lock has since been changed to 20 ps steps within 0.3 ns of zero and 100 ps steps beyond, with the output held at three points of the usable vctrl range, as described in the note on the pump charge across the vctrl range.
