# Ring rows across the corners: buffer current and top-band gain

## 1. Design

The three cml_buf cells (divider path, output path and the dummy on stage 3) each copy their bias input eight times into the tail (M1 2 um, M2 16 um). Their bias inputs are ib_buf, ib_obuf and ib_dum of the bias block, which come straight from the beta multiplier, so the tails follow its rise at 125 C and the row ring_buf_ma (1.3 mA at most) is missed at the slow corner. The ring core does not see that rise, because ring_ctrl mixes half of ib_ring with a VBE/R current of its own (design note "Ring drift over temperature and supply", section 2).

The top band's gain is the frequency change of band 0 between vctrl 0.8 V and vdd33 - 0.9 V over that span. Band 0's frequency differs by 1.62 times between the fast and slow corners, and the gain by 1.92 times, against the 1.75 that the row's window (200 to 350 MHz/V) allows. The converter in ring_ctrl adds to the spread, because its slope is set by the rppd resistor R2 (78 kOhm at tt), whose sheet resistance is 22 % higher at the slow corner (286 ohm/sq, wcs) than at the fast corner (234 ohm/sq, bcs).

## 2. Scratch runs

Every figure in this note comes from the schematic, in scratch decks run by `ngspice -b` (one process, num_threads 1) at the named corner. The decks hold the circuit of bench ring (every line of the deck above its control section, with the bias block, the buffer loads and outbuf) under the corner's models, temperature and supplies. The supply current is read by two operating points, with and without the buffers' bias shunted to ground, as bench ring does. The gain comes from two 20 ns runs of band 0 from the free operating point with the kick, at vctrl 0.8 V and vdd33 - 0.9 V, with the frequency read from 10 to 20 ns. Swing and the 20-80 % rise time are read on ckp (the divider-path buffer with the 38 fF load of cell 1) over the same window. These decks reproduce the bench on the committed cells, as the following table shows against bench ring with the band bleeds (design note "Top frequency of the ring", section 6).

| Figure | slow | tt | fast |
|---|---|---|---|
| buf_ma, scratch (bench) | 1.417 (1.417) | 1.250 (1.250) | 1.241 (1.241) |
| kvco_top_mhz_per_v, scratch (bench) | 209.3 (209.1) | 291.5 (291.6) | 400.8 (400.8) |
| band 0 at vdd33 - 0.9 V | 3.391 GHz | 4.322 GHz | 5.506 GHz |
| ckp swing at 0.8 V, rise time | 342 mV, 57.0 ps | 282 mV, 44.8 ps | 253 mV, 37.0 ps |

A temperature check at tt ran band 7 at vctrl 1.551 V (vmid) at -40, 27 and 125 C in 16 ns runs read from 8 to 16 ns. On the committed cells it gives 2.4132, 2.3956 and 2.3703 GHz, a spread of 1.791 %, which equals the temperature share of bench drift at tt.

## 3. Buffer current

Each attempt below was run at the slow corner with the transient, and at tt and fast with the operating point and, where given, the transient. In all three the buffers' bias came from PMOS copies of ring_ctrl's pbias (half of ib_ring) and vbe (VBE/R) gates, while the bias block's three buffer outputs were loaded by dummy diodes. The copies draw about 0.15 mA from vdd33 that bench ring counts in ring_ma, which then reaches 3.92 to 3.95 mA at fast against 3.8 mA. A kept version would have to put that branch in the bias block, with a VBE/R source of its own.

| Attempt | buf_ma slow, tt, fast | ckp swing at 0.8 V, slow, tt, fast | Rise time, slow, tt, fast |
|---|---|---|---|
| committed cells | 1.417, 1.250, 1.241 | 342, 282, 253 mV | 57.0, 44.8, 37.0 ps |
| 1. tail-sum mix of ring_ctrl (40 % beta multiplier, 60 % VBE/R), 52 uA at tt | 1.174, 1.292, 1.477 | 285 mV, not run, not run | 56.7 ps, not run, not run |
| 2. mix with about 85 % beta multiplier, nearly flat between slow and fast | 1.291, 1.209, 1.255 | 313, 273, 255 mV | 56.9, 44.8, 37.0 ps |
| 3. as 2, with load resistors 2.86 um long rather than 2.6 um | 1.291, 1.209, 1.255 | 334, 291, 271 mV | 58.4, 46.5, 38.7 ps |

Attempt 1 copies the mix that sets the ring's tail sum (17.4 um on pbias and 26.1 um on vbe for each buffer). The VBE/R part rises by 65 % from slow to fast, so the buffers draw 1.477 mA at fast, and the swing at slow falls by 17 %. It was withdrawn.

Attempt 2 takes 32.3 um on pbias and 6.25 um on vbe for each buffer, the share at which the current is nearly the same at slow and fast. The current then has its minimum at tt, so meeting 1.3 mA at slow takes 3.3 % off the tail at tt and 9 % at slow. The edge stays as it was, but the swing falls by 8.6 % at slow and 3.3 % at tt. It was withdrawn because the divider's cell 1 and outbuf would be driven with less swing at the corner where the divider chain already fails to count.

Attempt 3 keeps the current of attempt 2 and lengthens the rppd loads to restore the swing. The load resistance rises by about 7 %, not the 10 % of the length, because of the contacts. The slow swing comes back to within 2.3 %, but the rise time grows by 2.4 % at slow, 3.8 % at tt and 4.6 % at fast. It was withdrawn because the divider's input edge is slower at every corner.

The row stays at 1.417 mA at slow, the figure of bench ring on the committed cells.

## 4. Top-band gain

Each attempt below changes ring_ctrl only and was run at the slow and fast corners, and attempts 2b and 4 also at tt. The table gives the gain and band 0's frequency at vdd33 - 0.9 V.

