# Divider: toggle loop of cell 2 at slow, and the div_clk pulse

## 1. Miscount at slow

With the latched modulus of cells 2 to 4 (note "Divider: modulus loop of the CMOS 2/3 cells"), bench divider still counted ratio 19 wrong at the slow corner at 1.1 times the ring top, and the error had not been traced to a cell. The chain was traced in a scratch deck of the bench's chain part alone (the corner's models, the current netlists, the stand-in source at 3.873 GHz with the stage levels and edge of an earlier slow run of the bench, 130 to 220 input periods, internal nodes saved). It repeats the error exactly. The period after the ratio 19 load counted 21 ring edges instead of 19, and every other ratio counted right.

The error is in the toggle flip-flop of cell 2, not in cell 1 or in the modulus path. That flip-flop closes a loop within one ck2 period: ck2 rising, slave, output inverter and out2, the NOR that forms dout, then the master transmission gate and a_m1, which must settle before the master closes on the next rising edge. At slow, ck2 to out2 took 290 ps (median) of a ck2 period of 516 ps, and only 497 ps after a cell 1 swallow, because the ls_down delay follows the input pattern. In the failing period out2 fell 305 ps after ck2, a_m1 settled 21 ps before the master closed, and the flip-flop resolved 385 ps after the next edge. The edge after that sampled the old dout, so out2 stayed high for one more ck2 period and the count grew by two ring edges.

## 2. Fix of the toggle loop

The toggle flip-flop of cmos_div23 was made faster by its sizes alone. The modout and swallow flip-flops and the modulus latch keep their sizes, because their paths have a whole out period.

The following table gives the sizes that changed (W in um, L 0.13 um throughout).

| Device | Function | Before | After |
|---|---|---|---|
| Mk1p / Mk1n | ckb inverter | 1.6 / 0.8 | 2.4 / 1.2 |
| Mk2p / Mk2n | cki inverter | 1.6 / 0.8 | 2.4 / 1.2 |
| x1 | dout NOR | sg13g2_nor2_1 | sg13g2_nor2_2 |
| Ma1n / Ma1p | master transmission gate | 0.5 / 0.5 | 1 / 1 |
| Ma2p / Ma2n | master store | 1 / 0.5 | 2 / 1 |
| Ma3n / Ma3p | slave transmission gate | 0.5 / 0.5 | 1 / 1 |
| Ma4p / Ma4n | output drive | 2 / 1 | 3 / 1.5 |

Cells 3 and 4 take the same schematic, so the load on out2 and out3 grows by the larger clock inverter. This is included in every figure below.

## 3. div_clk pulse

div_clk was the modout of cell 2, which is high for one ck2 period, two ring periods or three during a cell 1 swallow. At fast and 6.218 GHz that is 322 ps plus the edge asymmetry, 346.3 ps against the row's 400 ps. The same pulse is the modulus of cell 1 through ls_up, and it must stay one ck2 period wide there, or cell 1 would swallow twice.

The modout of cell 2 (now mod2) still drives ls_up. div_clk is mod2 OR-ed with a copy of itself delayed by a kit delay cell (sg13g2_dlygate4sd2_1, then sg13g2_or2_2). The rising edge of div_clk follows mod2 by the OR gate alone, and the falling edge comes one delay later. The delay must stay shorter than the narrowest mod2 pulse at every corner, or div_clk would split into two pulses. The stretch holds no state, so the held start of bench loop needs no new node.

The following table gives the delay cells alone (scratch deck, sg13g2_buf_4 input, 0.5 ns pulse, OR gate with 15 fF, schematic), with the widening of the pulse that the OR gives.

| Cell | Corner | Rising delay | Falling delay | Widening |
|---|---|---|---|---|
| dlygate4sd1 | slow / tt / fast | 161 / 113 / 82 ps | 184 / 130 / 93 ps | 229 / 167 / 116 ps |
| dlygate4sd2 | slow / tt / fast | 232 / 165 / 121 ps | 260 / 185 / 134 ps | 306 / 224 / 158 ps |
| dlygate4sd3 | slow / tt / fast | 493 / 344 / 252 ps | 504 / 355 / 254 ps | not used |

