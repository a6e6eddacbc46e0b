# ls_down: tail in triode at the slow corner

## 1. Failure

The gates of the 1.2 V pair are set by the drop of a 40 uA sink across a 38 kOhm rppd below an emitter follower, so their level is vdd33 minus one VBE minus the drop. All three terms move the wrong way at the slow corner: vdd33 is 5 % low, VBE is low at 125 C, and both the rppd and the bias current are high. The design review measured the gates at 0.58 V and the tail drain (ts) at 13 mV there, so the tail carried 24 uA of 230 uA and the chain stopped counting. At tt ts is about 0.13 V, also in triode. With the present ring, bench divider at tt (`signoff sim signoff/loft.toml divider --corner tt`, schematic, first cut) gave ts = 0.129 V in the chain, 0.249 V alone at 43 uA and 28 mV alone at 66 uA, and 8 count errors at 5.763 GHz.

## 2. Replica stack, tried and withdrawn

Each gate was put on a replica stack to vss in place of the sink: a diode-connected thin-oxide NMOS at the pair's current density (0.7 um against 2 um) above a 7.3 kOhm rppd. The follower current then sets the gate at one VGS of the pair plus about 0.3 V, independent of vdd33, VBE and the bias current. The tail ran at three times ibias, the mirror load was 3 um wide, and the inverter after the mirror was moved to a higher trip point. With the bias off the stack held the gates near 1.05 V, and the clamp pulled them to 0.84 V.

The tail headroom was met. The following table gives ts with static inputs in a scratch run of the cell alone, and whether the output toggled with 300 mV of input and 15 fF of load at the cell 1 output rate of each corner (2.45, 1.95 and 3.0 GHz).

| Corner | ts at 50 uA | ts at 66 uA | Toggles at 50 uA | Toggles at 66 uA |
|---|---|---|---|---|
| tt | 0.316 V | 0.283 V | yes | yes |
| slow | 0.280 V | 0.242 V | reaches 0.98 V | reaches 0.56 V |
| fast | 0.351 V | 0.324 V | yes | yes |

In bench divider the chain counted exactly at tt (4.90 GHz), and ts in the chain was 0.296 V (tt), 0.254 V (slow) and 0.340 V (fast). The stack was withdrawn for two reasons found in the benches:

- The stack's low impedance turns the 38 kOhm and 100 fF into a divider that passes edges at about 90 % but settles to about 20 % within a nanosecond. After the long cell 1 period of a swallow, the next ck2 edge came 50 ps early, which left a low pulse of 58 ps on ck2. Bench divider at the fast corner (6.18 GHz) then miscounted ratios 17, 19 and 21 and missed 16 and 23, where the first-cut cell counts every ratio exactly (scratch run of the same deck).
- Bench startup at the fast corner failed at 4.83 us in the joint supply ramp ("timestep too small" in the follower Q2).

At the slow corner the chain did not count with either cell. With the stack, ck2 reached 0.85 V; with a tail of twice ibias ck2 swung fully but cell 2's modulus output peaked at 0.51 V.

## 3. Replica-set sink current

The sinks now copy the current of a replica of one input branch, so the level shift stays a pure offset at a high-impedance gate node. The replica runs from vdd33, the high level of the CML outputs, through a follower Q3 and an rppd R3 that match Q1 and R1, into a diode M16 and an rppd R6 in its source. M1 and M2 are copies of M16 with the same source rppd (R4, R5), and their gates hang on the diode (gr). A sink whose VDS equals that of M16 carries exactly the replica current, and that is the case when gp sits at gr, so the static gate level is gr itself: one VGS of M16 at about 39 uA plus the drop on R6. vdd33, VBE, the rppd corner and ibias all drop out. ts is then gr less the VGS of the conducting pair device. The hv diode's VGS moves with the thin-oxide pair's over the corners, and R6 (4.7 kOhm) sets ts near 0.3 V.

