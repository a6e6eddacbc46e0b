# Trim division timing

## 1. Failure

The first loft_trim divided 2 K N + s 2^20 by s 2^21 in full width, one quotient bit a cycle, with a 40-bit compare and a 40-bit subtract in series in every step. A synthesis of loft_logic with Yosys and abc -D 8000 on the kit's slow library (sg13g2_stdcell_slow_1p08V_125C), timed by OpenSTA with an 8 ns ref_clk, no wire load and ideal clocks, gave -2.05 ns of setup slack on the remainder flops. This was a scratch run outside the flow, so it shows the depth of the logic, not the slack of the routed block.

## 2. Fix

The low 21 bits of the divisor are zero, so only the top of the dividend takes part in the division. The trim now forms K N one bit of K a cycle (a 31-bit add a step), rounds it once to A = floor((K N 2^20 + s 2^19) / 2^20) and divides the 12-bit A by the 12-bit s, one quotient bit a cycle. The result is the same code, round(K N / s) with halves up, and the whole trim takes 15 cycles inside the 94-cycle trim state.

## 3. Results

The same scratch run gives +0.88 ns on the product adder, now the longest path of the block. tb_trim passes its 20 hand-computed cases, and a scratch comparison of 3,078 random and tie cases against exact rational arithmetic found no difference.
