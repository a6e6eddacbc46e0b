# Ring drift over temperature and supply

## 1. Failure

After band selection the loop must hold lock at a fixed band while the die moves over -40 to 125 C and vdd33 over 3.135 to 3.465 V. With the first cut of ring_ctrl and the real bias block, band 7 at vctrl 1.551 V drifted 22 % over temperature at tt, against about 5 % of span left after the band search. Three causes add up:

- The bias block's output rises from 43 to 66 uA over -40 to 125 C, and ib_ring set both the ring's tail current and the steering current.
- The converter of ring_ctrl set its current by vdd33 - vctrl - |VGS| across a resistor, so a supply step or a threshold shift acted as a shift of vctrl.
- The ring core runs faster when hot at a fixed tail current. At a fixed share x of the tail current in the cross pair, band 7 at tt rose by 6.1 % from -40 to 125 C at x = 0.08 and by 3.9 % at x = 0.12, most of it above 27 C.

The split of the drift by cause is given in section 3.

## 2. Fix

The converter in ring_ctrl is now referred to ground. An NMOS follower (M12) drives a 78 kOhm rppd resistor to ground, with 5 uA from M13 that keeps it on at 0.8 V. Its current is subtracted from a reference (M16), and the difference is mirrored down by 5.8 into the cross-pair tails above a fixed floor (M18, M19). The sum of the two tails stays fixed, so the swing does not move with vctrl. The floor keeps x at about 0.06 or more when vctrl is above the usable range, because the ring weakens when hot at small x.

The reference of the steering current is a mix of two currents made inside ring_ctrl from ib_ring alone:

- half of ib_ring (M2, M3), which follows the beta multiplier and rises with temperature,
- VBE/R from Q1, M5 and R1 (32 kOhm), which falls with temperature. Q1 is the kit's npn13G2v (El 1.15 um), whose vce_max of 2.2 V lies above its VCE at every corner, and R1 is 60.2 um long to keep VBE/R at its lower VBE (design note "Safe operating area of ring_ctrl's Q1").

The mix (M7, M8 into M9) is 43 % of the first and 57 % of the second, 10 uA at 27 C, and nearly flat over temperature. It sets the reference, the follower's 5 uA and the floor. The tail sum takes 40 % from half of ib_ring and 60 % from VBE/R (M23, M24 and their copies), which is also nearly flat. No other output of the bias block is touched, so the pump reference ib_cp and the other blocks keep their currents and laws.

The share of the mix was set last, on the final ring_band. With the first-cut band switches the core's speed-up when hot was partly their rising on-resistance, which disconnects the band capacitors (see the notes on the band switches). A mix of 71 % beta-multiplier current balanced that core, but on the final ring_band it slowed band 7 by 9.1 % from -40 to 125 C at every corner, and 43 % brought the temperature share under 2 %.

## 3. Results

The drift was split on the first cut and on the final circuit at tt (band 7, vctrl 1.551 V, 16 ns runs measured from 8 to 16 ns, frequencies from -40 to 125 C and from 3.135 to 3.465 V). "Fixed currents" holds the tail and steering currents at their 27 C values, "ideal bias" feeds ring_ctrl from an ideal 50 uA, and "full" has the bias block. The signs give the direction from cold to hot and from low to high supply.

| Circuit | First cut, temperature | First cut, supply | Final, temperature | Final, supply |
|---|---|---|---|---|
| fixed currents (ring core) | +8.93 % | -1.85 % | -2.97 % | -0.68 % |
| ideal bias (core and ring_ctrl) | +7.07 % | -5.24 % | -3.13 % | -1.21 % |
| full (core, ring_ctrl and bias block) | +22.31 % | -4.87 % | -1.88 % | -1.18 % |

In the final circuit the bias block's rise, which reaches the ring only through the mix, takes back 1.3 % of the core's slow-down, ring_ctrl adds 0.5 % of supply share, and the core keeps 0.7 %. The whole drift at each corner, split into its temperature share (at the corner's own supply and vmid) and its supply share (at the corner's own temperature and vmid), is given by bench drift below.

