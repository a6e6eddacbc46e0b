# Loop: settling run lost reference and divider edges

## 1. Failure

The settling run of the loop bench closes the loop with the bias, controls, PFD, pump, filter and preset as transistors, a d_osc ring on the tuning table of band 7 measured at the same corner and a behavioural divider with the RTL modulator in d_cosim. In its first form the run did not settle in phase at tt. Over the last 0.5 us of a 3.5 us run the 16-cycle mean phase error wandered by about 1.5 ns and vctrl swung between 1.2 and 2.3 V, while the loop model with the same gains settled within about 1 us. The difference from the model reached 218 % of the step.

## 2. Cause

One d_cosim drove ref_clk, div_clk and pfd_en. d_cosim drops an output edge, with no message, when two of its outputs change in one evaluation. Near lock the ref_clk and div_clk edges fall within one analog step of each other, so 11 to 12 % of them never reached the PFD. After each lost edge the PFD paired the wrong edges and the pump ran for 5 to 12 ns, which is the charge that moved vctrl by a volt. The core itself was linear.

The start had a second fault. pfd_en rose in the same step as a ref_clk edge, so the PFD swallowed that edge and began with 5 to 7 ns DN pulses.

## 3. Fix

The run was rebuilt so that the logic has one clock output. The signals reach the PFD as listed below.

| Signal | Source | Path to the PFD | Path into the logic |
|---|---|---|---|
| ref_clk | SPICE pulse, 125 MHz, 80 ps edges, 50 ohm | sg13g2_buf_1 | adc_bridge, in_low = in_high = vdd/2 |
| div_clk | only output of the d_cosim | 150 ps chain delay (the d_cosim delay), dac_bridge with 50 ps edges, sg13g2_buf_1 | internal |
| pfd_en | SPICE PWL at a ref_clk falling edge | sg13g2_buf_1 | none |
| align | SPICE PWL at the falling edge one cycle earlier | none | adc_bridge, holds the divider |

The run starts from the operating point with the preset on, so the bias is settled and the filter sits at vmid. The preset is released at 10 ns and pfd_en at 54 ns, after the filter has settled from the preset's charge injection (1.8 mV). The divider ends its hold on the ring edge nearest 1 ns after the next ref_clk edge, and the first phase error is measured at the PFD inputs.

The run now fails if any logic edge does not arrive at the PFD input. Each ref_clk and div_clk edge of the logic log must pair one to one with an edge at the PFD input between -0.25 and +0.5 ns after it, and no UP or DN pulse may exceed the phase error of its cycle plus the reset pulse plus 0.2 ns.

Two further traps were met on the way. The first one is the d_cosim delay parameter, which defaults to 1 ns and added that to the divider path. The second is a delay written in the Verilog on the div_clk output. It made ngspice cut its time step back behind the logic's time ("time reversal" errors from the Icarus shim), so the chain delay is now the d_cosim delay and the Verilog output has none. Without nodesets on the three PFD inputs, gmin and source stepping also failed and the operating point took 13 s of transient fallback instead of about 3 s.

## 4. Result

The table below gives the settling run inside `signoff sim signoff/loft.toml loop --corner tt` (band 7, pump code 15, set xtrtol=7), with the pump as it is after the repair of its switch order (pump static offset note).

| Figure | Value |
|---|---|
| Logic edges checked (ref_clk, div_clk) | 319, 319 |
| Edges that did not pair (settle_missing_edges) | 0 |
| Pulses over the limit (settle_long_pulses) | 0 |
| Delay from logic edge to PFD input, ref_clk and div_clk | 20 to 62 ps, 79 to 99 ps |
| First phase error | 0.960 ns |
| Mean frequency error, last 0.5 us (settle_ppm) | 0.5 ppm |
| Worst 16-cycle mean phase error, last 0.5 us (settle_phase_ps) | 34.6 ps |
| Mean phase error in lock (model) | +21 ps (+5 ps) |
| Locked (settle_locked) | 1 |
| Settle time (settle_us) | 1.552 us |
| Difference from the model (step_error_pct) | 8.8 % |
| CPU time for 2.55 us (settle_cpu_s) | 488 s |

Before the pump repair the same run settled at a mean phase error of -58 ps, with a worst 16-cycle mean of 78.9 ps, because the pump gave about 6 fC of net UP charge a cycle at equal pulses. The same deck with the default step control (no xtrtol) gave the same offset in 880 s of CPU, so xtrtol=7 was not its cause. doc/img/lock_transient.png shows vctrl and the 16-cycle mean phase error of the run above against the model (tools/plot_lock.py).
