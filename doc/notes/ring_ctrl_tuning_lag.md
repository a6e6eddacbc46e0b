# Phase lag of the ring_ctrl tuning path

## 1. Failure

The loop model and the settling run take the ring as a static gain, but ring_ctrl passes vctrl to the stage tails through a follower, two PMOS mirrors and the tail diodes of each stage. A scratch AC run of bench ring's circuit (band 7, vctrl 1.55 V, ring at its rest operating point, schematic) measured the lag from the vctrl node to the gate of each stage's cross-pair tail (itune) and input tail (ifix). With the first cut the lag at 2 MHz was 8.9 degrees at tt, 11.1 at slow and 7.3 at fast on itune, and 9.5, 11.9 and 7.9 on ifix. The -3 dB point was 20.0, 15.9 and 24.4 MHz. The project's design review puts the loop's phase margin at slow near 48 degrees with this lag, under the 50 of the specification.

The lag builds up node by node. The table below gives the lag added by each node at 2 MHz at tt, read from the phase of its voltage in the same run, and the pole that the increment implies.

| Node | Set by | Lag added | Pole |
|---|---|---|---|
| sense | diode M14 with the gates of M14 and M15, 2 x 40 um2 | 1.3 deg | 89 MHz |
| steer | diode M17 with five mirror gates and the drain of M16 | 4.0 deg | 29 MHz |
| itune in each stage | the stage's own 2 um diode with its 40 um tail gate | 3.6 deg | 32 MHz |
| tune | diode M20 with the gates of M25, M30 and M35 | 3.1 deg | 37 MHz |
| ifix in each stage | the stage's own diode, after tune | 1.1 deg | 100 MHz |

No single pole sets the lag, and the itune node of ring_stage, which ring_ctrl feeds with a few microamperes, is as slow as the worst node of ring_ctrl itself.

## 2. Fix

A cap_cmim of 10 um by 10 um (about 150 fF) is placed across the converter resistor R2 (78 kOhm). The sense current then leads vctrl with a zero near 14 MHz, which offsets the lag of the mirror and tail nodes at the loop's frequencies. The capacitor carries no DC current, so the operating point and every static figure of the ring are unchanged. ring_stage is unchanged too.

## 3. Attempts

Every attempt below changed a scratch copy of the ring_ctrl netlist and reran the AC deck at each corner (band 7, vctrl 1.55 V, schematic). The lags are given at 2.5 MHz on itune and on ifix, each as tt / slow / fast. The -3 dB point is that of itune. "DC" is the change of the low-frequency gain from vctrl to the itune node and of the supply current at tt.