Bench drift runs band 7 at vctrl 0.8 V, vmid (0.47 of the calibration supply) and vdd33 - 0.9 V at both supply limits and -40, 27 and 125 C, and the neighbouring bands at vmid. The margin takes every pair of conditions, calibrated at one and run at the other, with the lock point half a band step from vmid. The figures at each corner (`signoff sim signoff/loft.toml drift --corner CORNER`) are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| span_left_pct | 1.872 | 1.990 | 1.815 |
| step_pct (band 7 to its neighbours) | 7.027 | 6.952 | 7.057 |
| temperature_share_pct | 1.859 | 1.648 | 1.887 |
| supply_share_pct | 1.184 | 1.373 | 1.258 |
| drift_pct | 1.000 | 0.723 | 0.961 |
| margin_pct | 0.872 | 1.267 | 0.855 |
| wall time | 113 s | 66 s | 141 s |
| CPU time (ngspice and post) | 262 s | 187 s | 349 s |

The first cut, with ideal 50 uA bias currents and a margin judged at one supply, left 5.3 % of span against 14.5 % of drift (margin -9.2 % at tt). Note that the span left is smaller now, because the fine span of band 7 is 13 % rather than 16 % and its step to the neighbours is 7 %.

The table above judged band 7 alone. The top bands have the smallest overlap (31.6 % between bands 0 and 1 at tt and 27 % at the slow corner, against 46 % between bands 7 and 8 at tt), so their span left is smaller. Section 7 gives the bench that judges them too.

## 4. Top bands at the slow corner

At slow the loop runs 3.04 GHz (N = 24.3) in band 1, and bench model's temperature ramp at that ratio (lock at -40 C, then a ramp to 125 C) fails: vctrl moves from 1.698 to 2.597 V, past the usable range's top of 2.235 V. The drift depends strongly on the band. The table below gives each band's frequency at vctrl 1.584 V at -40 and 125 C, from scratch runs of bench model's ring deck at slow (11 ns from the operating point, read from 6.5 ns, schematic). "Fixed 57.7 uA" replaces the bias block's four ring outputs by ideal currents at their 125 C value, so only the core and ring_ctrl move.

| Band | Bias | -40 C | 125 C | Cold to hot | Period change |
|---|---|---|---|---|---|
| 1 | bias block | 3.2435 GHz | 3.0369 GHz | -6.37 % | +21.0 ps |
| 4 | bias block | 2.5051 GHz | 2.4333 GHz | -2.87 % | +11.8 ps |
| 7 | bias block | 2.0217 GHz | 1.9897 GHz | -1.58 % | +8.0 ps |
| 1 | fixed 57.7 uA | 3.2554 GHz | 3.0367 GHz | -6.72 % | +22.1 ps |
| 7 | fixed 57.7 uA | 2.0260 GHz | 1.9896 GHz | -1.80 % | +9.0 ps |

The bias block's outputs rise from 37.3 to 57.8 uA over the same range (operating point of the same deck), but they reach the ring only through the mix of section 2 and take back 0.35 % at band 1. The period grows by more in band 1 than in band 7, so the part of the period that does not scale with the band capacitors slows when hot, while the capacitors' own part speeds up, as the band switches' on-resistance rises. The mix was set to cancel band 7, where the two parts nearly balance. A band 1 span of about 10 % of its frequency (about 209 MHz/V over 1.435 V at slow) cannot hold 6.4 % from either end once the band search has centred the lock point.

## 5. Cause of the top-band drift

The cause was split in scratch decks that hold the circuit of bench drift (bias block, ring, buffer loads and outbuf) at the slow corner (ss, wcs passives and HBT, vdd33 = 3.135 V), with vctrl at 1.584 V. Each run is 12 ns from the free operating point with the kick, and the frequency is read from 6.6 ns (one `ngspice -b` process, num_threads 1, schematic). The following table gives the period of each band at -40 and 125 C.