| Attempt | Gain at slow | Gain at fast | Fast to slow | Band 0 top, slow and fast |
|---|---|---|---|---|
| committed cells | 209.3 MHz/V | 400.8 MHz/V | 1.92 | 3.391, 5.506 GHz |
| 1. tail sum from VBE/R alone (M24, M29, M34 42 um; M23, M28, M33 0.5 um) | 235.3 MHz/V | 376.3 MHz/V | 1.60 | 3.183, 5.664 GHz |
| 2. R2 as rhigh, 0.5 by 33 um | 170.5 MHz/V | 297.4 MHz/V | 1.74 | 3.329, 5.310 GHz |
| 2a. R2 as rhigh, 0.5 by 28 um | 199.0 MHz/V | 346.6 MHz/V | 1.74 | 3.375, 5.403 GHz |
| 2b. R2 as rhigh, 0.5 by 27.6 um | 201.7 MHz/V | 351.3 MHz/V | 1.74 | 3.379, 5.412 GHz |
| 3. R2 as rppd, 0.5 by 172 um | 183.9 MHz/V | 352.8 MHz/V | 1.92 | 3.351, 5.415 GHz |
| 4. R2 as rhigh, 0.5 by 28.2 um, tail sum 13 um on pbias and 26.7 um on vbe | 204.1 MHz/V | 344.3 MHz/V | 1.69 | 3.318, 5.399 GHz |

Attempt 1 makes the tail sum of the cross pairs a VBE/R current with the same rppd as the converter, so the resistor's corner spread cancels from the steering share, and VBE, which is lower at 125 C, raises the share's slope at slow. The gain ratio drops to 1.60, and a uniform scale would fit the window. The tail sum at fast rises by about 10 %, so ring_ma reaches 4.135 mA at fast against 3.8 mA, and band 0's top at slow falls by 6 % to 3.183 GHz. Scaling the tail down to hold ring_ma would slow the ring further at slow and tt. The tail sum's 40 % share of beta-multiplier current is also what balances the core's temperature drift. It was withdrawn.

Attempt 2 makes R2 of rhigh, whose negative temperature coefficient (about -2300 ppm/K) lowers the converter's resistance at 125 C and so partly cancels rppd's higher sheet resistance at the slow corner. The gain ratio drops to 1.74. At 28 um the gain misses the window by 1.0 MHz/V at slow, and at 27.6 um by 1.3 MHz/V at fast. With 27.6 um, tt gives 250.7 MHz/V with band 0 reaching 4.252 GHz (4.322 GHz on the committed cells). The temperature check at tt (band 7 at vmid) gives 2.3680, 2.3711 and 2.3859 GHz at -40, 27 and 125 C, a spread of 0.754 % against 1.791 % on the committed cells (0.716 % at 28 um), so the converter's falling resistance offsets part of the core's slow-down when hot.

A length near 27.8 um would put both corners inside the window, but only with 200 to 200.9 MHz/V at slow, because a ratio of 1.742 leaves 0.45 % of the window's 1.75. That is smaller than the scatter that rhigh's mismatch (5 % relative sigma of sheet resistance in the kit, against 1.5 % for rppd) puts directly on the gain, and the band's top at tt falls by 1.6 %. It was withdrawn. Attempt 4 adds a second step that narrows the ratio further.

Attempt 3 only scales the converter's slope. It brings fast to 352.8 MHz/V and slow to 183.9 MHz/V, so the ratio stays at 1.92. It shows that no single resistor value fits the window and was withdrawn.

Attempt 4 joins the rhigh converter with a smaller share of beta-multiplier current in the tail sum (M23, M28 and M33 13 um, M24, M29 and M34 26.7 um), sized so that the tail sum at fast stays where it was and ring_ma with it (3.770 mA at fast). The tail sum then falls by about 5 % at slow, which raises the steering share's slope there. Both corners fit the window in the scratch decks, with 2.0 % to spare at slow and 1.6 % at fast, and tt gives 248.2 MHz/V with band 0 reaching 4.220 GHz. The temperature check of band 7 at vmid gives the spreads below, against the temperature share of bench drift on the committed cells.

| Corner | Attempt 4, -40, 27 and 125 C | Spread | Committed cells |
|---|---|---|---|
| slow | 1.9628, 1.9441, 1.9180 GHz | 2.307 % | 1.582 % |
| tt | 2.3689, 2.3512, 2.3246 GHz | 1.884 % | 1.791 % |
| fast | 2.9337, 2.9237, 2.9044 GHz | 1.004 % | 1.799 % |

Bench drift was then run at the slow corner with attempt 4 in the schematic (`signoff sim signoff/loft.toml drift --corner slow`, with the post's batches held at two, 475 s of CPU). It gives span_left_pct 1.137 (2.121 on the committed cells), temperature_share_pct 2.338, supply_share_pct 1.390, drift_pct 2.390 and margin_pct -1.252 (1.468). With less beta-multiplier current the tail sum falls when hot, so the core slows at 125 C, and the span left after band selection is also smaller. The drift row fails at slow. The cells were put back and the attempt withdrawn. Bench drift was not run at tt and fast, nor bench ring at any corner, with this attempt.

The row stays at 400.8 MHz/V at fast (bench ring on the committed cells).

## 5. Not run

Bench ring was not run on any attempt, and bench drift only on gain attempt 4 at slow. No cell is changed by this note. The locked rows range_low, range_high and band_overlap and the bands other than 0 and 7 were not checked for any attempt, and the supply share of the drift was checked only for gain attempt 4 at slow. For the gain attempts 1, 2, 2a and 3 the tt corner was not run, and the divider and gate benches were not run with the buffer attempts.
