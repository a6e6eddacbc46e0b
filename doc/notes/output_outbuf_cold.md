# outbuf gave no clock at ss, 1.14 V and -40 C

## 1. Failure

With ss devices, wcs passives and HBT, vdd 1.14 V and vdd33 3.135 V, outbuf gave no output at -40 C at 2.4 or 3.2 GHz, and none at 3.2 GHz at 27 C. cml_buf delivered 0.23 to 0.26 V of differential swing, the first self-biased inverter swung about 0.25 V and the cross-coupled pair held its state, so the gate never saw a clock and clk_out stayed low. Bench gate runs only at the three sign-off corners, and slow is at 125 C, where the same chain toggles, so no bench had judged it cold.

Bench outbuf now shows it. It reads the ring at its top on the bias block at the corner and temperature of the run, drives two chains of cml_buf, outbuf, gate and 100 fF from stand-ins of the ring stage at 2.4 and 3.2 GHz with the read's levels and an edge scaled with the period, and counts the ring cycles from 6 ns to 16 ns that do not hold exactly one complete clk_out cycle (row outbuf_toggles, at -40, 27 and 125 C at every corner). The following table gives `signoff sim signoff/loft.toml outbuf --corner tt,slow,fast` on the schematic with the earlier outbuf (54 cycles judged in each run).

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0 | 0 | 0 |
| slow | 54 | 31 (every 3.2 GHz cycle) | 0 |
| fast | 0 | 0 | 0 |

## 2. Cause

The AC-coupled inverters are biased at their own trip point, about 0.57 V at 1.14 V. With ss devices at -40 C the sum of the two thresholds is close to vdd, so both devices run near weak inversion there and a stage has a gain of about 1.3 at 3 GHz. A 0.25 V input then leaves the second stage too small to overturn the cross-coupled pair. More width does not help, because gm and the load grow together.

## 3. Fix

An npn13G2 differential pair on vdd33 now sits in front of the coupling capacitors. It is driven directly by cml_buf, whose swing switches it fully at every corner, and turns that into a 0.45 to 0.57 V swing on 0.8 kOhm rppd loads, so the first inverter is driven well past its trip point and works as a switch rather than as a small-signal amplifier. The pair's tail is a 3.6 kOhm rppd resistor from the common emitter, not a mirror of the bias block. Its current, (vdd33 - 0.06 V - VBE) / R, about 0.6 mA, makes the swing a ratio of rppd resistors times a voltage that is nearly flat over temperature, while the bias block's output rises by half from -40 to 125 C. The output driver's P device went from 5.5 to 5 um (its dummy on the other side too), because the larger, faster edges into the inverters had moved clk_out's duty cycle at 3.2 GHz up by about 2 points.

The collectors swing down from vdd33 and the emitters sit one VBE below the input's high level, so the on side's collector-emitter voltage is the VBE less the swing. The swing is therefore kept small enough that the on side keeps about 0.3 V at ff and 125 C, where VBE is smallest, and the off side stays near 1 V, far from vce_max. The pair adds about 2 mW at 3.3 V.

## 4. Attempts

The figures of this section come from scratch decks on the schematic (bias block, stand-ins of the ring stage through 300 Ohm into cml_buf, outbuf, gate with its enable high and 100 fF, 20 ns from the operating point, one `ngspice -b` process each). Their stand-ins used the levels of bench gate's ring read (58 and 258 mV below vdd33 at slow and -40 C) and an edge of 0.38 of the period.