dlygate4sd1 would give about 460 ps at fast, too close to the row. dlygate4sd3 delays its rising edge by 493 ps at slow, against a narrowest mod2 pulse of about 520 ps, so it would split the pulse. dlygate4sd2 was chosen.

The following table gives the stretch in the chain (scratch decks as in section 1 with the final netlists, 90 to 100 input periods at 1.1 times the top, schematic). The overlap is the time from the delayed copy's rising edge to the end of mod2, which must stay positive.

| Corner | Narrowest mod2 | Delayed copy rising after mod2 | Overlap, least | mod2 to div_clk rising |
|---|---|---|---|---|
| slow | 528 ps | 259 ps | 269 ps | 178 ps |
| tt | 442 ps | 183 ps | 259 ps | 126 ps |
| fast | 347 ps | 134 ps | 213 ps | 91 ps |

The OR gate moves the div_clk edge later by the last column. Bench model measures the chain's delay itself, but the first reference edge of bench loop's transistor run was set from the earlier chain.

The delay cell starts from zero in the bench (uic), so div_clk shows one short pulse while the supplies ramp (at 1.0 ns at slow and 0.9 ns at fast in the scratch decks), before the input clock starts. The post reads each part from the first input edge, and the counter is held in reset until 2 ns. The held start of bench loop has no such pulse.

## 4. Attempts

The following table gives the scratch runs of the chain at 1.1 times the ring top (scratch decks as in section 1, schematic). Slack is the time from the last a_m1 crossing of vdd/2 to the master closing (ckb falling) in cell 2.

| Run | Corner, input | Count | Slack min / median | ck2 to out2 median | div_clk pulse |
|---|---|---|---|---|---|
| Before | slow, 3.873 GHz | ratio 19 counted 21 | 21 / 186 ps | 290 ps | 523.5 to 532.0 ps |
| Toggle flip-flop resized, nor2_1 kept | slow, 3.873 GHz | 16 to 21 exact | 125 / 206 ps | 243 ps | 526.3 to 534.7 ps |
| As section 2, with the stretch | slow, 3.873 GHz | 16 to 21 exact | 162 / 208 ps | 247 ps | 918.7 to 936.1 ps |
| As section 2, with the stretch | fast, 6.218 GHz | 16 to 23 exact | 62 / 86 ps | 122 ps | 517.0 to 518.5 ps |

Two ways to widen the pulse were considered and not simulated. div_clk taken from the modout of cell 3 would be one out2 period wide, but it rises some ck2 periods earlier, so the ratio would change before cells 1 and 2 have sampled it. A flip-flop on ck2 that holds mod2 for one more period gives a width that follows the period, but it is a state outside the cells that bench loop's held start does not hold.

## 5. Sign-off runs

The following table gives the figures of `signoff sim signoff/loft.toml BENCH --corner C` with the sizes of section 2 and the stretch of section 3 (schematic). The margin is 0 ps where the chain counts at 1.1 times the top and not at 1.32 times it.

| Bench | Corner | Ring top | Test | Count errors | Errors at 1.32x | Margin | Round trip | div_clk pulse |
|---|---|---|---|---|---|---|---|---|
| divider | slow | 3.521 GHz | 3.873 GHz | 0 | 8 | 0 ps | 814.0 ps | 923.8 ps |
| divider | fast | 5.653 GHz | 6.218 GHz | 0 | 8 | 0 ps | 455.0 ps | 517.1 ps |
| divider | tt | 4.469 GHz | 4.916 GHz | 0 | 4 | 0 ps | 595.2 ps | 688.4 ps |
| divider_high | slow | 3.521 GHz | 3.873 GHz | 0 | 8 | 0 ps | 813.2 ps | 924.2 ps |
| divider_high | fast | 5.653 GHz | 6.218 GHz | 0 | 8 | 0 ps | 453.5 ps | 517.4 ps |
| divider_high | tt | 4.469 GHz | 4.916 GHz | 0 | 4 | 0 ps | 594.5 ps | 688.6 ps |

The shortest divider period at the test frequency is 16 input periods (4.13 ns at slow, 3.25 ns at tt, 2.57 ns at fast), so div_clk is high for 20 to 22 % of it. Each run cost 393 to 586 s of CPU, the longest being divider_high at fast. Bench loop, bench model, bench power and the gate bench were not run with these cells.
