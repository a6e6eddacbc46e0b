# Loop: the closed-loop bench at the slow and fast corners

## 1. Failures

The closed-loop bench locked at tt in its two-run form and failed at both extremes, as the following table shows. Each line comes from `signoff sim signoff/loft.toml loop --corner CORNER` on the cells of that time.

| Corner | Run | Failure |
|---|---|---|
| slow | roster deck | the `tran 1f 2f uic` of the placed top stops at its first time point in cml_div23 (VBIC, timestep too small) |
| fast | settling run | locked in frequency (-26.2 ppm) but the worst 16-cycle mean phase error is 124.6 ps, step_error_pct 31.4 % |
| fast | transistor run | the core's rest run takes ngspice's transient operating point and drops the held filter (0.807 V for 1.457 V) |

Once these were fixed, three more failures showed, listed below in the order found.

| Corner | Run | Failure |
|---|---|---|
| slow | ring fit | the ring runs of the fit end in NaN at their operating point (the fit turned gmin stepping off) |
| slow | transistor run | gmin, source stepping and the transient fallback all fail on the held operating point of the top, 380 s of CPU |
| slow | transistor run | with a held start, div_clk shows runts and its periods run 7.7, 7.6, 7.0, 18.3, 12.2, 2.4 ns |

## 2. Causes and fixes in the bench

**Roster deck.** With the supplies up, the placed top has no consistent state at its first time point. The deck now holds both supplies at 0 V and runs an operating point, which converges at once and still places every cell. The runs that the post writes simulate every analog block as before.

**Ring fit at the slow corner.** The fit deck set `gminsteps=0`. At 125 C the plain Newton start of the ring's held operating point gives NaN, while true gmin stepping converges. The fit now keeps gmin stepping on. Band 7 at vmid gives 3.0004 GHz at tt with and without the change. At fast one point of the table moved, 2.88087 to 2.88795 GHz at 1.0395 V, and the lock voltage from 1.4571 to 1.4514 V.

**Core rest run at the fast corner.** The 15 ls_static latches of the core are bistable, and at -40 C gmin and source stepping fail with them free. At the slow corner the latches alone are not enough, and the PFD outputs must be held as well. The rest run now also holds x and xb of every ls_static at the level of its input, and UP and DN low (pfd_en is low there). It then converges at every corner and lock voltage tried, as the table below shows, and the bench checks that each held node kept its rail.

| Corner | Band, code | Lock voltages tried | Result |
|---|---|---|---|
| tt | 7, 15 | 0.9, 1.65, 2.3 V | converges, 5 s each |
| slow | 5, 18 | 0.9, 1.5, 2.1 V | converges, 6 to 12 s |
| fast | 9, 13 | 0.9, 1.2, 1.6, 2.0, 2.4 V | converges, 4 to 5 s |

**Held start of the top at the slow corner.** The divider's VBIC thermal nodes were left free in the held operating point, and at 125 C they run away, as the architecture, section 10, warns. The divider alone, with its 38 count-state nodes and its inputs held, fails the same way at slow and converges at tt. A divider rest run now gives the whole state of the chain in two steps. The first holds the thermal nodes at 0 K with the count state, the second holds the first one's node voltages and lets the thermal nodes settle (about 1.5 K in the clock input pair at slow). The held operating point of the top takes every node of this state, and then converges at slow with dynamic gmin stepping. A zero-supply run before them gives the names of the thermal nodes, so no name is written into the bench.

## 3. Causes in the cells

**Pump offset at the fast corner.** At fast the loop balances about 110 ps late, because the PFD and pump deliver net DN charge at zero phase error. The following table gives the net charge a reference cycle fitted against phase error in three runs at fast (band 9, code 13, lock voltage 1.457 V).

| Run | Gain | Net charge at zero error | Balance point |
|---|---|---|---|
| settling run, set xtrtol=7 (from 1 us) | 106.4 fC/ns | -11.8 fC | +111 ps |
| settling run, default step control | 106.5 fC/ns | -11.1 fC | +104 ps |
| transistor run of the whole top, 6.6 ps step | 103.1 fC/ns | -10.9 fC | +105 ps |

The run with the default step control locks no better (worst 16-cycle mean 114.9 ps, 836 s of CPU against 475 s), so xtrtol is not the cause. The PFD is not either. Its UP and DN pulses at zero error are 468.9 and 471.8 ps at fast. A scratch run of the kit bias block, the PFD and the pump alone (code 13, both clock inputs from one buffered source, cpout held by a source) gives the net charge below, after 8 reference cycles.

| Corner | Code | cpout | Net charge a cycle |
|---|---|---|---|
| tt | 15 | 1.653 V | -0.54 fC |
| fast | 13 | 1.457 V | -10.31 fC |
| fast | 13 | 2.000 V | +6.17 fC |
| fast | 13, divider edge 0.5 ns late | 1.457 V | +38.20 fC |