| Input stage | Result | Why not kept |
|---|---|---|
| Pair with a mirror tail of 8 x ibias, 1.4 kOhm loads | toggles at 2.4 GHz at ss and -40 C, not at 3.2 GHz (outbuf output 0 to 0.90 V) | the bias block gives least current when cold, so the swing is smallest where it is needed |
| Pair with a mirror tail of 12 x ibias, 1.9 kOhm loads | toggles at 3.2 and 4.0 GHz at ss and -40 C | at ss and 125 C the on side saturates (collector 2.17 V, emitters 2.10 V) and clk_out's duty at 3.2 GHz is 60.5 % |
| Resistor tail, 1.0 kOhm loads, 5.5 um driver | toggles at 2.4 and 3.2 GHz at every corner and temperature | clk_out duty 51.9 to 54.6 % at 3.2 GHz, and at ff and 125 C the on side's VCE falls to 0.14 V at rest |
| Resistor tail, 1.0 kOhm loads, 4.5 or 4 um driver | duty 46.4 to 51.1 % (4.5 um), 40.6 to 50.2 % (4 um) | at ss the gate narrows the high phase further (46.4 % on clk_out against 47.3 % from outbuf at -40 C) and no longer passes 3.9 GHz |
| Resistor tail, 0.8 kOhm loads, 5 um driver | kept | |

With the kept circuit the scratch decks also toggled at the crossings outside the row: ss at -40 C with vdd33 at 3.465 V, ff at 125 C with 1.14 and 3.135 V, and tt at -40 C with 1.14 and 3.135 V, with clk_out duty cycles of 49.6 to 51.8 % at 2.4 and 3.2 GHz. At ss and -40 C the gate does not pass the ring's top there (3.9 GHz), where its synchroniser flops run past their minimum clock pulse; the output range ends at 3.2 GHz and the gate's stuck-low check at the ring top still holds.

## 5. Result

Bench outbuf gives 0 missed cycles of 54 at every corner at -40, 27 and 125 C (`signoff sim signoff/loft.toml outbuf --corner tt,slow,fast`, schematic, 0.5 CPU-minutes a run). Its first runs stopped with "timestep too small" in a VBIC device at 0.625 ns at 125 C, where edges of the two chains fall together (every 1.25 ns), so chain B starts 0.37 of a time step late.

Outside the sign-off run, `signoff sim signoff/loft.toml outbuf --corner C --at temp=-40,125 --at vdd=V --at vdd33=V33` ran at tt, slow and fast with each of the four pairings of 1.14 or 1.26 V and 3.135 or 3.465 V, 24 runs on the schematic, and gave 0 missed cycles in each. Two of them first showed misses on clocks that toggled every cycle, which were faults of the bench's count. At tt, -40 C and the low supplies clk_out's delay fell on a ring edge, so windows that opened at the ring edges held two output edges and none in turn (3 of 23 cycles). At slow, -40 C, 1.14 V and 3.465 V the last window held a rise whose pulse ended 1 ps after the run (1 cycle). Each cycle is now judged in a window of one ring period centred on the mean phase of clk_out's rising edges, and only where that pulse can end before the run does.

The following table gives `signoff sim signoff/loft.toml gate --corner tt,slow,fast` on the schematic before and after the change.

| Figure | tt | slow | fast |
|---|---|---|---|
| shortest pulse on enable or disable | 47.32 -> 48.32 % | 45.48 -> 44.06 % | 48.17 -> 48.78 % |
| clk_out duty at 3.2 GHz | 52.63 -> 51.63 % | 51.97 -> 49.16 % | 51.81 -> 51.20 % |
| outbuf duty at the ring top | 47.78 -> 47.97 % | 47.16 -> 46.90 % | 48.30 -> 48.17 % |
| stuck low at the ring top | 1 -> 1 | 1 -> 1 | 1 -> 1 |

The whole `.ci/run` of commit c139e49 (fresh clone, empty HOME) met every row of benches outbuf, gate, startup, ring, loop and model that it met before. Bench drift's margin of the loop's bands, a pending row, moved by 0.05 to 0.07 points: -2.181 % at tt, -7.767 % at slow and +0.436 % at fast, against -2.131, -7.711 and +0.505 % in the run of commit 2d96c84. The pair's base, which replaced the coupling capacitor as the output-path buffer's load, is the only change in that bench's circuit.
