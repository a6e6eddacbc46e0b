# Gate clear cut a pulse after a short enable

The first gate cleared its second flip-flop and latch through en OR a 2 ns delayed copy of en, built from six delay cells. The delay applies only to a falling edge that follows a long high level. When en was high for 1.2 ns, the delayed copy had not yet risen when en fell, so the clear was asserted at once. It cut an output pulse in the gate testbench (a 0.3 V runt, min_pulse_pct = 0).

The delay line was replaced by a retriggerable idle timer. A PMOS recharges a 24 fF node whenever en is high, and a long NMOS discharges it in about 4 ns once en is low, so the clear is asserted only after en has stayed low for that time. The first flip-flop is released by the same signal, so the second flip-flop always leaves its clear with a low input. The testbench now gives min_pulse_pct = 49.4 with a 9 ns low interval that exercises the clear.