| Attempt | itune lag | ifix lag | -3 dB point | DC | Kept |
|---|---|---|---|---|---|
| first cut | 11.1 / 13.8 / 9.1 deg | 11.9 / 14.9 / 9.8 deg | 20 / 16 / 24 MHz | | |
| steer mirror at 1 um (M17 10 um, outputs 1.725 um) | 9.1 / 11.4 / 7.5 deg | 10.0 / 12.5 / 8.2 deg | 22 / 17 / 26 MHz | gain +2.4 %, because the outputs see about 2.5 V from source to drain against 0.96 V on the diode, and the shorter channel copies that difference | no, gain moves and the lag stays far from 3 deg |
| sense mirror at 1 um (M14, M15 10 um) | 8.9 / 11.1 / 7.3 deg | 9.7 / 12.1 / 8.0 deg | 20 / 16 / 24 MHz | itune within 0.18 % in a DC sweep | no, see below |
| both mirrors at 1 um | 6.9 / 8.7 / 5.7 deg | 7.8 / 9.7 / 6.4 deg | 22 / 18 / 27 MHz | gain +2.1 % | no, as the steer mirror |
| both mirrors and the tune diodes (M20, M25, M30, M35 2 um by 1 um) | 6.9 / 8.7 / 5.7 deg | 6.1 / 7.7 / 5.1 deg | 22 / 18 / 27 MHz | gain +2.1 %, supply -5.7 uA, because the tune copies sit at different drain voltages | no |
| as above with M16 at 43.2 um by 1 um | 6.8 / 8.9 / 5.4 deg | 5.7 / 7.4 / 4.6 deg | 25 / 20 / 31 MHz | gain +14 %, the reference no longer matches the mix diode M9 | no |
| sense mirror at 1 um, a second 2 um diode on each itune output and twice the itune current | 8.3 / 10.3 / 6.9 deg | 10.4 / 13.0 / 8.6 deg | 20 / 17 / 25 MHz | supply +10.4 uA | no, the wider outputs slow the steer node and the tail node gains little |
| both mirrors at 1 um with the second diode | 5.9 / 7.3 / 4.9 deg | 8.0 / 9.9 / 6.6 deg | 26 / 22 / 30 MHz | gain +0.8 %, supply +8.1 uA | no |
| cap_cmim across R2 alone, 9.5 um square | 2.5 / 3.4 / 2.2 deg | 3.3 / 4.4 / 2.9 deg | 93 / 69 / 118 MHz | none | no, 4.4 deg on ifix at slow |
| cap_cmim across R2 alone, 10 um square | 1.6 / 2.3 / 1.5 deg | 2.4 / 3.3 / 2.2 deg | 100 / 74 / 126 MHz | none | yes |
| sense mirror at 1 um and cap_cmim 8 um square | 2.8 / 3.6 / 2.4 deg | 3.6 / 4.6 / 3.1 deg | 135 / 98 / 172 MHz | as the sense mirror | no, 4.6 deg on ifix at slow |
| sense mirror at 1 um and cap_cmim 8.5 um square | 2.0 / 2.6 / 1.8 deg | 2.8 / 3.7 / 2.5 deg | 146 / 107 / 186 MHz | as the sense mirror | no, see below |
| sense mirror at 1 um and cap_cmim 9 um square | 1.2 / 1.6 / 1.1 deg | 2.0 / 2.7 / 1.8 deg | 155 / 114 / 198 MHz | as the sense mirror | no, up to 3.1 dB of gain peaking |

