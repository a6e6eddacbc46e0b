# Ring tuning table: one run for each point

## 1. Failure

The first tuning-table deck stepped vctrl through the table points in one transient (12 ns at the first point, then 5 ns at each of the others), to load the models once for each band. At the typical corner, with the bias block in place, band 7 read 2.620 GHz at 0.8 V and 2.842 GHz at vmid, against 2.736 GHz and 2.988 GHz from separate runs at the same points. The frequency was still rising 5 ns after each step, because ring_ctrl follows a vctrl step with a settling time of several nanoseconds (its mirror nodes run at a few microamperes into large gates).

## 2. Fix

Each table point is now its own run of 11 ns from the balanced operating point, started by a 100 ps current kick, with the frequency taken from 6.5 ns on. The run at vmid of the band in use is repeated over 30 ns and compared with the table (figure ring_window_error_pct). The slow settling of ring_ctrl is a pole in the loop's control path that the loop model does not hold.

## 3. Second staircase, at slow

A staircase was tried again at slow to cut the bench's CPU time. Band 7 started at 0.8 V and held it for 11 ns, then stepped through the other four table points with a 50 ps ramp and 8.5 ns at each (scratch deck of model_ring.sp with the slow header, from the schematic). The first point matched its separate run exactly. After each step the frequency was 1.3 % to 7.2 % low 0.5 ns after the step and still 1.2 % to 6.0 % low 4 ns after it, although v(vctrl) itself was within 0.5 mV after 1 ns. The tune mirror node in ring_ctrl (xring.itune0) was still moving 8 ns after every step and kept drifting over the whole 45 ns run. A staircase would need tens of nanoseconds at each point, longer than the separate runs, so it was withdrawn.

## 4. Earlier window and coarser step, at slow

The table runs were also tried with the window at 4 ns to 8.5 ns and, after the vmid pass, a time step of 50 steps a cycle at 1.1 times the band's measured vmid (`signoff sim signoff/loft.toml model --corner slow`, from the schematic). Every table frequency moved by less than 0.11 %, but band 1's gain count at vlo fell from 558.19 to 557.81, so the trim code at N = 24.3 went from 27 to 26, the pump law was measured at another code and lock_time_us rose by 3.2 %. The count sits 0.03 % in frequency above its step at slow, so the table runs keep their guessed step and the window from 6.5 ns.