| Band | -40 C | 125 C | Period change | Frequency change |
|---|---|---|---|---|
| 0 | 282.7 ps | 307.7 ps | +24.9 ps | -8.11 % |
| 1 | 309.0 ps | 329.9 ps | +21.0 ps | -6.36 % |
| 2 | 338.2 ps | 355.5 ps | +17.3 ps | -4.87 % |
| 4 | 399.8 ps | 411.6 ps | +11.8 ps | -2.87 % |
| 7 | 495.2 ps | 503.3 ps | +8.0 ps | -1.59 % |
| 15 | 769.8 ps | 780.4 ps | +10.6 ps | -1.36 % |

A straight line through bands 0 and 7 gives a period change of +47 ps minus 8 % of the period. The tail and steering currents do not cause it, because the mirror inputs of stage 1 move by 2 % or less (itune 5.18 to 5.16 uA, ifix 37.86 to 38.62 uA). To find the cause, each group of devices was held at -40 C inside a 125 C run (a device temperature offset of -165 K), and the change of period against the plain 125 C run was read. The following table gives the result.

| Devices held at -40 C | Band 0 | Band 1 | Band 7 |
|---|---|---|---|
| every HBT of the three stages | -23.3 ps | -26.4 ps | -40.3 ps |
| input pairs only | -24.0 ps | not run | -47.5 ps |
| cross pairs only | +0.7 ps | not run | +8.1 ps |
| band switches | -0.9 ps | +5.7 ps | +30.4 ps |
| HBTs of the three cml_buf loads | +0.4 ps | +0.6 ps | +1.4 ps |

The input pairs slow every band when hot, by 8.5 % of the period in band 0 and 10.4 % in band 7. The band switches take part of it back, because their on-resistance rises (the 4 um switch of bit 0 has 308 ohm at -40 C and 547 ohm at 125 C at ss) and partly disconnects the band capacitors. That gives 6.0 % of band 7's period, 1.7 % of band 1's and nothing in band 0, whose switches are all off. The cross pairs' weaker hysteresis when hot gives another 1.6 % in band 7. The buffers add little. The load resistors change by 1 % (rppd, 316 to 319 ohm at wcs) and were not held at -40 C on their own. The mix of ring_ctrl was set on band 7, where these parts nearly cancel, so the fastest bands keep most of the input pairs' slow-down.

The tail currents act on every band alike. At 125 C in band 1 and band 7, itune lowered by 20 % shortens the period by 3.7 % and 4.7 %, and ifix raised by 10 % shortens it by 3.2 % and 3.7 %. A current with a compensating temperature coefficient can therefore shift every band by about the same share, but it cannot remove the 4.8 % between band 1 and band 7 that the switches leave.

## 6. Attempts

Every attempt below ran in the scratch decks of section 5 at the slow corner, with the frequency change from -40 to 125 C at vctrl 1.584 V. None is committed, and the cells keep the design of section 2. The following table gives the figures against the committed cells.

| Attempt | Change | Band 0 | Band 1 | Band 4 | Band 7 |
|---|---|---|---|---|---|
| committed cells | none | -8.11 % | -6.36 % | -2.87 % | -1.59 % |
| 1 | C0 in series with rsil 2 um x 26 um (about 83 to 136 ohm) | stops at 125 C | stops at 125 C | not run | not read |
| 2 | band switches twice as wide (64, 32, 16 and 8 um) | -8.06 % | -7.19 % | not run | -4.74 % |
| 3 | each load rppd 2 um x 2.45 um in parallel with rhigh 1 um x 1 um | not run | -1.72 % | not run | +3.78 % |
| 4 | ring_ctrl mix of 31 % beta-multiplier current (M7 2.48 um, M8 5.52 um) | -5.86 % | -3.89 % | not run | +1.51 % |
| 5 | C0 in series with rsil 8 um x 15 um (12.7 to 21.0 ohm) | -6.78 % | -4.99 % | not run | -0.76 % |
| 6 | C0 in series with rsil 4 um x 15 um (25.4 to 41.8 ohm) | -4.78 % | -3.01 % | not run | +0.25 % |
| 7 | C0 in series with rsil 4 um x 20 um | not run | -1.34 % | not run | +0.98 % |
| 8 | as 6 with C0 10.4 um square (162 fF) | -3.12 % | -2.00 % | -0.37 % | -0.20 % |
| 9 | as 6 with C0 9.8 um square (144 fF) | -3.94 % | -2.51 % | -0.35 % | -0.02 % |

