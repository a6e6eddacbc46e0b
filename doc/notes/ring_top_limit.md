# Top frequency of the ring

## 1. Design

The ring's top frequency is bounded inside ring_ctrl by the floor of the steering current. The converter's sense current rises with vctrl until it equals the 27 uA reference (M16). From there the reference diode M17 carries no current, and each cross-pair tail keeps only the floor (M19, M22, M27, M32), so the share x of the tail current in the cross pair stops falling. A scratch DC sweep of ring_ctrl's schematic alone at each corner, fed by the bias block and loaded by diodes of the stage's size, gives the shares below.

| Corner | x at 0.8 V | x at vdd33 - 0.9 V | x above the limit | Limit starts at |
|---|---|---|---|---|
| tt | 0.150 | 0.089 | 0.069 | 2.95 V |
| slow | 0.145 | 0.095 | 0.067 | 3.05 V |
| fast | 0.154 | 0.086 | 0.071 | 3.00 V |

The limit starts 0.43 to 0.82 V above the top of the usable range, so nothing inside that range depends on it, and it leaves the filter and the pump untouched. The following table gives scratch transient runs of band 0 in the circuit of bench ring (bias block, buffer loads, outbuf on the output buffer), from its free operating point with the kick, 16 ns runs read over their second half. These runs used the ring_band without the bleeds of section 3.

| Corner | vdd33 - 0.9 V | Between | vdd33 | Rise above the usable range |
|---|---|---|---|---|
| tt | 4.333 GHz | 4.453 GHz at 2.8 V | 4.492 GHz | 3.7 % |
| slow | 3.392 GHz | 3.537 GHz at 2.9 V | 3.561 GHz | 5.0 % |
| fast | 5.523 GHz | 5.620 GHz at 2.8 V | 5.682 GHz | 2.9 % |

So the ring's top at fast is 5.68 GHz, and 1.1 times it (6.25 GHz) lies inside the 6.5 GHz that the drawn 2/3 cell must reach. No change to ring_ctrl was needed.

## 2. Failure: the benches read a start-up state

Benches gate, divider and divider_high read the ring's top from rest, 46 to 50 ns after a 1 ns supply ramp, and found 5.24, 4.67 and 6.57 GHz (tt, slow, fast). Two states that the ring does not keep were read there.

First, ring_ctrl's reference had not settled. The mix node charges the gates of M9, M10, M13 and M16 (about 330 um2 of thick oxide) from 10 uA, which takes about 100 ns (120 ns at the slow corner). At 48 ns at tt the mix node was at 0.642 V against 0.682 V settled and the tune node at 0.494 V against 0.770 V, so hardly any current reached the cross pairs and the ring ran with x near 0.

Second, the band bank's off switches left their capacitor nodes floating. The supply ramp coupled them through the MIM capacitors to 2.85 to 2.96 V, where the off switches' drain junctions are reverse biased and add less capacitance. From the free operating point the same nodes sit at 0 V. With the same circuit (ideal 50 uA bias currents, no outbuf load, band 0, vctrl at vdd33) the ring from rest settled at 4.635, 3.636 and 5.882 GHz, and from its operating point it ran at 4.469, 3.514 and 5.644 GHz. Both states are stable in the simulator, and on silicon the floating nodes would drift between them by leakage, so band 0's frequency depended on its history by 3.5 to 4.2 %.

The following table gives the frequency from rest in 4 ns windows ending at the time shown, from 200 ns scratch runs of that circuit without the bleeds.

| Corner | 50 ns | 70 ns | 90 ns | 110 ns | 130 ns | 190 ns |
|---|---|---|---|---|---|---|
| tt | 5.231 GHz | 4.765 GHz | 4.645 GHz | 4.636 GHz | 4.635 GHz | 4.635 GHz |
| slow | 4.552 GHz | 3.918 GHz | 3.681 GHz | 3.643 GHz | 3.638 GHz | 3.636 GHz |
| fast | 6.500 GHz | 5.920 GHz | 5.884 GHz | 5.882 GHz | 5.882 GHz | 5.882 GHz |

## 3. Fix

