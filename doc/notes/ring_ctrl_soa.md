# Safe operating area of ring_ctrl's Q1

## 1. Failure

Q1 of ring_ctrl (npn13G2, Nx = 1) sets VBE across R1, and the VBE/R current that it makes is the falling half of the mix that holds the ring's tail and steering currents flat over temperature (design note "Ring drift over temperature and supply", section 2). Its collector drove the gate of the follower M5, whose source is Q1's base, so the collector sat one VBE plus one VGS above ground. The kit's VBIC card for npn13G2 sets vce_max = 1.6 V, and Q1 ran above it at every corner and temperature, whatever vctrl. The table below gives the operating point of bench ring's circuit (vctrl 1.55 V, band 7, schematic, scratch decks with the corner's models and supply).

| Corner (temperature) | VCE before | VCE now | VBE before | VBE now |
|---|---|---|---|---|
| tt (27 C) | 1.939 V | 0.931 V | 708.84 mV | 709.21 mV |
| tt (-40 C) | 2.034 V | 1.006 V | 787.11 mV | 787.38 mV |
| tt (125 C) | 1.770 V | 0.793 V | 590.38 mV | 590.93 mV |
| slow (125 C) | 1.818 V | 0.804 V | 595.91 mV | 596.51 mV |
| slow process at -40 C | 2.085 V | 1.012 V | 790.41 mV | 790.69 mV |
| fast (-40 C) | 1.987 V | 1.004 V | 785.48 mV | 785.73 mV |
| fast process at 125 C | 1.726 V | 0.786 V | 587.81 mV | 588.32 mV |

With `.option warn=1` ngspice reported Q1 in every analysis of the old circuit (|Vce| = 1.93913 V against Vce_max = 1.6 V at tt).

## 2. Fix

A diode-connected hv NMOS (M36, 3 um by 1 um) is placed between the collector node that drives M5's gate and Q1's collector. Its source sits near M5's source voltage, so the two share the same body effect, and at 5 uA it drops about 0.2 V less than M5 does at the VBE/R current (1.01 against 1.23 V at tt). Q1's collector then sits 0.79 to 1.01 V above ground over every corner and -40 to 125 C, so Q1 keeps about 0.2 V or more of reverse base-collector bias and stays at least 0.58 V under vce_max. The loop through M5 and Q1 is unchanged, because the diode carries Q1's collector current and M4 still sets it.

VBE/R rises by 0.03 % cold and by 0.09 to 0.10 % hot, as the table above shows, because Q1's Early effect no longer lowers VBE at the high collector voltage. Its ratio from -40 to 125 C at tt moves from 1.3332 to 1.3325. Widths of 1 um and 6 um were run in the same decks. At 1 um VCE fell to 0.52 V at slow (2 um length, VBC forward by 0.08 V) and 0.65 V at tt and 125 C (1 um length), and at 6 um it rose only to 0.86 to 1.05 V, so 3 um was kept.

## 3. Warning count

ngspice 45 checks the SOA limits of the VBIC card when `.option warn=1` is set. Each exceeded check prints one line, with the time point in a transient:

```
Instance: q.xq1.qnpn13g2 Model: xq1:npn13g2_nx_vbic Time: 3e-13 |Vce|=2 has exceeded Vce_max=1.6
```

In an operating point the `Time:` field is missing, and the line can follow other output on the same line (" Reference value :  0.00000e+00Instance: ..."). The counters are kept for each check (Vbe, Vbc, Vce) over all instances and reset at the start of each analysis, and each stops at maxwarns, 5 by default. A deck with one npn13G2 at VCE 2 V (an operating point and a 3 ns transient) therefore prints exactly 6 lines. The count is a lower bound of the points over the limit, and any count above 0 fails the row.

The kit's hv MOS cards (PSP103 through OSDI) carry limits of their own, among them VDS_MAX = 3.0 V and VDB_MAX = VSB_MAX = 1.6 V, but they are checked only when the kit's parameter SWSOA is set, and the kit sets it to 0. With SWSOA = 1 the model prints a line at every evaluation, Newton iterates and gmin steps included (VDS of 5.8 V was printed during gmin stepping at fast), so those lines cannot be counted as limit crossings. In the converged operating point at fast the bias block's PMOS outputs sit at VDS of 2.31 to 2.42 V, under VDS_MAX, but an hv NMOS with its drain 2 V above its bulk is flagged for VDB_MAX, which every stage and mirror drain above 1.6 V would exceed. These limits are not counted by the row below.

Bench ring sets `.option warn=1` in its deck, and ring_post.py writes the same line into its three batch decks, because they take every line of the deck above the control section. ring_post.py reads the deck's log (run.log) and the three batch logs, and prints the number of warning lines as soa_warnings. A log that is missing, that lacks ngspice's closing line ("Simulation executed from .control section"), that ran no analysis, or that holds a warning line it cannot parse fails the bench, and so does a deck without warn=1. The row ring_soa_warnings holds the count to 0 at every corner.

## 4. Results

The figures below come from bench ring (`signoff sim signoff/loft.toml ring --corner C`) and bench drift (`signoff sim signoff/loft.toml drift --corner C`) with the diode in place (schematic). "Before" is the same bench on the circuit without it, as recorded in the design note "Phase lag of the ring_ctrl tuning path" (section 4) and in the pending list for the drift bands. Bench ring ran with the warning count and, at tt and fast, with the run plan of before. The slow column of bench ring is given in section 5, where the run plan changed.

| Figure | tt before | tt now | fast before | fast now |
|---|---|---|---|---|
| fmin_ghz, fmax_ghz | 1.447, 4.319 | 1.447, 4.320 | 1.776, 5.503 | 1.776, 5.503 |
| overlap_pct | 32.44 | 32.38 | 40.32 | 40.29 |
| kvco_top_mhz_per_v | 291.3 | 291.0 | 400.2 | 400.1 |
| kvco_bottom_mhz_per_v | 135.2 | 135.1 | 177.4 | 177.3 |
| linearity_pct | 7.121 | 7.117 | 6.921 | 6.920 |
| ring_ma | 3.2893 | 3.2929 | 3.7691 | 3.7716 |
| buf_ma | 1.2497 | 1.2497 | 1.2408 | 1.2408 |
| vctrl_cin_ff | 22.142 | 22.142 | | 21.954 |
| runs_full_range, swing_min_mv | 1, 535.9 | 1, 536.2 | 1, 477.7 | 1, 477.4 |
| soa_warnings | | 0 | | 0 |

The ring's supply current rises by 2.5 to 3.6 uA, because the tails take 60 % of their current from VBE/R. Every other figure moves in its last digit.

Bench drift gives the following margins (margin_pct is the worst of the judged bands).

| Figure | tt before | tt now | slow before | slow now | fast before | fast now |
|---|---|---|---|---|---|---|
| margin_pct | -2.141 (band 3) | -2.132 (band 3) | -7.725 (band 0) | -7.714 (band 0) | 0.491 (band 6) | 0.502 (band 6) |
| second judged band | -1.131 (band 4) | -1.124 (band 4) | -5.412 (band 1) | -5.402 (band 1) | | 1.085 (band 7) |
| band 7 margin | 1.082 | 1.093 | 1.468 | 1.480 | 1.074 | 1.085 |
| band 7 temperature share | | 1.752 | | 1.564 | | 1.769 |
| CPU time (user and system) | | 657.8 s | | 1509.1 s | | 673.4 s |

Every margin rises by 0.007 to 0.012 %, so the temperature law that the drift compensation uses is kept. The row drift_margin_pct stays missed at tt and slow for the reasons and attempts in the design note "Ring drift over temperature and supply".

Bench model at tt (`signoff sim signoff/loft.toml model --corner tt`, 1764.6 s of CPU, model with the blocks measured on the schematic) gives the rows below. "Before" is the README's figure from the sign-off run of commit d7204fc.

| Figure | Before | Now |
|---|---|---|
| lock_time_us | 13.12 | 13.152 |
| bw_min_mhz, bw_max_mhz | 1.95, 2.09 | 1.9475, 2.0831 |
| pm_min_deg | 58.1 | 58.12 |
| tuning_lag_2mhz_deg | 2.46 | 2.455 |
| frac_spur_stretch (dBc) | -39.3 | -39.27 |
| monitor_detect (cycles), monitor_quiet, logic_loops | 564, 0, 0 | 564, 0, 0 |

The jitter rows print no figure, as before, because the jitter budget is not built.

The CPU times of bench ring were 1266.5 s at tt (14 min 7 s of wall time) and 1673.5 s at fast (13 min 37 s). Between 9 and 15 other ngspice runs of other benches shared the eight cores during every run in this note.

## 5. Bench cost

Bench ring runs each band at five tuning points (vctrl 0.8 V to vdd33 - 0.9 V in equal steps, 50 steps a cycle, 8 ns at tt and fast, 16 ns at slow) and four swing points (vctrl 0, 0.8 V, vdd33 - 0.9 V and vdd33, 20 ns at 12.5 steps a cycle). The first and last tuning points lie at the second and third swing points. A tuning run stretched to 20 ns at its own step can judge the swing there as well. Its frequency is still read up to the tuning length (from 8 to 16 ns at slow), and because ngspice takes the same steps up to that time, the figure is exactly that of the shorter run (band 0 at slow and vctrl 0.8 V gave 3.091266 GHz from both).

The merge does not pay at every corner. The table below gives the CPU time of single runs of band 0 at vctrl 0.8 V (scratch decks of bench ring's circuit, one ngspice each, schematic, with 10 to 14 other runs on the machine).

| Run | tt | slow |
|---|---|---|
| tuning run (8 ns at tt, 16 ns at slow) | 14.2 s | 21.9 s |
| swing run (20 ns, 12.5 steps a cycle) | 11.6 s | 10.1 s |
| tuning run stretched to 20 ns | 31.3 s | 26.7 s |

At tt the stretched run would cost 31.3 s against 25.8 s for the two runs it replaces, and at fast its step is shorter still. Bench ring therefore stretches the tuning runs only where they last 16 ns or more, which is at slow, and saves two swing runs a band there. At tt and fast the plan is the one of before.

The table below compares bench ring at slow with the two plans on the same circuit (`/usr/bin/time -v signoff sim signoff/loft.toml ring --corner slow`, schematic).

| Figure | Plan of before | Ends stretched to 20 ns |
|---|---|---|
| fmin_ghz, fmax_ghz | 1.201, 3.391 | 1.201, 3.391 |
| overlap_pct | 27.22 | 27.22 |
| kvco_top_mhz_per_v, kvco_bottom_mhz_per_v | 208.8, 107.5 | 208.8, 107.5 |
| linearity_pct | 8.535 | 8.535 |
| ring_ma, buf_ma | 2.9931, 1.4172 | 2.9931, 1.4172 |
| vctrl_cin_ff | 22.562 | 22.562 |
| runs_full_range, swing_min_mv | 1, 631.2 | 1, 631.2 |
| soa_warnings | 0 | 0 |
| CPU time (user and system) | 1040.6 s | 979.9 s |
| wall time | 7 min 15 s | 6 min 4 s |

The tuning curves (every band and point) are identical in both runs. At the 32 shared swing points the late swing read at 50 steps a cycle differs from the read at 12.5 steps by 0.20 % on average and 0.38 % at most (band 13 at vdd33 - 0.9 V), within the 0.3 % or so that the coarse step is known to err by. The smallest swing lies at vctrl 0 or vdd33, which still run alone. The bench saves 60.7 s of CPU at slow (5.8 %), and nothing at tt and fast. Between 4 and 9 other ngspice runs shared the machine during both.

Before the fix of the circuit, the ring rows at slow were 1.201 and 3.390 GHz, 27.35 % of overlap, 209.2 and 107.6 MHz/V, a linearity of 8.573 %, 2.9872 and 1.4172 mA and a smallest swing of 631.4 mV (design note "Phase lag of the ring_ctrl tuning path", section 4). The top band's gain falls by 0.4 MHz/V and stays above 200 MHz/V.

## 6. Attempts

The first stretched plan read the frequency of the stretched runs over their second half (10 to 20 ns) while the other tuning runs were read from 8 to 16 ns. Bench ring at slow (`signoff sim signoff/loft.toml ring --corner slow`, 1006.8 s of CPU) then gave a linearity of 8.915 % against 8.535 %, an overlap of 27.23 % and a top-band gain of 208.9 MHz/V. The ring at slow still settles between 8 and 16 ns, so the two windows give slightly different frequencies (band 0 at vctrl 0.8 V by 0.007 %), and the mix of windows moved the local slopes. It was replaced by the read up to the tuning length.

## 7. Withdrawn from the design

The diode was withdrawn after the sign-off run of commit 29e78eb, and ring_ctrl is back to its earlier circuit. In that run bench model failed at slow and fast with it: at slow the ring of the tuning table stopped in band 15 at the table's second point (ring_b15_v1, five rising edges after 6.5 ns), and model_divider.sp (ring, divider and output buffer at ratio 16) found no operating point at slow and at fast ("Transient op failed, timestep too small", trouble with the first ring stage's Q1). The same divider deck at slow with the earlier ring_ctrl, and every other cell unchanged, ran to its end (scratch copy of the run's deck). Benches ring and drift had not shown either case, because bench ring judges swing at vctrl 0, 0.8 V, vdd33 - 0.9 V and vdd33, and no bench of the ring runs the divider beside it.

The warning count stays in bench ring and bench loop, and the rows ring_soa_warnings and loop_soa are on the pending list with Q1's warnings until a fix holds in bench model as well. One attempt is recorded (this note).

## 8. Second attempt: npn13G2v

The second attempt kept the circuit and changed Q1 to npn13G2v (Nx = 1, El = 1.15 um), whose VBIC card sets vce_max = 2.2 V and vbc_max = 7.0 V, with R1 shortened from 61 to 60.2 um to hold VBE/R at Q1's lower VBE. The worst VCE of the earlier circuit, 2.09 V at slow and -40 C, lies under that limit.

The table below gives the figures of that circuit (schematic). Rows marked bench ring come from `signoff sim signoff/loft.toml ring --corner tt`, rows marked bench model from `signoff sim signoff/loft.toml model --corner slow`, and rows marked sign-off run from the `.ci/run` of commit 525aadb in a fresh clone.

| Figure | Run | Value |
|---|---|---|
| ring_soa_warnings, worst corner | sign-off run | 0 |
| loop_soa, worst corner | sign-off run | 0 |
| lock_corners | sign-off run | 1 |
| drift_margin_pct at slow | sign-off run | -7.711 (-7.725 before) |
| fmin_ghz, fmax_ghz, overlap_pct at tt | bench ring | 1.447, 4.32, 32.4 |
| kvco_top_mhz_per_v, linearity_pct at tt | bench ring | 291.1, 7.119 |
| ring_ma, buf_ma at tt | bench ring | 3.2916, 1.2497 |
| bw_min (MHz), pm (deg), lock time (us) at slow | bench model | 1.840, 56.12, 13.07 |
| stopped table points at slow | bench model | 2 (band 15 at 0.8 V and at the lowest tap, five rising edges after 6.5 ns) |

Both warning rows were met at every corner, but in the same sign-off run model_divider.sp (ring, bias and divider chain at ratio 16) found no operating point at fast. Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback failed in turn, and the run ended with vctrl and the band bits at NaN ("Transient op failed, timestep too small"). Bench model therefore gave no figure at fast, and the fault aimed at its rows (pump_unit_ratio) could not be judged, because bandwidth_low failed without it too. The change was reverted in commit 43acb3a.

The device swap met both warning counts, so what fails is the operating point of the divider deck at fast, the same deck that failed in the first attempt. Two attempts are recorded (sections 7 and 8).


## 9. Third attempt: npn13G2v with its thermal node tied (kept)

The npn13G2v card comes in a four-terminal form, whose self-heating node is internal, and a five-terminal form (npn13G2v_5t), whose thermal node is a pin. Scratch copies of the failed run's model_divider.sp at fast showed that source stepping failed only while Q1's thermal node was free: with the node tied to ground the deck found its operating point by the first method and ran to its end. Q1 dissipates about 10 uW (5 uA at VCE under 2.1 V), so its self-heating is negligible, and the thermal node is tied to vss. The third attempt is the second's circuit (npn13G2v, Nx = 1, El = 1.15 um, R1 60.2 um) with Q1 as npn13G2v_5t and its T pin on vss. The layout of ring_ctrl, when it is drawn, has to carry that pin as a net of the device.

The table below gives the figures of the kept circuit (schematic). The tt runs are `signoff sim signoff/loft.toml BENCH --corner tt` of ring, drift, model and loop on the committed circuit; the slow and fast runs are the same commands made on a working copy of the same circuit in the session before, whose figures were written down from their logs.

| Figure | tt | slow | fast |
|---|---|---|---|
| bench ring: soa_warnings | 0 | 0 | 0 |
| bench ring: fmin_ghz, fmax_ghz, overlap_pct | 1.447, 4.32, 32.4 | unchanged | unchanged |
| bench ring: kvco_top_mhz_per_v, ring_ma, buf_ma | 291.1, 3.292, 1.2497 | unchanged | unchanged |
| bench drift: margin_pct | -2.131 (-2.141 before) | -7.711 (-7.725 before) | +0.5048 (+0.491 before) |
| bench model: bw (MHz), pm (deg) | 1.948 to 2.084, 58.11 | 1.840 to 1.997, 56.73 | 2.081 to 2.104, 59.51 |
| bench model: lock time, stopped table points | 13.15 us, 0 | complete run | complete run |
| bench loop: locked, loop_soa, loop_charge_offset | 1, 0, +75.8 ps | not run alone | 1, 0, +72.2 ps |

"Unchanged" means that every ring figure agreed with the run of the earlier Q1 within its last printed digit. At slow, band 15 of bench ring's swing table showed two stopped points, the same two as with the earlier Q1: the ring runs at 1.20 and 1.22 GHz there, and the bench's window counts five rising edges where it needs six. The whole sign-off run of the README, section 3.1, judges both warning rows at every corner, and they are no longer on the pending list.