Each of the three legs ends in an hv NMOS (M17 to M19) mirrored from ibias at 100 uA, about 2.5 times the leg current, which sits in triode while the bias runs and turns the legs off when it stops. That keeps the followers without current until the bias starts, as the first cut's sinks were (see section 5).

The higher gates leave less room in the 1.2 V stage, so that stage was resized. The following table lists the devices that changed.

| Device | First cut | Now | Reason |
|---|---|---|---|
| M1, M2 | 8/0.5 um, gate on ibias, source on vss | 8/0.5 um, gate on gr, source through 4.7 kOhm and M17, M18 | copy the replica |
| Q3, R3, M16, R6, M19 | none | as Q1, R1, M1, R4, M17 | replica leg |
| M3, M4 | 2/0.13 um | 3/0.13 um | lower VGS at the higher gate level |
| M5 | 40/0.5 um, 200 uA | 30/0.5 um, 150 uA | headroom of the pair and mirror at 1.14 V |
| M7, M8 | 2/0.13 um | 6/0.13 um | headroom at 1.14 V |
| M9 | 1/0.13 um | 2/0.13 um | trip point above the dp low level, which sits near ts |
| M11, M12 | 0.5/0.13 um | 1/0.13 um | catch the gates when the bias stops |
| M13 | lv 4/0.13 um, trips at 0.35 V | hv 10/0.5 um, trips near 0.6 V | stay off at the running ts of up to 0.4 V |

The first cut's M13 trips at 0.32 to 0.35 V, so with ts raised to 0.3 V or more it partly turned the clamp on in normal operation and pulled the gates down.

## 4. Result

