# ls_down: thin-oxide gates above 1.32 V while the bias is off

## 1. Failure

The gates of the 1.2 V pair in ls_down (gp and gn) are set by an emitter follower, a 38 kOhm rppd and a sink M1 (M2) mirrored from ibias. With ibias off the sinks carry no current, so the followers pull both gates to vdd33 minus one VBE. This happens for about 0.5 us at every power-up and for as long as bias_en stays low with vdd33 up.

Bench startup with the first cut of the cell in place measured these gate levels at tt.

| Case | Largest gp | When |
|---|---|---|
| vdd33 first, bias_en after reset | 2.80 V | bias off, supplies up |
| vdd first, bias_en after reset | 2.79 V | bias off, supplies up |
| both supplies together, bias_en high from reset | 1.38 V | bias starting during the ramp |

A first repair clamped the gates until a timer, charged from the bias, released them about 1 us after the bias had started. It kept the gates below 1.12 V at every corner, but it held ls_down out of service for that microsecond wherever the bias appears at once, and the divider bench, which starts with its bias present, saw a single div_clk edge in its 66 ns. The clamp now follows the tail current itself.

## 2. Fix

A thin-oxide PMOS (M11, M12, 0.5/0.13 um, in its own well) runs from each gate to vss. Their common gate x2 is pulled up to vdd by M14 (1.4 uA) and pulled down by M13, a thin-oxide NMOS whose gate is the tail node ts. While the tail runs, ts sits at gp minus the VGS of the conducting pair device, 0.01 to 0.29 V over the corners, M13 is off, x2 is near vdd and the clamps are off. Once the tail is starved (bias off, starting or stopping), ts follows the gates up, M13 pulls x2 down and the clamps hold the gates near 0.9 V. M15, a long hv NMOS with its gate on vdd33, keeps x2 low while vdd is still down. No terminal of M11 to M13 goes above gp, gn or vdd, so thin oxide is safe there.

The clamp needs no timer and follows the tail within a few ns both ways. An hv PMOS of 4 um in place of M11 and M12 clamps at 1.1 V but adds 12 ps to the delay of the cell, against about 1 ps for the thin-oxide device. A bias that stops with the supplies up gives the largest gate voltage of the bench, because the sinks lose their current as fast as the tail does.

## 3. Result

The following table gives the figures of `signoff sim signoff/loft.toml startup --corner CORNER` after the fix. The gate voltage is the largest gate-to-source, gate-to-drain or gate-to-bulk voltage of every thin-oxide device in ls_down and outbuf, over three power-up cases.

| Corner | lv_gate_max_v | Worst device and event | filter_hold_mv | bias_start_us | CPU |
|---|---|---|---|---|---|
| tt | 1.214 V | M3, bias_en falling with the supplies up | 0.175 | 0.406 | 2.3 min |
| slow | 1.204 V | M3, bias_en falling with the supplies up | 0.219 | 0.544 | 2.6 min |
| fast | 1.260 V | M11, vdd (1.26 V) on its gate before vdd33 comes up | 0.198 | 0.313 | 3.0 min |

With the bias off the gates sit at 0.92, 0.93 and 0.89 V (tt, slow, fast). outbuf needs no clamp, because its first-stage gates are AC coupled and self-biased at about 0.6 V from vdd.

With the bias running the cell is unchanged. gp, gn and ts keep their levels to 0.1 mV at every corner (gp 0.914, 0.580 and 1.081 V, ts 0.134, 0.014 and 0.290 V at tt, slow and fast), so the tail margin of design review R15 is neither better nor worse. The delay from a 2.3 GHz CML input to the output at tt grows from 191.8 to 192.7 ps (rising) and from 185.5 to 186.8 ps (falling). Bench divider at tt gives a round trip of 635.4 ps against 634.6 ps with the first-cut cell and the same cml_div23, with no count error. The clamp draws 1.4 uA from vdd.

## 4. Change with the replica sinks

The replica-set sinks of the tail headroom note (ls_down: tail in triode at the slow corner) raise ts to 0.28 to 0.4 V while the tail runs, where the thin-oxide M13 above (trip 0.32 to 0.35 V) already turned the clamp partly on. M13 is now an hv NMOS of 10/0.5 um that trips near 0.6 V, and M11 and M12 are 1 um wide, so that the clamp still catches the gates when the bias stops. The sinks now stop with the bias through M17 and M18, as fast as the tail, which remains the worst case. The following table gives the figures of `signoff sim signoff/loft.toml startup --corner C` (schematic) with this cell.

| Corner | lv_gate_max_v | Worst device and event |
|---|---|---|
| tt | 1.315 V | M3, bias_en falling with the supplies up |
| slow | 1.283 V | M3, bias_en falling with the supplies up |
| fast | 1.288 V | M3, bias_en falling with the supplies up |

M13 is no longer thin oxide, so it has left the device list of the bench's post script. With the bias off and the supplies up the gates sit at 0.82 to 0.86 V at tt.

## 5. Drive from the bias current

At ss and -40 C ts stays below the threshold of the hv M13 once the tail stops, and the gates reached 1.57 to 1.59 V at every fall of bias_en. M13 has been removed, and the clamp is now driven from ibias by a detector ahead of the sinks. The note "ls_down: gate clamp late at the cold slow corner" gives the design and its figures.
