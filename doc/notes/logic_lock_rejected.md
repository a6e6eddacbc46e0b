# Lock took over 20 us where the first band's gain window missed the target

## 1. Failure

At the slow corner (ss, 1.14 V, 3.135 V, 125 C) a target that the band search hands first to a band whose gain window misses it locked in 21.3 us from band-search start, against the 20 us of the specification's lock row. Bench model judged lock time only at N = 19.2, 24.3 and 25.6, and its band-boundary cases checked that calibration succeeds, not how long it takes.

Bench model gained the case lock_rejected. For each pair of adjacent bands of the fitted ring table it takes the zones where the search may keep one band while that band's gain window misses the target: the search keeps the band whose 64-cycle vmid count is nearer 4 N, and each count is 4 f / f_ref less up to one edge, so the faster band may be kept above the mean of the two floored counts and is rejected below its vlo frequency, and the slower band may be kept below the mean of the two raised counts and is rejected above its vhi frequency. Three targets are spread over each zone within N = 19.2 to 25.6. Their worst lock time is model.rejected_lock_time_us (row lock_time_rejected, at most 20 us, at slow) and also counts in model.lock_time_us. At slow the zones gave 21 targets.

With the earlier logic (`signoff sim signoff/loft.toml model --corner slow`, schematic blocks), two targets, N = 23.154216 and 23.183432 (2.894 and 2.898 GHz), were measured first in band 1, whose window starts at 2.9052 GHz, and then in band 2: four gain windows and 21.3 us. The other 19 locked in their first band in 13.35 to 13.64 us.

## 2. Cause

A band's gain check measured vlo and then vhi, 478 cycles each (94 of preset settling and 384 of count), and judged the band only after both. A rejected band therefore cost 956 cycles (7.6 us), and the sequence from band-search start to loop closure grew from 1,394 to 2,350 cycles (18.8 us), which left less than the 1.6 to 2.1 us the loop needs to settle within 100 ppm. Where the windows of two bands barely meet (at slow within 0.1 MHz in this table), the search's 1-edge resolution at vmid cannot tell which window holds a target near the meeting point.

## 3. Fix

The sequencer measures first the tap on the target's side of the band (vhi when the kept band's vmid count is below 4 N, or when the band was reached by a move to a slower band, vlo otherwise), and rejects the band at once when that tap alone puts the target outside it, unless the rejection points back to the band measured before. A rejection at the first tap costs 478 cycles, and the sequence with one such rejection reaches loop closure after 1,872 cycles (15.0 us).

Where the gain windows of two bands part (row calibration_cold), the band rejected at its first tap has only its tap on the target's side, which is the one the extended-window comparison reads; its count span is taken as its neighbour's in that comparison, and if it is kept its other tap is measured before the trim, so the trim always uses a band's own two counts. The band search gives the sequencer the side of the target for the band it keeps at the same edge as its decision (a registered copy, one decision late, sent a band to the wrong tap first; tb_band_search now checks the side for every kept band and fails on that version). The sequencer clears its tap flags on a restart too, since with band override a restart returns to the gain measurement without a search (without that, a reference loss in the second tap left the first tap after the return treated as the second, and the trim used the other tap's count from before the loss; tb_stops' stop in the vhi count with band override fails on that version). The logic grows by four flip-flops (543).

## 4. Result

`signoff sim signoff/loft.toml model --corner slow` (schematic blocks) with the earlier and the present logic:

| Figure | Earlier logic | Present logic |
|---|---|---|
| rejected_lock_time_us (21 targets, 2 rejected) | 21.336 | 17.512 |
| lock_time_us (with the judged ratios) | 21.336 | 17.512 |
| judged ratios N = 19.2, 24.3, 25.6 | 12.47, 12.80, 12.71 us | 12.47, 12.80, 12.71 us |
| pump code at N = 19.2, 24.3, 25.6 | 23, 25, 28 | 23, 26, 28 |
| bandwidth, least and most | 1.9128, 1.9230 MHz | 1.9128, 1.9939 MHz |
| phase margin, least | 57.35 deg | 56.75 deg |
| calibration_cold (at -40 C) | 0 | 0 |

The two rejected targets now take three gain windows and 17.47 and 17.51 us. At N = 24.3 the kept band's vhi tap is now counted first, and its two counts differ by one edge less (the counts are floored, and the window phase against the ring differs), which moves the trim from code 25 to 26, the code that the trim law predicts from the fitted blocks. The same run's pass at -40 C (for the row calibration_cold, where the gain windows of bands 1 and 2 part) gave 18 targets. Before, four of them (N = 24.541965 to 24.597322) took four gain windows and 21.30 to 21.38 us. Now two of those lock in 17.52 and 17.54 us, and three targets take four gain windows and 21.27 to 21.33 us: the band searched first is rejected at its first tap, the second after both taps as its rejection points back, and the first band, kept, has its other tap measured. One of the three, N = 24.509321, locked before in band 2 after two gain windows (13.62 us): it lies within one edge of band 2's vhi count, and the vhi count, now taken first, came out on the other side. The lock row binds at the corners' own temperature, so the run at -40 C is not judged against it. Bench logic passes with 0 failures, and tb_band_search's narrow-band case now reaches loop closure 1,868 cycles after band-search start with three gain windows (2,346 before).