Every capacitor node of ring_band now has a 50 kOhm rhigh bleed to vss, so an off switch's node sits at 0 V whatever came before. The bleed is rhigh rather than rppd because its parasitic capacitance is about a fifth, and 50 kOhm is over 50 times the impedance of the 8x node's off-state junction at 5 GHz while its time constant with the 8x capacitor stays near 12 ns. With the bleeds, band 0 at tt in the circuit of bench ring runs at 3.857, 4.323 and 4.481 GHz at vctrl 0.8 V, 2.4 V and 3.3 V, 0.23 % below the same runs without them.

Bench gate now reads the ring's top after 136 ns of a 140 ns run from rest. With the bleeds the run from rest settles on the operating-point state within 0.03 % by then at every corner (4.466, 3.522 and 5.640 GHz in 200 ns scratch runs of the same circuit).

## 4. Output chain at the settled top

The settled ring swings less than the start-up state, 142 mV single-ended at the slow corner (3.072 to 2.930 V, a 61 ps 20-80 % edge) and 177 mV at tt, so the stand-ins of bench gate now drive cml_buf more gently than before. With the committed outbuf and gate, bench gate at tt gave min_pulse_pct 35.05, duty_pct 50.91, stuck_low_ok 1 and outbuf_duty_pct 49.95, and at the slow corner it gave no figure. There outbuf's output ckb at 3.52 GHz swung only from 0.016 to 0.863 V (vdd 1.14 V), because cn alone drove the 6/3 um output driver while cp drove nothing, and even chain A at 3.2 GHz peaked at 0.798 V on clk_out.

outbuf now has the balanced driver stage that an earlier change tried (design review C8): a 3/1.5 um inverter behind each output of the cross-coupled pair, the 5.5/3 um driver on the P side and a dummy of it on the N side. Its second stage is 6/3 um rather than 4/2 um, so that the cross pair gets full swing at 3.5 GHz at the slow corner. In the gate, the NAND's devices are 3.75 um (N from 3 um, P from 4.5 um) and MPA is 3.5 um rather than 4 um, which brings clk_out's duty cycle at 3.2 GHz back to the middle of its window. C8 was withdrawn because the start-up bench stopped at fast with that outbuf. With this one, `signoff sim signoff/loft.toml startup --corner fast` runs every case to the end (lv_gate_max_v 1.26 V, filter_hold_mv 0.169, 302 s of CPU). The start-up bench was not run again at tt and slow.

The variants were compared in a scratch deck of bench gate's two chains alone (stand-ins with the levels and edges of bench gate's ring run, chain A at 3.2 GHz enabled at 6 ns, chain B at the ring top with enable low, 20 ns judged after 12 ns). Each variant and its figures at the slow corner are listed below.

| Variant | clk_out duty, 3.2 GHz | ckb duty, 3.52 GHz | Result |
|---|---|---|---|
| committed outbuf and gate | no full swing | no full swing | withdrawn |
| third inverters 3/1.5 um, driver 5.5/3 um on the P side | 49.9 % | 59.6 % | ckb falls only to 0.11 V |
| as above, driver 4.5/3 um | 35.5 % | 53.1 % | clk_out peaks at 1.05 V |
| third inverters 4/2 um, driver 8/4.4 um | 59.3 % | no full swing | cross pair swings 0.23 to 0.96 V |
| 5.5/3 um driver, second stage 6/3 um | 39.0 % | 47.3 % | clk_out duty out of its window |
| as above, NAND devices 4.5 um (N) | 56.6 % | 47.3 % | |
| as above, NAND devices 3.75 um (N and P) | 57.6 % | 47.6 % | |
| as above, MPA 3 um | 44.9 % | 47.6 % | |
| as above, MPA 3.5 um (final) | 52.4 % | 47.6 % | 52.6 and 48.0 % at tt, 51.8 and 48.4 % at fast |

The fast column of the last row used an estimated stand-in (5.64 GHz, 60 and 260 mV below vdd33, 75 ps edge) before bench gate had run there.

## 5. Results

The following table gives bench gate with the final cells (`signoff sim signoff/loft.toml gate --corner C`).

