# Ring tuning table: one run for each point

## 1. Failure

The first tuning-table deck stepped vctrl through the table points in one transient (12 ns at the first point, then 5 ns at each of the others), to load the models once for each band. At the typical corner, with the bias block in place, band 7 read 2.620 GHz at 0.8 V and 2.842 GHz at vmid, against 2.736 GHz and 2.988 GHz from separate runs at the same points. The frequency was still rising 5 ns after each step, because ring_ctrl follows a vctrl step with a settling time of several nanoseconds (its mirror nodes run at a few microamperes into large gates).

## 2. Fix

Each table point is now its own run of 11 ns from the balanced operating point, started by a 100 ps current kick, with the frequency taken from 6.5 ns on. The run at vmid of the band in use is repeated over 30 ns and compared with the table (figure ring_window_error_pct). The slow settling of ring_ctrl is a pole in the loop's control path that the loop model does not hold.