The sense mirror at 1 um with the 8.5 um capacitor was tried first on the block benches. The two devices carry the same current at nearly the same drain voltage, so a scratch DC sweep of ring_ctrl (fed by the bias block, loaded by diodes of the stage's size, vctrl 0 to 3.3 V at -40, 27 and 125 C and vdd33 of 3.135, 3.3 and 3.465 V, every corner) moved itune by at most 0.18 % and the supply current by at most 0.24 uA. Bench ring still moved, as the table below shows (schematic).

| Figure | Command | Capacitor alone (kept) | Sense mirror at 1 um and 8.5 um capacitor |
|---|---|---|---|
| kvco_top_mhz_per_v | `signoff sim signoff/loft.toml ring --corner tt` | 291.3 | 290.7 |
| overlap_pct | as above | 32.44 | 32.31 |
| linearity_pct | as above | 7.121 | 6.929 |
| kvco_top_mhz_per_v | `signoff sim signoff/loft.toml ring --corner slow` | 209.2 | 208.8 |
| overlap_pct | as above | 27.35 | 27.2 |
| linearity_pct | as above | 8.573 | 8.339 |
| margin_pct | `signoff sim signoff/loft.toml drift --corner slow` | 1.468 | 1.463 |
| margin_pct | `signoff sim signoff/loft.toml drift --corner fast` | 1.074 | 1.068 |

The top band's gain fell by 0.6 MHz/V at tt and by 0.4 MHz/V at slow, toward the row's 200 MHz/V, and the drift margin fell by 0.005 to 0.006 %. The linearity improved slightly, but the pair was withdrawn for the capacitor alone, which leaves every DC figure as it was.

The lag of the nodes themselves changes with vctrl, because the steering current falls as vctrl rises. At the bottom of the usable range the sink M13 runs near triode and shunts R2, which moves the zero up. The table below gives the lag at 2.5 MHz on ifix, the worse of the two outputs, at both ends of the usable range (same deck, tt / slow / fast).

| Circuit | vctrl 0.8 V | vctrl 2.2 V |
|---|---|---|
| first cut | 13.7 / 16.5 / 11.4 deg | 13.3 / 16.5 / 10.9 deg |
| cap_cmim 10 um square alone (kept) | 8.4 / 9.5 / 6.6 deg | 3.7 / 4.7 / 3.1 deg |
| sense mirror at 1 um and cap_cmim 8.5 um square | 6.5 / 7.3 / 5.1 deg | 4.5 / 5.6 / 3.7 deg |

## 4. Results

The lag of the kept circuit, from the AC deck at 1.55 V with the netlist of the committed schematic, is given below (schematic). The tune node of ring_ctrl, which drives the ifix copies, is listed too.

| Figure | tt | slow | fast |
|---|---|---|---|
| itune lag at 2 MHz | 1.28 deg | 1.80 deg | 1.18 deg |
| itune lag at 2.5 MHz | 1.62 deg | 2.28 deg | 1.48 deg |
| ifix lag at 2.5 MHz | 2.44 deg | 3.29 deg | 2.19 deg |
| tune node lag at 2 MHz (first cut) | 0.82 deg (8.40) | 1.13 deg (10.42) | 0.86 deg (6.97) |
| -3 dB point on itune | 100 MHz | 74 MHz | 126 MHz |
| largest gain above the DC gain | 2.4 dB | 2.1 dB | 2.4 dB |
| gain at 125 MHz against DC (first cut) | -5.6 dB (-21.9) | -9.7 dB (-25.9) | -2.9 dB (-18.5) |
| input capacitance at 10 MHz (first cut) | 22.3 fF (22.1) | 22.7 fF (22.4) | 22.1 fF (22.0) |

The block benches were rerun on the kept circuit. The table below gives their figures (schematic). The first cut was not rerun here. Because the capacitor carries no DC current, only the transient runs of these benches can see it.

| Figure | Command | Kept circuit |
|---|---|---|
| fmin_ghz, fmax_ghz | `signoff sim signoff/loft.toml ring --corner tt` | 1.447, 4.319 GHz |
| overlap_pct | as above | 32.44 |
| kvco_top_mhz_per_v, kvco_bottom_mhz_per_v | as above | 291.3, 135.2 |
| linearity_pct | as above | 7.121 |
| ring_ma, buf_ma | as above | 3.2893, 1.2497 mA |
| vctrl_cin_ff | as above | 22.142 |
| runs_full_range, swing_min_mv | as above | 1, 535.9 |
| fmin_ghz, fmax_ghz | `signoff sim signoff/loft.toml ring --corner slow` | 1.201, 3.390 GHz |
| overlap_pct | as above | 27.35 |
| kvco_top_mhz_per_v, kvco_bottom_mhz_per_v | as above | 209.2, 107.6 |
| linearity_pct | as above | 8.573 |
| ring_ma, buf_ma | as above | 2.9872, 1.4172 mA |
| runs_full_range, swing_min_mv | as above | 1, 631.4 |
| fmin_ghz, fmax_ghz | `signoff sim signoff/loft.toml ring --corner fast` | 1.776, 5.503 GHz |
| overlap_pct | as above | 40.32 |
| kvco_top_mhz_per_v, kvco_bottom_mhz_per_v | as above | 400.2, 177.4 |
| linearity_pct | as above | 6.921 |
| ring_ma, buf_ma | as above | 3.7691, 1.2408 mA |
| runs_full_range, swing_min_mv | as above | 1, 477.7 |
| margin_pct | `signoff sim signoff/loft.toml drift --corner tt` | 1.082 |
| margin_pct | `signoff sim signoff/loft.toml drift --corner slow` | 1.468 |
| margin_pct | `signoff sim signoff/loft.toml drift --corner fast` | 1.074 |

## 5. Open points

- Near vctrl 0.8 V the lag on ifix is still 6.6 to 9.5 degrees at 2.5 MHz (section 3). The loop model must take the measured response at the lock voltage of each corner.
- The zero takes away most of the attenuation that the first cut gave at the reference frequency (about 16 dB less at 125 MHz). The filter's R3 and C3 pole is unchanged, and the spur bench takes the ring's gain as static, so its figure does not depend on this.
- The itune node of ring_stage is left as it is. Making it faster needs more current in the stage's mirror input or a smaller tail gate, which is a change of ring_stage.