| Corner | Ring top | min_pulse_pct | duty_pct | stuck_low_ok | outbuf_duty_pct | CPU time |
|---|---|---|---|---|---|---|
| slow | 3.524 GHz | 46.15 | 52.20 | 1 | 47.32 | 556 s |
| tt | 4.469 GHz | 0 | 52.63 | 1 | 47.90 | 668 s |
| slow | 3.524 GHz | 46.15 | 52.20 | 1 | 47.32 | 556 s |
| fast | 5.647 GHz | 45.21 | 51.81 | 1 | 48.38 | 757 s |

The duty cycles and the stuck-low check now hold at every corner, and the shortest pulse holds at slow and fast. At tt one runt of 0.40 V remains at 31.88 ns, the first pulse of the last enable burst, which lasts 1.86 ns against an enable latency of 1.92 ns. This is the hazard that the note on the output chain at the ring top left open, and it does not depend on the ring's top, because chain A runs at 3.2 GHz.

A third synchroniser flop (sync2 into a third sg13g2_dfrbp_1 ahead of the latch) was tried against it, on the reading that a late sync2 reached the latch as it closed. Bench gate at tt then gave min_pulse_pct 32.78, with the first pulse of another burst cut short (28.12 ns, the burst that follows the 8.9 ns idle time, where hold_n is released together with en), and duty_pct 52.58, outbuf_duty_pct 47.53 and stuck_low_ok 1 (744 s of CPU). The short pulse moved with the enable's phase rather than going away, so the cause is not a late sync2 alone, and the change was withdrawn. The row stays open.

## 6. Ring rows with the bleeds

The following table gives bench ring with the bleeds. The slow column comes from `signoff sim signoff/loft.toml ring --corner slow`. The bench's post was run with one ngspice batch rather than three, and at tt that run stopped at the bench's 30-minute limit after bands 0 to 13. Bands 14 and 15 were then run by the bench's own run plan in the same folder and the post's figures computed from all 112 runs. At fast only bands 0, 1 and 15 were run, so no overlap over all bands is given there.

| Figure | tt | slow | fast |
|---|---|---|---|
| fmin_ghz, fmax_ghz | 1.448, 4.322 | 1.201, 3.390 | 1.777, 5.506 |
| overlap_pct | 32.5 | 27.3 | 40.4 (bands 0 and 1) |
| kvco_top_mhz_per_v, kvco_bottom_mhz_per_v | 291.6, 135.4 | 209.1, 107.7 | 400.8, 177.9 |
| linearity_pct | 7.17 | 8.93 | 7.0 (bands 0, 1 and 15) |
| runs_full_range, swing_min_mv | 1, 534.6 | 1, 628.1 | 1 (bands 0, 1 and 15) |
| ring_ma, buf_ma, vctrl_cin_ff | 3.289, 1.250, 21.95 | 2.987, 1.417, 22.24 | 3.769, 1.241, 21.84 |

Before the bleeds the sign-off run gave fmax_ghz 4.332, 3.390 and 5.521 GHz and overlap_pct 31.6, 27.0 and 39.5. Bench drift (`signoff sim signoff/loft.toml drift --corner C`, one ngspice batch) gives the figures below.

| Figure | tt | slow | fast |
|---|---|---|---|
| span_left_pct, step_pct | 1.985, 6.779 | 2.121, 6.675 | 1.926, 6.808 |
| temperature_share_pct, supply_share_pct | 1.791, 1.178 | 1.582, 1.362 | 1.799, 1.253 |
| drift_pct, margin_pct | 0.925, 1.061 | 0.653, 1.468 | 0.867, 1.060 |
| CPU time | 546 s | 205 s | 618 s |

## 7. Open rows of the ring

The top band's gain stays at 400.8 MHz/V at fast against 350, with 209.1 MHz/V at slow against 200. The fast to slow ratio (1.92) is wider than the row's window (1.75), because the band's frequency alone differs by 1.62 times between the two corners and the converter's slope (0.038 per volt of x at tt) barely moves. The buffers draw 1.417 mA at slow against 1.3 mA, because their tails mirror the beta multiplier's output, which rises to 57.8 uA at 125 C. Neither row was attempted in this work.