Attempt 1 decoupled too much of C0. Band 0 ran at 5.20 GHz at -40 C, and bands 0 and 1 stopped oscillating at 125 C within 12 ns. It was withdrawn.

Attempt 2 lowers the switches' on-resistance, so their share of the compensation falls and every band drifts by about 26 ps of period. The off switches' junction capacitance also slows band 0 at -40 C from 282.7 to 310.0 ps, about 9 % of the top band. It was withdrawn.

Attempts 3 and 4 shift every band alike, as section 5 predicts. Attempt 3 lowers the loads' resistance by about 6 % from -40 to 125 C (the rhigh share falls with temperature) and over-corrects band 7. It also moves the load with rhigh's wider corner spread (1020 to 1700 ohm/sq against 234 to 286 ohm/sq for rppd). Attempt 4 lowers the steering reference when hot (itune 5.32 to 4.73 uA). It belongs in ring_ctrl, which this work did not change, and leaves band 1 at -3.9 %. Both were withdrawn.

Attempts 5 to 9 put the fixed capacitor C0 of every ring_band in series with an rsil resistor, whose resistance rises by about 65 % from -40 to 125 C. C0 is then partly disconnected when hot, which shortens every band's period by about the same number of picoseconds, so the fastest bands gain the largest share. This is the band-dependent correction that the currents cannot give. Attempts 8 and 9 give the best balance. Bench drift at slow with attempt 8 in the cells (`signoff sim signoff/loft.toml drift --corner slow`, schematic) gives the following figures against the committed cells.

| Figure | Committed cells | Attempt 8 |
|---|---|---|
| band chosen at N = 24 and N = 25 | 1 and 0 | 0 and 0 |
| band 0 temperature share | 8.699 % | 3.182 % |
| band 0 margin | -7.725 % | -0.900 % |
| band 1 temperature share | 6.683 % | not judged |
| band 1 margin | -5.412 % | not judged |
| band 7 temperature share | 1.582 % | 0.193 % |
| band 7 margin | 1.468 % | 2.478 % |
| margin_pct (worst judged band) | -7.725 % | -0.900 % |

Attempt 8 was withdrawn because it moves the band plan. The larger C0 lowers band 0 at the top of the usable range at tt from 4.314 to 4.040 GHz, below the 4.15 GHz of the band plan, and the lossy C0 raises the top band's gain from 290 to 327 MHz/V at tt and from 396 to 418 MHz/V at fast (scratch decks of the same circuit at tt and fast, band 0 at 0.8 V and vdd33 - 0.9 V, 8 ns runs read from 4.4 ns, schematic). The gain at fast is already above its 350 MHz/V row. At slow the overlap of bands 0 and 1 rises from 27.5 to 36.0 % and the gain from 209 to 263 MHz/V. Attempt 6 keeps C0 and so raises band 0 at slow by 10.5 % at 125 C, which the divider benches would have to follow at 1.1 times the ring's top.

Attempt 9 sits between attempts 6 and 8. Band 0 at the top of the usable range at tt is 4.352 GHz (4.314 GHz on the committed cells), and band 0 at slow and 125 C runs 2.7 % faster than on the committed cells at vctrl 1.584 V. The top band's gain at tt rises from 290 to 344 MHz/V, close to its 350 MHz/V row, and the gain at fast would rise further above that row. Bench ring at slow with attempt 9 in the cells (`signoff sim signoff/loft.toml ring --corner slow`, schematic) gives the figures below against the slow column of the project's README, which came from the same bench on the committed cells.

