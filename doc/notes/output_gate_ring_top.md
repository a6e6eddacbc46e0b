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

## 4. Enable hazard at tt

The zero at tt was one runt of 0.86 V at 31.88 ns, inside the last, 1.86 ns long enable burst, which is shorter than the enable latency (1.92 ns). The same bench with the 5/3 um driver gave 47.2 % at tt with no runt. Section 6 traces the cause in the waveforms and gives the fix.

## 5. Open: start-up bench at the fast corner

With this outbuf, `signoff sim signoff/loft.toml startup --corner fast` stops at 4.81 us in the first case (both supplies ramping together) with "timestep too small" in ls_down's follower Q2. The same deck with the first-cut outbuf put back in its cells file ran that case to the end, so the change of outbuf is the cause, although the solver names another cell. At tt and slow the bench runs and gives lv_gate_max_v = 1.214 and 1.204 V.

## 6. Latch clock

The gate of this section was later replaced; the note "Output gate: pass moved near or inside a high phase of the clock" gives the present one.

### 6.1 Cause

A scratch deck of chain A alone (cml_buf, outbuf and gate from the ring stand-in, 100 fF on clk_out, the bench's ten enable edges, 35 ns at a 2 ps step) saves the gate's inner nodes. Its stand-ins repeat the stage levels and edges of bench gate's ring runs (56 and 233 mV below vdd33 with an 84 ps edge at tt, 63 and 205 mV with 102 ps at slow, 60 and 260 mV with 80 ps at fast, the last estimated). The figures of this section come from that deck on the schematic and are judged by the functions of the bench's post script from the moment ck first settles. With the previous gate (latch opened by ck) it gives 41.47 % at tt, with the shortest pulse in the same place as the bench (31.82 ns) but no runt, so the deck is a little kinder than the bench.

The kit latch (sg13g2_dllrq_1) opens while ck is low and drives pass, that is, the NAND's MN1 and MP2 (7.5 um of gate). Its delay from GATE_N to pass is 180 to 200 ps at tt, and from D to pass about 240 ps, both longer than the 156 ps low phase at 3.2 GHz. pass therefore never moves in the phase in which the latch is open. The following table gives where pass moves at tt, relative to the rising edge of ck before it.

| Edge | pass moves after the rising ck | Effect |
|---|---|---|
| every disable (5) | 47 to 48 ps | gated_n dips to 0.62 V in the last high phase |
| enable at 8.59, 17.02 ns | 91 to 92 ps | a 51 ps pulse on gated_n, which the driver taper swallows (clk_out stays below 0.01 V) |
| enable at 27.40 ns | 151 ps | none, pass lands at the falling ck |
| enable at 14.03 ns | 227 ps (low phase) | none |
| enable at 31.64 ns | 26 ps | first pulse cut to 41.5 % (a runt in the bench) |

The hazard is therefore not a matter of a short burst. Every enable and every disable moves pass while ck is high, and the bench sees a runt only when sync2 settles late enough in a low phase (75 ps before the rising ck at 31.23 ns) that the latch misses that phase and passes the level just after the next rise. How deep the cut is depends on where sync2 settles, and that depends on the enable's phase, so ten fixed edges find the worst case by chance. The third synchroniser flop tried in "Top frequency of the ring" (section 5) only moved sync2 to another phase. At slow the previous gate moves pass 79 to 80 ps into a high phase at every disable, where gated_n dips to 0.43 to 0.45 V, and the driver taper keeps that dip off clk_out, which is why that corner passes.

### 6.2 Fix

The latch is now clocked by ck_n from a 1/0.5 um inverter, so it opens about 30 ps after ck rises, while sync2 is settled (sync2 moves 176 to 285 ps after a rising ck at tt and slow). The same long delay then puts pass in the low phase that follows. The inverter's gate is about as wide as the latch's clock input it replaces, so ck carries the same load. The following table gives the scratch deck with this gate.

| Corner | min_pulse_pct | duty_pct | pass rises after the falling ck | pass falls after the falling ck |
|---|---|---|---|---|
| tt | 45.15 | 54.84 | 115 to 116 ps | 85 ps |
| slow | 43.67 | 47.87 | 52 to 102 ps | 251 to 257 ps |
| fast | 46.36 | 53.63 | 37 ps | 311 to 312 ps (at the next falling ck) |

These runs were made before the 1 fF wire estimate on ck_n was added. With it, pass moves 122 to 123 ps (rising) and 91 ps (falling) after the falling ck at tt. At tt every edge moves pass at the same point of the cycle to 1 ps, so the result no longer depends on the enable's phase there. A sweep at tt moved all ten enable edges by 52, 104, 156, 208 and 260 ps (with the unshifted run, one period in six steps) and gave 45.15 to 45.16 % with no runt and the same two points for pass at every edge. At slow the latch is open for only about 110 ps (ck_n swings fully, but ck's high phase is short) and does not complete a falling pass in its first open phase. pass then falls 83 to 89 ps into the next high phase, as with the previous gate, and gated_n dips to 0.54 to 0.59 V, which the runt test of the post script does not see on clk_out. The slow corner is therefore met by the metric but keeps the disable hazard of the previous gate. A gate that is free of it at slow needs a latch that writes and reaches pass within one low phase there.

