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
- VBE/R from Q1, M5 and R1 (32 kOhm), which falls with temperature.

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

Only band 7 is judged. The top bands have the smallest overlap (31.6 % between bands 0 and 1 at tt and 27 % at the slow corner, against 46 % between bands 7 and 8 at tt), so their span left is smaller and their margin has not been measured.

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

No fix has been tried yet. Bench drift judges band 7 alone, so its margin does not show this.
