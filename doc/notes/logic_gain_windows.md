# Calibration failed where the gain windows of adjacent bands part

## 1. Failure

At ss with wcs passives and HBT, 1.14 V, 3.135 V and -40 C, targets just above 3.06 GHz ended in calibration failure. Bench model's case bands_windows, which calibrates at each ratio midway between a band's count at vhi and its faster neighbour's count at vlo, shows it (`signoff sim signoff/loft.toml model --corner slow --at temp=-40`, schematic blocks, the earlier logic in Icarus): N = 24.578965 (3.0724 GHz) gave no lock within 5,000 reference cycles, and the row calibration_cold read 1. The ring table of that run gives the following frequencies (GHz) in the two bands.

| Band | 0.8 V | vlo (0.940 V) | vmid | vhi (2.006 V) | vdd33 - 0.9 V |
|---|---|---|---|---|---|
| 1 | 3.0261 | 3.0805 | 3.2134 | 3.3511 | 3.4119 |
| 2 | 2.7569 | 2.8080 | 2.9336 | 3.0643 | 3.1224 |

Band 2 reaches 3.0643 GHz at vhi and band 1 starts at 3.0805 GHz at vlo, so no band's gain window holds a target between them, although over the usable range the two bands overlap from 3.0261 to 3.1224 GHz.

## 2. Cause

The gain check accepted a band only for count_lo <= 24 N <= count_hi, a window between the vlo and vhi taps. The band plan sets its overlap over the usable range, 0.8 V to vdd33 - 0.9 V, which reaches beyond the taps on both sides. In the top bands a band step (8 to 9 %) is about as large as a band's tuning between the taps, so at the slow process, low supply and cold the windows of two adjacent bands part. The search then rejected the first band as too slow, the second as too fast, and ended in failure on the turn.

## 3. Fix

The logic keeps the strict window for the first choice, so every target that calibrated before keeps its band and lock point. When a rejection points back to the band measured before, the sequencer compares the two bands with their windows extended to the usable range, using the counts of both (the previous band's are now kept). With the taps at 0.30 and 0.64 of vdd33 the usable range reaches at least 1/8 of the tap window below vlo and 3/16 above vhi at 3.135 V, and more at higher supplies. A band whose extended window holds the target is a candidate, and of two candidates the one that uses the smaller share of its extension is kept, with its own counts for the trim. Where neither holds it the search still fails. The band plan, the band search and the trim law are unchanged, and the logic grows by 24 flip-flops (539).

tb_band_search gained three cases: parted windows where band 6, searched second, is kept, and where band 7, searched first, is kept, each with that band's gain count in CAL, and a target that only the first band's extension holds. All three failed with the earlier logic. The gap case now lies between the usable ranges of the two bands and still ends in failure.

Two block fits of bench model stopped at the same condition before the case could run. ring_ctrl's steered path leads over the tuning fit's check band there (up to +0.75 degrees at 4 MHz), so a path that does not lag is no longer fitted, since it cannot be the later one. The divider's first edge comes at 13.8 ns, so a divider run with fewer than two edges after 5 ns is run again for twice as long.

## 4. Result

With the new logic, calibration_cold reads 0 at slow and -40 C, and N = 24.578965 locks in band 2 with vctrl at 2.026 to 2.048 V (`signoff sim signoff/loft.toml model --corner slow --at temp=-40`). Bench logic passes with 0 failures.

Bench model also ran outside the sign-off run at these crossings, each a `signoff sim signoff/loft.toml model --corner C --at temp=T --at vdd=V --at vdd33=V33` run on the schematic.

| Process | Supplies | Temperature | calibration_failures | Other failed checks |
|---|---|---|---|---|
| slow | 1.14, 3.135 V | 27 C | 0 | temperature ramp (vctrl 1.857 to 2.654 V) |
| tt | 1.14, 3.135 V | -40 C | 0 | none |
| tt | 1.26, 3.465 V | -40 C | 0 | none |

At seven further crossings the bench stopped before the logic ran, because model_divider.sp (ring, divider chain and outbuf at ratio 16) found no operating point: tt at 125 C with either supply pair, ff at -40 and 125 C with 1.14 and 3.135 V, ff at 125 C with 1.26 and 3.465 V, and ss at -40 and 125 C with 1.26 and 3.465 V. The deck with the earlier outbuf also found none at ff, -40 C and 1.14 and 3.135 V, so the failure is the deck's and not the new outbuf's. For those crossings, and for the three sign-off corners and the four runs above, a scratch script (not part of the project) took the ring tables and preset taps of each run, applied the search, the gain check and the extended windows as the logic does, with counts floored, to every N from 19.2 to 25.6 in steps of 0.002 (3,201 targets), and placed the lock point on the band's table. Every target found a band at all 14 conditions, and every lock point lay at least 0.117 V inside the usable range. The extended windows decided 62 targets at slow and -40 C and 41 at slow and 27 C with the low supplies, all of which ended in failure with the earlier logic, and none elsewhere.
