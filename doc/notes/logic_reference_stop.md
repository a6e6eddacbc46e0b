# Reference stops and the lock flags

## 1. Failure

While ref_clk is stopped the divider keeps running and the ref-domain logic does not. When the reference returns, the first falling-edge sample of the Gray count takes every divider edge of the stop at once, and the lock detector and the monitor see that jump two to three reference cycles later. ref_lost reaches the ref domain through a two-flop synchroniser, and the sequencer's restart, which disarms the monitor and disables the lock detector, follows one cycle after that. Three faults followed from this.

- A monitor step that ended in the cycle where the jump arrived was judged while still armed, and the edges of the stop set the monitor failure bit.
- The lock detector's two-bit step wrapped the jump modulo 4, so the loss-of-lock bit depended on the length of the stop.
- After a short stop (two falling edges missed) ref_lost rises up to a divider period after the reference is back, and its synchroniser then trails the jump by one cycle, so even a prompt hold would come too late.

The new testbench tb_stops holds the reference high or low for 12 ns to 40 us in lock (with the monitor's step end swept over the cycles after the return, in both CTRL modes) and in the band search, the vlo and vhi counts, the trim and the lock wait. It then waits for the next lock and reads STATUS. On the RTL of commit 695609b (Icarus, testbench run alone) 30 of its 172 checks failed, all in lock. The following table lists them.

| Stop | Loss of lock set | Monitor failure set |
|---|---|---|
| 20 ns held low | 10 of 10 | 1 of 10 |
| 20 ns held high | 10 of 10 | 1 of 10 |
| 2,008 ns held high | 1 of 1 | 0 |
| 2,016 ns held high | 9 of 10 | 1 of 10 |
| every other length and level (12, 28, 36, 2,000, 2,024 and 40,000 ns at both levels, 2,008 and 2,016 ns held low) | 0 | 0 |

No stop in a calibration state set either bit, because the monitor is not armed and the lock detector is not locked there.

## 2. Fix

- The monitor and the running difference of the lock detector take the count two cycles late (two 12-bit registers in loft_logic). The lock windows keep the prompt count, so lock is still declared at the end of the fourth equal window.
- A hold, set by the synchronised ref_lost and kept until the restart opens the loop, disarms the monitor and holds the lock detector. The held detector restarts its windows and keeps its running difference and lock state.
- The lock detector's step and its window count keep the full 12-bit width of the edge count, so a jump is never wrapped into a normal step. The window count is now the difference of the edge count and a mark taken at each window start.

A scratch run of tb_stops with the hold but without the delay failed 3 checks (20 ns held low in lock set loss of lock), and with a delay of one cycle it passed, so the second cycle is margin for the synchroniser.

## 3. Results

`signoff sim signoff/loft.toml logic --corner tt` on commit d54b2b4 (RTL in Icarus with the ideal ring of tb_ring) gives logic.failures = 0. tb_stops passes all 172 checks over its 86 stops, the other testbenches of bench logic pass unchanged, and Yosys synthesises loft_logic with no latch and 515 flip-flops, 51 more than before the fix.

The cocotb case reference_stops_in_lock of bench model now holds ref_clk high for 2,016 ns in lock, relocks, and then holds it high for 20 ns (two falling edges missed). STATUS is read after each, and loss of lock and monitor failure must both be clear. With the blocks of `signoff sim signoff/loft.toml model --corner tt` on commit d54b2b4 (model with the RTL) all 18 checks pass. A later check that the loop is locked before the short stop brings the case to 19 checks, and run alone with the same blocks it passes all 19. The same case, run alone on the RTL of commit 695609b with those blocks, read STATUS 0x0206 after the 20 ns stop, with loss of lock set. The second stop adds 108 reference cycles and 0.12 s of CPU to the case (measured in a scratch copy with the tt blocks, on a machine shared with other runs at a load of about 14).