## 8. Not run

The divider benches still read the ring's top 46 to 50 ns from rest and were not changed or run. Bench ring at fast was run for bands 0, 1 and 15 only. Bench startup was run again at fast only, and bench gate with the third synchroniser flop at tt only.

## 9. Read from the operating point

The benches gate, divider and divider_high now share one ring-top block. The ring runs alone from its free operating point, a 1 V edge through 2 fF starts it, and eight periods are read after 10 ns. The chain of each bench then starts from zero in the same ngspice process with the ring taken out of the circuit (a parameter, alterparam and reset), so that neither run carries the other's devices. The read agrees with the 136 ns read from rest within 0.14 %, and the swing has settled after 8 ns at every corner.

Trapezoidal integration makes the ring run slow by about the square of the step, so the block limits the step to 3 ps. The following table gives scratch runs of the ring alone from its operating point (schematic).

| Step limit | tt | slow | fast |
|---|---|---|---|
| 6.5 ps | 4.4585 GHz | 3.5161 GHz | 5.6281 GHz |
| 4.5 ps | 4.4649 GHz | | |
| 3 ps | 4.4687 GHz | | 5.6526 GHz |

The benches give the figures below (schematic), against the 136 ns read of the same commands before the change.

| Command | Ring top | Before | CPU time | Before |
|---|---|---|---|---|
| `signoff sim signoff/loft.toml gate --corner tt` | 4.4687 GHz | 4.469 GHz | 180 s | 668 s |
| `signoff sim signoff/loft.toml gate --corner slow` | 3.5208 GHz | 3.524 GHz | 135 s | 556 s |
| `signoff sim signoff/loft.toml divider --corner tt` | 4.4687 GHz | 4.4693 GHz | 452 s | about 25 min |
| `signoff sim signoff/loft.toml divider --corner fast` | 5.6526 GHz | 5.6449 GHz | 594 s | about 31 min |
| `signoff sim signoff/loft.toml divider --corner slow` | 3.5208 GHz | | 422 s | |
| `signoff sim signoff/loft.toml divider_high --corner tt` | 4.4687 GHz | | 590 s | |
| `signoff sim signoff/loft.toml divider_high --corner slow` | 3.5208 GHz | 3.5242 GHz | 540 s | about 23 min |

The earlier CPU times of bench gate are those of section 5, on an earlier outbuf and gate. At slow, bench gate's min_pulse_pct moved from 45.48 to 46.18 with the new read. A scratch run of the new deck with the old stand-in (3.524 GHz, levels and edge of the 136 ns read) gave 45.48 again, and one with the old levels and edge but chain B at 3.5208 GHz gave 46.18. Chain B has no electrical path to chain A, so the shortest pulse of chain A moves by about 2 ps with the time steps that chain B's edges set, and the figure carries that much numerical noise at this step limit.

At slow the chain counts at its limit, so its count follows the test frequency closely. Bench divider_high at slow gave count_errors 0 and roundtrip_margin_ps 0 with the new read (3.8729 GHz), against 2 and -51.6 ps with the old one (3.8767 GHz). A scratch run of the new deck with the old stand-in gave 2 and -51.6 ps again, and every other figure of that run equals the old one, so the chain run itself is unchanged. Bench divider at slow miscounts ratio 19 with the new read (count_errors 1, roundtrip_margin_ps -51.6 ps). The ring alone from its operating point at slow reads 3.5208, 3.5215 and 3.5218 GHz at step limits of 3, 2 and 1.5 ps, so the settled top is near 3.522 GHz and the 136 ns read (3.5242 GHz) was still 0.06 % fast. A scratch run of bench divider_high's deck with the stand-in of the 1.5 ps read (3.8740 GHz) also counted exactly, so no step limit brings the old count back.

The first run of bench divider at slow stopped in its post, because a div_clk edge fell after the last input edge of the first part, in the period before the change of frequency. The post now leaves such an edge out, as the end of the second part already did.

Bench gate and bench divider_high were not run at fast. Bench divider at slow has no earlier run on the current cells to compare with.
