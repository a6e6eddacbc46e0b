# Output chain at the ring top

## 1. Failure

The gate bench now measures the ring's top itself and drives cml_buf, outbuf and gate from a stand-in of the ring stage, with 100 fF on clk_out. Its first run drove the enable chain at the ring top (4.45 GHz at tt). There the gate's single output inverter (10/4 um) no longer reached the rails: the first pulse after an enable peaked at 0.88 V, so min_pulse_pct was 0, and the duty cycle was 44.7 %. In a scratch run at the slow corner and 3.6 GHz, outbuf's second stage only swung cn from 0.26 to 0.92 V, because cn alone drove the output driver while cp drove nothing.

A wider driver behind the NAND then showed a second fault. With the gate closed, every rising ck turned on MN1, which sat next to gated_n, and the charge shared with the stack node pulled gated_n down for a moment. The three-stage driver turned that into bumps of more than 20 % of vdd on clk_out (four runts in the bench at tt).

At the slow corner two limits of the kit's parts showed up. The synchroniser's flops (sg13g2_dfrbp_1, minimum clock pulse 176 ps at 1.08 V and 125 C in the kit's timing library) never captured the enable at the slow ring top of 3.55 GHz, while they did at 3.2 GHz. outbuf toggled at 3.55 GHz but stopped after about 10 ns at 1.1 times that (3.9 GHz).

## 2. Fix

The gate now drives clk_out through a taper of three inverters (4/1.5, 10/4 and 28/9 um). The NAND's falling edge passes two devices in series and is the slow one, so the first and second inverters are skewed to win that time back. The NAND's series devices were swapped, so that pass sits next to gated_n and ck only moves the stack node while the gate is closed. outbuf gets a third inverter on each side (3/1.5 um), so that both outputs of the cross-coupled pair carry the same load, and the driver (now 5.5/3 um) hangs on the P side.

The bench runs the enable chain (A) at 3.2 GHz, the top of the output range, because out_en only rises in lock. The stuck-low chain (B) runs at the ring top, the highest frequency the ring reaches during a band search, and the bench also reports outbuf's duty cycle there. The post script judges from the moment both clocks first settle to a steady full swing, so the supply ramp of the run is left out (power-up is the start-up bench's case).

## 3. Result

In scratch runs of cml_buf and outbuf from the ring stand-in at each corner's ring top, outbuf's duty cycle was 51.6, 56.9 and 50.6 % (tt, slow, fast) with a 6/3 um driver and 48.7, 52.0 and 48.4 % with 5/3 um. In bench gate the 5/3 um driver gave a clk_out duty cycle of 41.5 % at the slow corner at 3.2 GHz, so the driver is 5.5/3 um. The following table gives the figures of `signoff sim signoff/loft.toml gate --corner tt,slow,fast -j 1` with the final cells.

| Corner | Ring top | min_pulse_pct | duty_pct | stuck_low_ok | outbuf_duty_pct |
|---|---|---|---|---|---|
| tt | 4.453 GHz | 0 | 48.97 | 1 | 50.22 |
| slow | 3.548 GHz | 43.54 | 47.20 | 1 | 54.42 |
| fast | 5.621 GHz | 42.04 | 49.34 | 1 | 49.61 |

## 4. Open: enable hazard at tt

The zero at tt is one runt of 0.86 V at 31.88 ns, inside the last, 1.86 ns long enable burst, which is shorter than the enable latency (1.92 ns). The same bench with the 5/3 um driver gave 47.2 % at tt with no runt, so the hazard depends on where the synchroniser's output lands against ck. The likely cause, not yet traced in the waveforms, is that sync2 changes one clock-to-Q after a rising ck, which at 3.2 GHz is close to the end of the low phase in which the latch is transparent, so that pass rises together with ck and the NAND cuts the first pulse. The latch must be given a full low phase (for example sync2 taken from a flop on the falling edge), and the bench should sweep the enable phase, because ten edges at fixed times only hit this case by chance.

## 5. Open: start-up bench at the fast corner

With this outbuf, `signoff sim signoff/loft.toml startup --corner fast` stops at 4.81 us in the first case (both supplies ramping together) with "timestep too small" in ls_down's follower Q2. The same deck with the first-cut outbuf put back in its cells file ran that case to the end, so the change of outbuf is the cause, although the solver names another cell. At tt and slow the bench runs and gives lv_gate_max_v = 1.214 and 1.204 V.