The pump's UP and DN currents therefore part with the output voltage at fast, by about 30 fC a cycle per volt across the 470 ps reset overlap, and cross near 1.8 V. The ring locks at 1.457 V there, below vmid. This is a fault of the cp cell, which the pump's own net-charge row judges at tt only. The settling run cannot meet the 100 ps rule at fast until it is repaired, and one of the ten cycles of the transistor run (+56 ps, -3.4 fC) draws charge of the wrong sign.

**Runt on div_clk at the slow corner.** The divider chain alone at slow, clocked by a 3.04 GHz sine of 2.945 V ± 0.19 V through 50 ohm on each side, with 50 uA into each bias input and the ratio held at 24, gives two rising edges each period on div_clk. A runt reaches 0.705 V of 1.14 V (15.7 to 16.1 ns) and the full pulse follows 1.2 ns later (16.9 to 17.5 ns, 1.11 V), and the pair repeats every 7.90 ns (24 ring cycles). The PFD and the logic take both edges, so the loop of the transistor run does not hold. This is a fault of the divider chain at 125 C.

## 4. Model at the corner

The model of the comparison used the nominal filter and the nominal 6.25 uA pump unit current at every corner. The bench now measures the filter at the corner with an AC run of the lpf cell from the lock voltage, with the ring_ctrl sense device on vctrl, and extracts R1, C1, C2, R3 and C3 from the currents of the three capacitors. The pump unit current follows vdd33 and 1/R1, as the pump's unit is a fraction of vdd33 across an rppd resistor. The scratch run above gives 97 uA at code 13 at fast (7.46 uA a code), against 7.40 uA from this rule. The following table gives the elements and the effect on the comparison, on the settling runs recorded before the change.

| Corner | R1 | C1 | C2 | R3 | C3 | Unit current | step_error_pct, nominal | step_error_pct, at the corner |
|---|---|---|---|---|---|---|---|---|
| tt | 9.94 kohm | 48.0 pF | 1.513 pF | 19.87 kohm | 0.302 pF | 6.29 uA | 8.8 % | 8.8 % |
| slow | 11.14 kohm | 52.8 pF | 1.663 pF | 22.29 kohm | 0.324 pF | 5.33 uA | 6.4 % | 9.0 % |
| fast | 8.87 kohm | 43.2 pF | 1.363 pF | 17.72 kohm | 0.280 pF | 7.40 uA | 31.4 % | 12.3 % |

The trim law holds the bandwidth against R, so the model's bandwidth at fast is 2.06 MHz with the corner's elements, as at tt, where the nominal model gave 1.94 MHz.

## 5. Result

The following table gives bench loop at each corner after the changes above, from `signoff sim signoff/loft.toml loop --corner CORNER` (settling run with set xtrtol=7, transistor run at a 6.6 ps step).

| Figure | tt | slow | fast |
|---|---|---|---|
| band, pump code | 7, 15 | 4, 18 | 9, 13 |
| lock voltage from the tuning table | 1.6531 V | 1.5041 V | 1.4514 V |
| ring gain between vlo and vhi | 354.2 MHz/V | 302.4 MHz/V | 376.8 MHz/V |
| pump unit current (model) | 6.290 uA | 5.331 uA | 7.400 uA |
| model bandwidth, phase margin | 2.060 MHz, 60.8 deg | 1.976 MHz, 59.5 deg | 2.030 MHz, 61.8 deg |
| settle_missing_edges, settle_long_pulses | 0, 0 | 0, 0 | 0, 0 |
| settle_ppm | 0.5 | -35.2 | 1.4 |
| settle_phase_ps | 34.6 | 36.8 | 134.6 |
| settle_locked | 1 | 1 | 0 |
| settle_us | 1.552 | 0.768 | 1.848 |
| step_error_pct | 8.8 | 9.0 | 12.8 |
| periods_checked, count_errors | 10, 0 | 7, 6 | 10, 0 |
| correction_right of correction_counted | 8 of 8 | not judged | 9 of 10 |
| locked | 1 | 0 | 0 |
| CPU, settling run | 508 s | 361 s | 482 s |
| CPU, transistor run (rest runs) | 505 s (10 s) | 359 s (22 s) | 634 s (12 s) |
| CPU, whole bench | 18.0 min | 13.1 min | 19.8 min |
| wall time, whole bench | 11.0 min | 8.4 min | 14.0 min |

Every run starts from a held operating point that converges without the transient fallback. The slow corner fails on the runt of div_clk, with ring cycles per judged period of 25 22 59 40 8 34 15. The fast corner fails on the pump offset. Its settling run balances at +108.6 ps (105.3 fC/ns, -11.4 fC at zero error from 1 us on), and in its transistor run the cycle at +83 ps draws -0.7 fC. Both corners need a repair of the cell named in section 3, and the bench needs no change for it.

The transistor run has since been given a held start whose stand-ins are read from the cells, a trim of its filter voltage and a lock criterion on the pump's fitted charge law, measured through a sense source at cpout. The note "Loop: transistor run started in lock and judged on its charge law" gives the criterion and the runs that replace the transistor-run figures above.
