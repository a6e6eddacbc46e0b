# Reference watchdog token

## 1. Failure

The first watchdog sampled a single token that toggled on every falling edge of ref_clk and counted divider periods in which the sampled token did not change. In tb_monitor the ideal loop of tb_ring was moved 0.5 % slow after lock, as the monitor check asks. While the divider edges drifted across the falling edges, the modulator's ratio steps (21 to 28 at N = 24.3, divider periods of 6.9 to 9.2 ns) gave a period holding two falling edges next to one holding none. Two toggles return the token to its old value, so both periods read as empty, the two-period limit of the locked state was reached and ref_lost rose about 280 cycles after the step with the reference still running. The sequencer then restarted from the band search.

## 2. Fix

The token is now a two-bit Gray count that advances on every falling edge of ref_clk (loft_watchdog.sv). Two edges in one divider period change the sampled value, so only a period with no falling edge counts as empty. Two consecutive empty periods would need two divider periods inside one reference period, which the ratios of 16 to 29 cannot give near lock. One bit still changes per edge, so a sample taken during a change resolves to the old or the new value.

## 3. Results

With the fix, tb_monitor flags +0.5 % after 481 cycles and -0.5 % after 276 cycles and sees no ref_lost, and tb_watchdog still raises ref_lost one divider edge after two empty periods in lock (20.9 ns after the first missing falling edge). Both were run through bench logic at tt.
