# Output gate: pass moved near or inside a high phase of the clock

## 1. Failure

The gate's last stage was the kit latch sg13g2_dllrq_1, opened while ck was high (clocked by ck_n from an inverter), whose 180 to 250 ps from clock or input to pass was meant to put every move of pass in the low phase that follows. Whether it did depended on where sync2, the second flip-flop's output, arrived against the latch's closing edge. At the fast corner, from the ring itself in band 6 at the vmid tap (3.17 GHz) with clk_out into 10 fF, a scratch run outside the project cut the first clk_out pulse after an enable to 30.9 to 40 % for some phases of out_en near clk_ring's rising edge. Bench gate drove its enable chain with ten fixed edges and did not see it.

## 2. Bench

Bench gate gained a sweep run (chain S): cml_buf, outbuf and the gate from a stand-in of the ring stage at 3.2 GHz, with the ring's levels and an edge scaled from the ring's top to 3.2 GHz as in bench outbuf, 5 fF of wire on the clocks and 100 fF on clk_out. A first run reads the period and a rising edge of clk_ring (the gate's clock, as in loft_top); the second run toggles out_en every 32 periods plus 2 ps, so that 31 enable cycles move its rise from 30 ps before that edge to 30 ps after it, and its fall, 16 periods later, from 33 ps before to 27 ps after (the offsets the post script measured at each corner). The post script checks that the offsets reach 25 ps on both sides with no gap over 4 ps, and prints:

- sweep_min_pulse_pct, the shortest clk_out pulse of the run (row gate_enable_sweep, at least 40 %); glitch_free's figure min_pulse_pct is now the smaller of this and chain A's;
- sweep_pass_margin_pct, the smallest time from a move of pass to the next rising edge of clk_ring, or minus the depth of a move inside a high phase (row gate_pass_margin, at least 20 % of the period);
- sweep_missed, enable cycles in which clk_out never started or never stopped before out_en rose again (row gate_sweep_missed, none).

With the earlier gate, `signoff sim signoff/loft.toml gate --corner tt,slow,fast` (schematic) gave:

| Corner | sweep_min_pulse_pct | sweep_pass_margin_pct | chain A min pulse | missed |
|---|---|---|---|---|
| tt | 48.41 | 8.84 | 48.32 | 0 |
| slow | 45.05 | -15.00 | 44.06 | 0 |
| fast | 48.84 | 35.43 | 48.78 | 0 |

At slow pass fell 47 ps after a rising clk_ring, inside the high phase, at every disable, and at tt it rose 28 ps before the next rising edge. The driver taper kept both off clk_out, so the pulse figures stayed above 40 %. At fast pass fell 9.5 ps after the falling edge, which the row does not flag (it measures to the next rising edge), and the sweep did not reproduce the cut first pulse of the scratch run: with the stand-in, and in a scratch run of chain S from the ring itself in band 6 at vmid with 10 fF on clk_out and no wire on the clock, sync2 reached the latch 31 ps before its clock crossed mid-swing, and every first pulse was 47.7 to 48.7 %.

## 3. Cause

The kit flip-flop's delay from clock to sync2 ran from 136 ps (fast) to 260 ps (slow) at 3.2 GHz, and the latch's delay was longer than a low phase, so no fixed clock edge of that latch lay clear of sync2's arrival at every corner, and pass could land on either side of an edge of ck.

## 4. Fix

- outbuf's second output driver, until now a dummy that balanced the load of its cross-coupled pair, drives a new output out_n, the complement of out. The gate takes it as ck_n, so both clock phases cross mid-swing within 5 ps of each other (scratch decks of chain S) instead of one inverter apart (40 to 58 ps).
- The kit flip-flop x2 and the kit latch are replaced by three latches of transistors, each a clocked inverter with its clock devices next to the output and a clocked keeper: Lm (open while ck is low) and Ls (open while ck is high) make the synchroniser's second flip-flop, so sec settles 25 to 81 ps after ck rises (scratch decks of chain S); Lf, open while ck is low, drives pass directly. Lf cannot move pass while ck is high, and in the sweep run it moved pass 26.5 to 70.4 ps after ck fell and 92.9 to 133.6 ps before ck rose again.
- hold (hold_n inverted) and hold_n clear mid, sec and pass, so the gate stays closed from power-up and while the idle timer holds.
- MP2, the NAND's PMOS on pass, narrows from 3.75 to 1 um: pass now moves only while MP1 holds gated_n high, so MP2 only keeps gated_n high while the gate is closed, and pass carries less load.

## 5. Attempts

| Attempt | Result in scratch decks of chain S (3.2 GHz) | Why not kept |
|---|---|---|
| Clocked-inverter latches with a NOR for the clear, clocked through one and two inverters | pass moved 20 to 41 ps after the next rising ck at tt and slow | the two clock inverters took 80 ps at tt, and each latch 50 to 80 ps more |
| Transmission-gate latches on ck and an inverter's ck_n | pass moved 11 to 24 ps after the next rising ck at slow | ck_n lagged ck by 55 ps at slow, and sec arrived after ck fell |
| The same on outbuf's out_n | pass 44 ps before the next rising ck at slow | each latch a pass gate and an inverter, about 100 ps at slow |
| Lm and Ls as pass-gate latches, Lf a clocked inverter | all rows met but glitch_free: 38.68 % at slow in chain A | after a 9 ns idle, the first enable reached sec 4 ps after ck fell and pass 53 ps before ck rose |

## 6. Result

`signoff sim signoff/loft.toml gate --corner tt,slow,fast` (schematic) with the fix:

| Corner | min_pulse_pct (chain A, sweep) | sweep_pass_margin_pct | duty_pct | outbuf_duty_pct | stuck_low_ok | latency_ns |
|---|---|---|---|---|---|---|
| tt | 47.56, 47.65 | 38.04 | 51.78 | 47.73 | 1 | 1.281 |
| slow | 45.88, 45.81 | 29.73 | 49.05 | 46.69 | 1 | 2.331 |
| fast | 48.09, 48.13 | 41.86 | 51.47 | 48.01 | 1 | 1.190 |

No enable cycle of the sweep was missed at any corner. The earlier gate gave 48.32, 44.06 and 48.78 % (chain A), duty 51.63, 49.16 and 51.20 %, outbuf duty 47.97, 46.90 and 48.17 % and latency 1.851, 3.580 and 1.501 ns. The bench's CPU time grows from 1.3 to 2.2 minutes a corner to about 5 minutes (the sweep run is 313 ns).