| Figure | Committed cells | Attempt 9 |
|---|---|---|
| fmin_ghz | 1.201 | 1.175 |
| fmax_ghz | 3.390 | 3.528 |
| overlap_pct | 27.3 | 32.69 |
| kvco_top_mhz_per_v | 209.1 | 273.9 |
| linearity_pct | 8.9 | 9.858 |
| runs_full_range, swing_min_mv | 1, not listed | 1, 547.5 |
| ring_ma, buf_ma | 2.99, 1.42 | 2.987, 1.417 |

Every band keeps full swing at slow, and the linearity comes within 0.15 % of its 10 % row. The top of the usable range rises by 4.1 %. If the ring's top at vdd33 rises by the same share, the divider benches at slow, which drive the chain at 1.1 times that top, would have to count at about 4.03 GHz rather than 3.87 GHz. That is an estimate, and the divider benches were not run. Bench ring at fast with attempt 9 (`signoff sim signoff/loft.toml ring --corner fast`, schematic) keeps full swing in every band (swing_min_mv 473.7), with fmin_ghz 1.729, fmax_ghz 5.441, overlap_pct 43.1 and linearity_pct 7.356, but the top band's gain rises to 447.2 MHz/V against 400.8 MHz/V on the committed cells and its 350 MHz/V row. Attempt 9 was withdrawn for that reason.

Bench drift at slow with attempt 9 in the cells (`signoff sim signoff/loft.toml drift --corner slow`, schematic) gives the figures below.

| Figure | Committed cells | Attempt 9 |
|---|---|---|
| band chosen at N = 24 and N = 25 | 1 and 0 | 1 and 1 |
| band 1 temperature share | 6.683 % | 2.545 % |
| band 1 margin | -5.412 % | -0.432 % |
| band 7 temperature share | 1.582 % | 0.137 % |
| band 7 margin | 1.468 % | 2.263 % |
| margin_pct (worst judged band) | -7.725 % | -0.432 % |

The best figure of bench drift is that of attempt 9 (margin -0.432 % at slow, band 1). Bench ring was not run at tt for either attempt, nor at slow or fast for attempt 8, and bench drift was not run at tt or fast for either. Bench model, whose temperature ramp judges the loop, was not run. The top band's gain at fast is the row that a lossy C0 makes worse, so a fix of this kind needs the gain at fast lowered in ring_ctrl at the same time.

## 7. Bench drift on the loop's bands

Bench drift now judges every band that the loop keeps at N = 24 and 25, besides band 7. It runs every band at vmid at the corner's own temperature and supply, takes for each ratio the band whose frequency lies nearest N f_ref (as the band search with its neighbour check ends), and runs the same grid for that band as for band 7 (three vctrl points, both supply limits, three temperatures, and the neighbours at vmid). margin_pct is now the smallest margin of the judged bands, and each band's margin, drift and temperature share are printed as bandB_margin_pct, bandB_drift_pct and bandB_temperature_share_pct, with the chosen bands as band_n24 and band_n25. Band 7's own figures keep their names. The figures on the committed cells are listed below.

| Figure | slow |
|---|---|
| band_n24, band_n25 | 1, 0 |
| band 7 margin | 1.468 % |
| band 1 margin, drift, temperature share | -5.412, 6.225, 6.683 % |
| band 0 margin, drift, temperature share | -7.725, 8.465, 8.699 % |
| margin_pct | -7.725 % |
| wall time, CPU time | 13.2 min, 30.6 min |

These come from `signoff sim signoff/loft.toml drift --corner slow` on the schematic, on a machine with a load average of about 25 on its eight cores. The bench was not run at tt or fast with the new plan. The row drift_margin_pct is missed at slow now that the top bands are judged, which is the failure that the temperature ramp of bench model shows.

Note that even with no temperature drift the top bands leave little room at slow. Band 0 and band 1 keep a span left of 0.74 and 0.81 % there, against 2.12 % for band 7, because their step to the neighbours is nearly their whole fine span. The supply share alone (1.3 to 1.4 % for band 7) exceeds that. A top-band margin above zero at slow needs a wider fine span or a smaller step at the top of the band plan as well as the temperature correction.