The following table gives ts with static inputs (inp at vdd33 through 1 kOhm, inn 0.3 V lower, as the bench's cells alone) from an operating point of a scratch deck of the cell at each corner.

| Corner | 43 uA | 50 uA | 66 uA | gp |
|---|---|---|---|---|
| tt | 0.366 V | 0.345 V | 0.307 V | 1.087 V |
| slow | 0.341 V | 0.320 V | 0.281 V | 1.096 V |
| fast | 0.388 V | 0.366 V | 0.327 V | 1.072 V |

The following table gives the figures of `signoff sim signoff/loft.toml divider --corner C --out build/signoff/fin_divider_C` and of the same for divider_high, on the schematic. Both benches test at 1.1 times the ring top that they measure and then at 1.32 times it.

| Corner | Ring top | Test | ls_down_tail_v (chain, 43 uA, 66 uA) | Errors 16-23 | Errors 24-31 | Errors at 1.32x (both) | roundtrip_ps (both) | div_pulse_ps |
|---|---|---|---|---|---|---|---|---|
| tt | 5.239 GHz | 5.763 GHz | 0.323, 0.386, 0.377 V | 6 | 5 | 8 and 8 | 634.0 and 631.5 ps | 359.6 ps |
| slow | 4.667 GHz | 5.134 GHz | 0.312, 0.397, 0.374 V | 8, no div_clk | 8, no div_clk | 8 and 8 | none | none |
| fast | 6.579 GHz | 7.237 GHz | 0.320, 0.355, 0.339 V | 8, no div_clk | 8, no div_clk | 8 and 8 | none | none |

The roundtrip_margin_ps figures are -34.7, -39.0 and -27.6 ps, the bound one step below 1.1 times the top, because no part counted exactly. The first cut in the same bench at tt gave 8 errors, a round trip of 654.3 ps and a 328.3 ps div_clk pulse. At tt ck2 toggles at the full rate and the chain miscounts in cell 2 and the modulus return. At slow ck2 peaks at 0.34 V and at fast it stays between 0.63 and 1.28 V, so ls_down itself stops there (cell 1 divides by 2, so ls_down sees 2.57 and 3.62 GHz). The benches took 10.0 to 15.4 minutes of CPU each (divider_high at fast the longest).

The tail row is met at every corner. Those runs read the cells alone 10 ns after the bench's 1 ns supply ramp, before the replica has settled (it takes about 30 ns), which gave 0.34 to 0.40 V. A scratch transient of the same two cells reads 0.308 and 0.366 V (tt), 0.281 and 0.341 V (slow) and 0.327 and 0.388 V (fast) at 66 and 43 uA from 30 ns on, equal to the operating points above, so the bench now reads them at 45 ns. With that change bench divider at slow (`signoff sim signoff/loft.toml divider --corner slow --out build/signoff/fin45_divider_slow`, schematic) gives 0.312 V in the chain and 0.341 and 0.281 V alone, so ls_down_tail_v = 0.281 V, and its other figures are unchanged. At tt and fast the benches were not run again with the 45 ns reading.

The chain does not count at the present ring tops at any corner, and neither does it with the first cut (8 errors at tt). The following table gives the output of the cell alone in scratch runs at each corner, driven through 1.36 kOhm from a 272 mV square wave with 30 ps edges (a stand-in for cml_div23's output) and loaded with 15 fF, at half the present test frequency and at half of 1.1 times the lower ring tops (4.5, 3.6 and 5.7 GHz) expected with a current limit in ring_ctrl. Delays run from the input crossing to the output's 0.6 V crossing.

| Corner | Input | First cut: output, delay rise / fall | This cell: output, delay rise / fall |
|---|---|---|---|
| tt | 2.88 GHz | full swing, 197 / 182 ps | 0.26 to 1.23 V, 180 / 252 ps |
| tt | 2.48 GHz | full swing, 201 / 196 ps | full swing, 206 / 250 ps |
| slow | 2.57 GHz | peaks at 0.42 V | peaks at 0.87 V, 296 / 219 ps |
| slow | 1.98 GHz | full swing, 287 / 245 ps | full swing, 283 / 285 ps |
| fast | 3.62 GHz | 0.06 to 1.28 V, 132 / 177 ps | 0.69 to 1.28 V |
| fast | 3.14 GHz | full swing, 144 / 177 ps | 0.04 to 1.28 V, 158 / 214 ps |

Where both cells swing fully, the new cell's rising output is within 15 ps of the first cut's and its falling output is 37 to 54 ps later. The first cut's starved tail (ts of 60 to 270 mV) let a smaller current switch fully. With ts held at 0.3 V the dp node only falls to about 0.4 V, and the restoring inverter then fights its own NMOS. These sizes of the 1.2 V stage were tried in scratch runs and withdrawn:

| Change | Result |
|---|---|
| 2/0.13 um pair and load, 200 uA | dp low level near 0.45 V, output stuck high at 2.9 GHz at tt |
| 3/0.13 um pair, 4 um load, 200 uA | stuck at 2.9 GHz at tt, no output at slow at 2.0 GHz |
| 4 um pair, 4 um load, 300 uA | no output at slow at 2.0 GHz |
| 3 um pair, 6 um load, 150 uA, inverter 3/0.5 um | stuck low at slow at 2.57 GHz |
| inverter NMOS returned to ts instead of vss | output stuck at every corner |

## 5. Start-up and gate clamp

The following table gives the figures of `signoff sim signoff/loft.toml startup --corner C --out build/signoff/fin_startup_C` on the schematic. The worst case at every corner is M3, 6 to 14 ns after bias_en falls with both supplies up, because the sinks lose their current as fast as the tail does.

| Corner | lv_gate_max_v | filter_hold_mv | bias_start_us | CPU |
|---|---|---|---|---|
| tt | 1.315 V | 0.160 | 0.403 | 4.4 min |
| slow | 1.283 V | 0.186 | 0.545 | 4.4 min |
| fast | 1.288 V | 0.169 | 0.311 | 5.1 min |

With the bias off and the supplies up the clamp holds the gates at 0.82 to 0.86 V at tt. The limit is met with 5 mV to spare at tt. In a scratch copy of the fast deck, a 20 kOhm rppd between ibias and the gates of M17 to M19 held the sinks for about 3 ns after the bias stopped and lowered the peak to 1.20 V, but it stopped the joint supply ramp (below), so it is not in the cell.

The joint supply ramp at the fast corner is fragile. Every variant below was run as the first case of the fast deck (both supplies over 10 us) to 7 us, and each either ran or stopped with "timestep too small" in a follower near 4.8 us, where vdd passes 0.6 V and vdd33 1.68 V.

| Variant | First case at fast |
|---|---|
| replica leg without M17 to M19 | stops at 4.85 us in Q3 (5.5 uA) |
| same, base of Q3 through 1.36 kOhm, or 100 fF on gr, or 100 kOhm from Q3's emitter to vss | stops at 4.81 to 4.85 us in Q3 |
| same with xmu=0.4 | stops at 4.72 us in Q3 |
| replica taken from ep and en through 76 kOhm each, no Q3, no M17 to M19 | stops at 4.80 to 4.83 us in Q2 (trapezoidal or Gear); runs with xmu=0.4 |
| Q3 leg with M17 to M19 on ibias, M13 1/0.5 um, M11 and M12 0.5 um | runs (bench: lv_gate_max_v = 1.388 V at fast, too high) |
| same with M13 10/0.5 um, M11 and M12 1 um (the cell) | runs |
| the cell with 20 kOhm to the gates of M17 and M18, or of all three | stops at 4.80 to 4.83 us in Q3 |
| the cell with M13 20/0.5 um, M11 and M12 2 um | stops at 4.81 us in Q3 |
| ep and en replica with M17 to M19, R4 to R6 of 2.1 kOhm | runs |
| same with 1.6 kOhm | stops at 4.72 us in Q2 |

Whether the ramp runs therefore depends on the solver's step sequence rather than on a state of the circuit, and any later change of ls_down, outbuf or the core can stop it again (the outbuf change of the output chain did so with the first cut).

## 6. Open: chain count at the ring top

The rows divider_count_errors, divider_high_count_errors and the two margin rows stay unmet. The following table gives the attempts so far at 1.1 times the ring top that each bench measured.

| Attempt | Ring top and test at tt | Result | Why not kept |
|---|---|---|---|
| First cut, tail starved | 4.452 GHz, 4.897 GHz (earlier ring) | 1 error at tt, 4 at slow (3.903 GHz), 0 at fast | tail at 15 to 60 mV, row divider_ls_down_tail_v missed |
| First cut, tail starved | 5.239 GHz, 5.763 GHz | 8 errors at tt | as above |
| Replica stack at the gates (section 2) | 4.452 GHz, 4.897 GHz (earlier ring) | exact at tt, miscounts at fast (6.18 GHz) | the gate divider lets ck2 droop; start-up stops at fast |
| Replica-set sinks (this cell) | 5.239 GHz, 5.763 GHz | 6 and 5 errors at tt; no div_clk at slow and fast | kept: meets the tail row and the gate limit |

The best figures are those of this cell. Alone, its 1.2 V stage passes 1.98 GHz but not 2.57 GHz at slow, and 3.14 GHz but not 3.62 GHz at fast (section 4), so it must get about 30 % faster to pass half the present test frequency. Its dp node only falls to about ts, so the next step is a stage whose output swing does not end at the tail node, for example a second differential stage or a PMOS-load pair driving a latch, rather than more current in the present one, which runs out of headroom at 1.14 V.

## 7. Later change of the sink legs

M17 to M19 are now 80/0.5 um (eight times M6) and R4 to R6 5.5 kOhm, so that the sinks hold their current until the gate clamp has closed (note "ls_down: gate clamp late at the cold slow corner"). With that change bench divider at slow (`signoff sim signoff/loft.toml divider --corner slow`, schematic) gives ls_down_tail_v = 0.282 V (0.335 V alone at 43 uA, 0.289 V in the chain) and counts every ratio.
