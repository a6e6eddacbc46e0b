# Logic bench: inputs set in the read-only phase

## 1. Failure

The first cocotb run of the logic around the loop model stopped at the second cold start of the lock case with "Attempting settings a value during the ReadOnly phase". The event loop reads the packed outputs in the read-only phase after each edge, and the next case began its reset, which sets ref_clk, rst_n and the bus, in that same phase.

## 2. Fix

The reset first steps 1 ps out of the read-only phase, and the event loop never schedules an edge in the picosecond that it has just read. Edges of ref_clk and div_clk that fall in one picosecond are now applied together before one read, in the order of their exact times in the model.