### 6.3 Attempts withdrawn

Each attempt below replaced the kit latch with a master and slave of clocked inverters built from transistors, so that pass moves a fixed, short time after ck falls. The figures come from the scratch deck at tt and slow.

| Attempt | tt | slow | Why withdrawn |
|---|---|---|---|
| Master and slave, slave opened by ck itself, output inverter to pass | 43.41 %, pass 15 ps before the rising ck | no figure | 4 um more gate on ck cut its swing at slow to 1.01 V, and the synchroniser flops missed three of five enables (latency 14.8 ns) |
| Both latches clocked from a chain of four inverters, slave drives pass | 35.62 %, pass 7 to 33 ps after the rising ck | no output pulse | the inverter chain alone takes about 90 ps at tt |
| Kit latch as master on ck_n, slave of clocked inverters on ck_n and ck_d | 44.76 %, pass falls, rises and falls again at every disable | no output pulse | ck_n fell only to 0.30 V at slow, so the master never opened |
| Flops on a buffered ck, slave opened by ck itself and driving pass | 37.27 %, pass falls 14 ps before the rising ck | runt of 0.72 V | the disable path through ck_n is too slow |
| As above, MP2 replaced by a 0.3/0.5 um keeper from drv, so a falling pass cannot pull gated_n up while ck is high | 36.89 % | runt of 0.65 V | a falling pass still lands within 25 ps of the rising ck at slow |
| As above, slave pull-down not clocked, so pass falls as soon as the master does | 37.99 % | runt of 0.76 V | pass falls 21 to 26 ps after the rising ck at slow |

The tt figure of the last three is a pulse at 4.93 ns, during the first cycles after the supplies come up. 
### 6.4 Bench results

The following table gives bench gate with the latch on ck_n (`signoff sim signoff/loft.toml gate --corner C`, schematic).

| Corner | Ring top | min_pulse_pct | duty_pct | stuck_low_ok | outbuf_duty_pct | latency_ns | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 4.469 GHz | 47.32 | 52.63 | 1 | 47.78 | 1.861 | 749 s |
| slow | 3.524 GHz | 45.48 | 51.97 | 1 | 47.16 | 3.589 | 610 s |
| fast | 5.646 GHz | 48.17 | 51.81 | 1 | 48.30 | 1.517 | 943 s |

The row glitch_free is met at every corner in these runs, with the duty cycles and the stuck-low check. The bench still judges the output alone, so the disable dip of gated_n at slow (section 6.2) does not show in it.
