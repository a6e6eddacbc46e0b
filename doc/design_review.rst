.. ---------------------------------------------------------------------------
.. design_review.rst: review findings of the LOFT plan and their coverage
.. ---------------------------------------------------------------------------

=====================
LOFT design review
=====================

1. Findings
===========

Each finding below was found in the plan before design work, with a concrete
failing case. The table keeps each finding with its severity, the fix that went
into the plan and the test or run that covers it. The last column says whether
that test or run exists in the project now and what it showed.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The first-cut filter treated R3 C3 as an unloaded pole. At 2 MHz C3
       sits in parallel with C2, and the margin falls to 46 degrees at typical
       and 38 degrees at 2.5 MHz at the slow corner.
     - fatal
     - C3 with the ring_ctrl input below C2/5. R1 10 kOhm, C1 48 pF, C2 1.5 pF,
       R3 20 kOhm, C3 0.3 pF.
     - bench lpf (phase margin from the lpf schematic's AC response);
       tests/test_filter_ac.py (model filter against ngspice AC of the
       schematic); model bench pm_min_deg at every corner
     - Yes at tt and fast. Bench model fits the filter to an AC run of the lpf cell at the corner and gives a phase margin of 60.6 degrees at tt and 61.7 degrees at fast after trim, with half a reference period of delay. At slow the bench gives no figure, because the divider chain does not count there. Bench lpf runs at every corner and misses its fixed-current 55-degree row at slow (53.9 degrees).
   * - R2
     - Gain counts taken at N_int make the bandwidth after trim proportional to
       N_int, and counts of 20 to 25 edges add 8 to 10 % of error.
     - fatal
     - Every calibration count at ratio 16, restarted aligned to ref_clk, over
       384 cycles for the gain.
     - unit tests of the trim arithmetic (tests/test_loop_model.py); logic
       around the model at N = 19.2, 24.3 and 25.6
     - Yes at tt and fast. Every calibration count in the logic runs at ratio 16 from a Gray-count snapshot on a reference edge, and bench logic checks the trim against hand-computed cases. Bench model, with the RTL's own trim around the fitted loop, gives 2.02 to 2.09 MHz at tt and 1.96 to 2.06 MHz at fast at N = 19.2, 24.3 and 25.6. No figure at slow.
   * - R3
     - The band plan leaves 3.198 GHz at the slow corner and 2.40 GHz at the
       fast one, with no margin.
     - major
     - Typical coverage 1.85 to 4.15 GHz on the schematic with wire loads,
       overlap checked at the top band and over each corner's own usable range.
     - bench ring (fmin_ghz, fmax_ghz, overlap_pct) at every corner; crossings
       run outside CI
     - Yes. Bench ring covers 1.448 to 4.332 GHz at tt, 1.201 to 3.390 GHz at slow and 1.777 to 5.521 GHz at fast, with overlaps of 31.6, 27.0 and 39.5 %. The top band's gain is 403 MHz/V at fast, over its 350 MHz/V row.
   * - R4
     - A 4-step binary search at vmid can end a whole band step from vmid, so
       about 30 % of targets need vctrl below the 0.8 V floor.
     - fatal
     - Count the neighbouring band after the search and keep the nearer one.
       Reject a band whose gain-count range does not contain the target.
     - logic around the model with target words across every band boundary
     - Yes at tt and fast. The band search keeps the nearer of the last band and its neighbour and rejects a band whose gain counts miss 24 N (bench logic, every neighbour path and both sides of all 15 boundaries). In bench model, targets 0.2 % either side of each band boundary lock with vctrl inside 0.8 V to vdd33 - 0.9 V.
   * - R5
     - Cell 1 allows one ring period for the returned modulus, 227 ps at the
       slow corner against about 340 ps through ls_down, cell 2 and ls_up.
     - fatal
     - Cell 1 retimes the modulus on its own output, which gives two ring
       periods. Proven on a behavioural chain model first.
     - tests of model/divider_chain.py (all 16 ratios, every start phase);
       bench divider (count at all 16 ratios at 1.1 times the ring's top
       frequency, round-trip delay as a figure)
     - Partly. The divider benches now find the margin by count at 1.1 and 1.32 times the measured ring top: 0 ps at fast, -40.8 ps at tt (ratios 16 to 23) and -51.2 ps at slow, so the finding stays open. Round trip 616, 907 and 483 ps at tt, slow and fast.
   * - R6
     - The modulator moves divider edges by about 0.66 ns, so one reference
       period can hold two divider edges and a 2-edge watchdog raises ref_lost
       in lock.
     - fatal
     - A token toggled on the falling edge of ref_clk, two empty divider
       periods in lock and four otherwise.
     - logic around the model in fractional lock at N = 19.2 and 25.6
     - Yes at tt and fast. The token is a two-bit Gray count on the falling edge of ref_clk. Bench logic runs 6,000 cycles of fractional lock at 19.2 and 25.6, and bench model runs 20,000 cycles at five words including the judged ratios, with no ref_lost, no loss of lock and no monitor flag.
   * - R7
     - With ref_clk stopped the ref-domain enables cannot fall, DN stays on and
       a stop request never closes the gate.
     - major
     - ref_lost gates cp_en, pfd_en and out_en after the ref-domain flops.
     - logic around the model with the reference stopping mid-search and in
       lock; bench gate with the reference-loss event
     - Yes in the logic and the model. ref_lost gates cp_en, pfd_en and locked (and out_en with stop on reference loss) after the flops; bench logic and the cocotb cases of bench model stop the reference mid-search and in lock and see holdover and relock with out_en low until lock. The transistor reference-loss bench is not built.
   * - R8
     - A closed transistor loop of 3 us is estimated at 45 to 70 minutes of
       CPU, over the 30-minute run limit.
     - major
     - Time the full loop at typical first. Above 25 minutes CI uses the
       two-run form at every corner.
     - the CPU rate of the transistor run of bench loop; bench loop in the
       two-run form
     - Yes at tt. The transistor run costs 4.8 s of CPU a simulated nanosecond, so a whole transistor loop of 2 to 3 us would take 2.7 to 4.0 hours, and CI uses the two-run form.
   * - R9
     - The modulator's noise through the loop integrates to 2.4 to 3.1 ps,
       not 1 ps.
     - minor
     - Budget 3 ps for the modulator. Keep the R3 C3 pole below about 15
       times the crossover.
     - model bench jitter_ps by source
     - No. The jitter budget is not built.
   * - R10
     - The ring_ctrl converter was missing from the power budget.
     - minor
     - Added at 1 mW, 31.7 mW in total.
     - bench power total_mw
     - No. Bench power exists, but the top does not run in it yet.
   * - R11
     - The ratio was loaded on the falling edge of div_clk, which falls inside
       the window where the modulator output changes in lock.
     - fatal
     - Ratio registered on the falling edge of ref_clk, loaded on the rising
       edge of div_clk.
     - bench loop, transistor run: each divider period over ten reference
       cycles equals the modulator's ratio sequence; the flow's pulse-width
       check on div_clk
     - Partly. At tt every divider period of the ten-cycle transistor run equals the ratio in force. The div_clk pulse is 433, 498 and 314 ps at tt, slow and fast; the flow is not built.

2. Second reading
=================

A second reading of the plan against the specification found the cases below.
Nothing was simulated for them when they were found.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - A band chosen at one temperature can leave only 0.1 of its span, while
       the ring drifts by more than that from -40 to 125 C at a fixed band.
     - major
     - The span left after band selection must exceed the ring's drift over
       temperature and both supply limits.
     - bench drift (fixed band and vctrl over temperature and supply)
     - Yes for band 7. Bench drift, with the real bias and ring_ctrl, calibration at one supply limit and operation at the other, gives margins of +0.87, +1.27 and +0.85 % at tt, slow and fast. The cocotb case that ramps the model from -40 to 125 C lost lock on the drift of the first cut.
   * - S2
     - On reference loss DN stays on long enough to pull vctrl to the rail,
       where the ring can latch, div_clk stops and the watchdog never fires.
     - major
     - ring_ctrl limits the steering so that the ring and divider run at any
       vctrl from 0 to vdd33.
     - bench ring (runs_full_range); transistor reference-loss bench with
       pump, filter, ring and divider
     - Partly. Bench ring shows full swing at vctrl 0, 0.8 V, vdd33 - 0.9 V and vdd33 in every band at every corner. The transistor reference-loss bench is not built.
   * - S3
     - A ring that sits 0.15 % off frequency passes four equal 64-cycle lock
       windows and the 512-cycle monitor window.
     - major
     - Keep a running difference of divider and reference edges from the
       moment lock is declared, and declare loss of lock at 2.
     - logic around the model with a 0.15 % offset
     - Yes. The lock detector keeps a running difference from lock and declares loss of lock at 2; bench logic catches a ring 0.15 % off.
   * - S4
     - The plan has no layout task or analog configuration for the drawn CML
       2/3 cell, which sits in the tightest timing path.
     - major
     - An analog configuration for cml_div23 with DRC, LVS and an extracted
       netlist used in the divider and loop benches.
     - configuration of kind analog for cml_div23
     - No. The configuration of kind analog needs its own locked limits file.

3. Review of the first loop
===========================

The first cut of every leaf, its benches and the two loop runs were read
again, and each failure below was reproduced with the shortest run at tt (at
slow where stated). The last column says what exists now.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R12
     - One d_cosim drove ref, div and pfd_en, and it drops an output edge when
       two outputs change in one evaluation. Near lock 11 to 12 % of the edges
       never reached the PFD, and each gave a 5 to 12 ns pump pulse, so the
       settling run wandered by 1.5 ns.
     - fatal
     - One clock output a d_cosim. ref_clk is a SPICE source, bridged into the
       logic with equal thresholds. The run checks that every logic edge
       reached the PFD and that no pulse exceeds error plus reset plus 0.2 ns.
     - bench loop, settling run, at every corner; tests of the edge and pulse
       checks in tests/test_loopmeas.py, with a dropped edge
     - Yes. The settling run pairs every ref_clk and div_clk edge at tt, slow and fast with no pulse over the limit. It locks at tt (14.5 ppm, 19.0 ps, sign-off run of commit 6bd900c), at slow (25.0 ppm, 44.0 ps, `signoff sim` of commit 21fe936) and at fast (4.7 ppm, 38.8 ps, `signoff sim` of commit 02d2aac, with the pump's present switch order).
   * - R13
     - pfd_en rose in the same step as a ref_clk edge, so the PFD swallowed
       that edge and started with 5 to 7 ns DN pulses.
     - major
     - pfd_en and the PFD reset are released at a ref_clk falling edge.
     - bench loop, settling and transistor runs; logic bench once the
       sequencer exists
     - Yes. Both runs of bench loop release pfd_en at a ref_clk falling edge, and bench logic checks that the sequencer changes pfd_en only on a falling edge.
   * - R14
     - ngspice finds no free operating point of the whole top, .nodeset from a
       rest run fails and .ic with uic fails at the first point.
     - fatal
     - Held start by .ic without uic on a settled state, a DC path on every
       node, and the logic's ratio registers started at the first ratio.
     - bench loop, transistor run: count of each divider period and the sign
       of each correction
     - Yes at tt and fast. The held start now also holds the ls_static latches and UP and DN, and the divider gets a rest run of its own whose VBIC thermal nodes settle, so the held operating point converges at every corner with no transient fallback. At slow the ten periods miscount on div_clk runts of the divider chain.
   * - R15
     - At the slow corner the tail of ls_down sits at 13 mV and carries 24 uA
       of 230 uA, so the divided clock never rises above 0.32 V.
     - fatal at slow
     - Set the pair's gate level by a replica or self-biased stage, keeping
       0.25 V across the tail at slow.
     - bench divider at slow; a project row on the tail voltage
     - Partly. The sinks of ls_down now copy a replica of one input branch, so the gates sit at one VGS of a replica diode plus a fixed drop whatever vdd33, VBE, rppd and ibias. The tail keeps 0.28 V or more at every corner, in the chain and alone at 43 and 66 uA (bench divider on the schematic: 0.281 V at slow; 0.323 and 0.320 V at tt and fast with the cells alone read before they settle, 0.308 and 0.320 V once settled in scratch runs). The chain still does not count at 1.1 times the present ring top at any corner, and at slow and fast ls_down itself does not toggle at half that rate.
   * - R16
     - ls_down puts 2.6 to 2.9 V on its thin-oxide gates while the bias is off.
     - major
     - Clamp both gates while the bias is off.
     - bench startup from a supply ramp, largest thin-oxide gate voltage at
       every corner
     - Yes. ls_down has a gate clamp that follows its tail current. With the replica-set sinks of R15, bench startup gives 1.315, 1.283 and 1.288 V at tt, slow and fast (limit 1.32 V), against 2.80 V for the first cut.
   * - R17
     - The divider and gate benches run below the frequencies their rows name
       and drive cell 1 from a stiff source, at tt only.
     - major
     - Drive from cml_buf at 1.1 times that corner's ring top, at all corners.
     - benches divider, divider_high and gate at every corner
     - Yes. Benches divider, divider_high and gate measure the ring's top in the same run, drive cell 1 from cml_buf with the ring's levels and edges at 1.1 times that top, and run at every corner. The chain miscounts at tt and slow, as listed.
   * - R18
     - The pump's charge law has a kink at the lock point, 1.39 times its
       outer slope.
     - major
     - Pump law in 20 ps steps at the trimmed codes, gain within 10 % of the
       mean slope; the model uses the measured law.
     - bench cp_lock at every corner
     - Yes. The kink came from 32 to 39 ps of memory in the pump's shifter latches and from the NAND's load on the PFD flops. Faster latches and buffers between the flops and the NAND brought the largest local gain deviation to 5.2 % over +-1.5 ns. With the pump's dump switches closing before the filter switches open it is 9.0 % at fast (code 8, at 760 ps, from the 7 ps time step's scatter of 0.3 to 0.5 fC, and 3.2 % there at 3.5 ps in a scratch run) and at most 3.6 % at tt and 2.1 % at slow (bench cp_lock, codes 8 and 40, `signoff sim` of the schematic at every corner).
   * - R19
     - The dump buffer sources only 100 uA, so the DN sink enters triode with
       UP held.
     - major
     - A dump buffer that sources and sinks full scale within 50 mV.
     - bench cp, dump node against vctrl at full scale
     - Yes. A replica pull-up that follows the code holds the dump node within 3.9 mV of vctrl at full scale, sourcing and sinking, at every corner (bench cp).
   * - R20
     - The ring drifts 14.5 % at a fixed band against 5.3 % of span left.
     - fatal
     - Remove drift at its cause, then widen the span.
     - bench drift with the real bias at every corner
     - Yes for band 7 at every corner (bench drift, margins +0.87, +1.27 and +0.85 %). The cocotb temperature ramp lost lock with the first cut's drift and is listed.
   * - R21
     - The transistor run waited for the settling run's lock value.
     - major
     - The transistor run takes the lock voltage from the fitted tuning table.
     - CPU time of each run of bench loop
     - Yes. Both runs start at once within bench loop: 18.0, 13.1 and 19.8 min of CPU and 11.0, 8.4 and 14.0 min of wall time at tt, slow and fast.
   * - R22
     - A fixed 6.0 GHz bar for the drawn cell does not follow the loop's rule.
     - major
     - The drawn cell's own bar is 6.5 GHz at every corner.
     - bench div23 of the analog configuration
     - No. The cell is not drawn yet.
   * - R23
     - Only the ratio outputs were preset in the held start, so the chain ran
       two periods late.
     - major
     - Both ratio registers start at the first ratio, the first period is
       skipped and each later one is compared with the ratio logged at its
       first edge.
     - bench loop, transistor run
     - Yes at every corner where the chain counts. Both ratio registers start at 24, the first period is skipped, and each later period is compared with the ratio logged at its first edge.
   * - R24
     - Drift judged at one supply misses the top of the usable range moving
       with the supply.
     - major
     - Calibrate at one supply limit and run at the other.
     - bench drift at every corner
     - Yes. Bench drift calibrates at one vdd33 limit and runs at the other, in both directions, across -40 to 125 C.
   * - R25
     - The pump law over +-1 ns is narrower than the modulator's swing.
     - minor
     - Measure over +-1.5 ns.
     - bench cp_lock at every corner
     - Yes. Bench cp_lock sweeps +-1.5 ns in 20 ps steps and holds the local gain within 9.0 % of the mean slope at every corner. The charge at zero error is within its +-5 fC row at every corner (largest -2.64 fC at fast, code 40).
   * - R26
     - With the real bias block the ring drifts 22 % over temperature.
     - fatal
     - A ring bias whose temperature coefficient cancels the core's, and a
       ground-referred converter.
     - bench drift with the real bias at every corner
     - Yes. ring_ctrl's converter is referred to ground and the ring's tail and steering currents mix half of ib_ring with a VBE/R current inside ring_ctrl, so the pump's reference keeps its own law. Over temperature at tt the drift went from +22.3 % to -1.9 %, and over supply from -4.9 % to -1.2 %.
   * - R27
     - At slow band 15 stops oscillating inside the usable range.
     - fatal
     - Limit the steered share, judge oscillation by the swing at the end of
       a long run.
     - bench ring at every corner
     - Yes. The band switches were twice too narrow and partly disconnected the band capacitors at ss and 125 C. With wider switches every band swings fully at vctrl 0, 0.8 V, vdd33 - 0.9 V and vdd33 at every corner (bench ring, 20 ns runs).
   * - R28
     - The ring bench measures the start-up mode and the thermal creep.
     - major
     - Measure after both have settled.
     - benches ring and drift
     - Yes. Benches ring and drift measure over the second half of 16 or 20 ns runs, which 40 ns runs at -40 and 125 C confirm within 0.04 %.

4. Corner runs
==============

Running every bench at tt, slow and fast showed the cases below. Each was
found by a bench run named in the table, and each fix was checked by the same
bench.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - C1
     - The roster deck of bench loop, a transient of the placed top with its
       supplies up, stops at its first time point in cml_div23 at slow, so
       the bench gives no figure.
     - major
     - The roster deck holds both supplies at 0 V and runs an operating point.
     - bench loop at slow
     - Yes.
   * - C2
     - The ring fit of bench loop turned gmin stepping off, and every ring run
       at 125 C ended in NaN at its operating point.
     - major
     - Gmin stepping stays on.
     - bench loop at slow
     - Yes.
   * - C3
     - The core's rest run took ngspice's transient operating point at fast
       (15 bistable ls_static latches free at -40 C) and at slow (UP and DN
       free).
     - major
     - The rest run holds each latch at its input level and UP and DN low,
       and fails if a held node leaves its rail.
     - bench loop transistor run at every corner; tests/test_loop_check.py
     - Yes.
   * - C4
     - The model of the comparison used the nominal filter and pump unit at
       every corner, giving a step error of 31.4 % at fast.
     - major
     - The filter elements come from an AC run of the lpf cell at the corner
       and the unit current follows vdd33 and R1.
     - bench loop step_error_pct 8.8, 9.0 and 12.8 % at tt, slow and fast
     - Yes.
   * - C5
     - At fast the pump delivers about -10 fC a cycle at zero phase error
       (the DN filter switch gives a fixed -12 fC), so the loop balances about
       109 ps late, over the 100 ps lock rule.
     - major
     - Each dump switch closes again before its filter switch opens, so the
       filter switch's channel charge splits the same way on both edges of a
       pulse. Dummy switches had moved the charge by under 1 fC.
     - bench cp_lock (cp_lock_q_net_fc) and bench loop at fast
     - Yes. Bench cp_lock gives -0.31 and -0.42 fC at tt, +0.34 and +2.19 fC at slow and -0.58 and -2.64 fC at fast (codes 8 and 40). Bench loop at fast with the new pump (`signoff sim`, commit 02d2aac) settles at 4.7 ppm with a worst 16-cycle mean phase error of 38.8 ps and locks.
   * - C6
     - At slow div_clk shows a runt of 0.7 V and then the full pulse 1.2 ns
       later, so the PFD and the logic take two edges a period.
     - fatal for lock at slow
     - ls_down's tail must keep 0.25 V (R15), and the CMOS 2/3 cells take
       their modulus through a latch held while out is high, so that the
       next cell leaves the one-period timing loop.
     - benches divider and divider_high at slow; bench model's divider deck;
       bench loop transistor run
     - Partly. With the replica-set ls_down alone, bench loop at slow (`signoff sim`, commit 21fe936) still counted 24 4 20 4 ring cycles a period, and bench model's divider deck gave 4 and 12 at 3.10 GHz: cell 2's modout fired twice because mod3 fell only 64 ps before the next ck2 edge. With the latch that deck counts 16 in every period at slow. Bench loop at slow has not been run on the final cells.
   * - C7
     - A one-bit reference token read a divider period holding two falling
       ref_clk edges as empty, and raised ref_lost with the divider 0.5 %
       slow.
     - major
     - The token is a two-bit Gray count.
     - bench logic (tb_monitor at -0.5 %)
     - Yes.
   * - C8
     - A larger outbuf driver that fixed the output duty at slow stopped the
       start-up bench at fast (timestep too small in ls_down).
     - major
     - The change was withdrawn. outbuf later got the same balanced driver
       stage with a wider second stage, and bench startup at fast then ran
       every case to the end (lv_gate_max_v 1.26 V).
     - bench startup at fast; bench gate at slow
     - Yes. Bench startup was rerun at fast only.
   * - C9
     - With the compensated ring_ctrl the ring's top at vctrl = vdd33 in band
       0 is 5.24, 4.67 and 6.57 GHz at tt, slow and fast, against 4.33, 3.39
       and 5.52 GHz at the top of the usable range, and the ring starts about
       28 ns after rest. The divider and gate benches read the top after
       16 ns and found no clock.
     - major
     - The benches read the top after 46 ns. That is a start-up state (C10),
       and ring_ctrl's steering floor already limits the settled top to 2.9
       to 5.0 % above the usable range's top.
     - benches divider, divider_high and gate at every corner
     - Bench gate only. It reads the top after 136 ns (4.47, 3.52 and
       5.65 GHz). The divider benches still read it after 46 ns.
   * - C10
     - At 46 ns from rest ring_ctrl's reference has not charged its mirror
       gates (about 100 ns, 120 ns at slow), so x is near 0, and the off band
       switches' capacitor nodes float at 2.85 to 2.96 V after the supply
       ramp, against 0 V from the operating point. Band 0 from rest settled
       3.5 to 4.2 % faster than from its operating point.
     - major
     - A 50 kOhm rhigh bleed on every band capacitor node; bench gate reads
       the top after ring_ctrl has settled.
     - bench gate at every corner; bench ring
     - Yes.
   * - C11
     - The gate's kit latch needs 180 to 250 ps from its clock or input to
       pass, more than the 156 ps low phase at 3.2 GHz, so pass moved while
       ck was high at every enable and disable. Bench gate at tt found a runt
       in the last enable burst.
     - major
     - The latch is clocked by an inverted ck, so it opens with sync2
       settled and its delay puts pass in the low phase that follows.
     - bench gate at every corner; enable phase swept in a scratch deck at tt
     - Yes at tt and fast. At slow the latch misses its first open phase on
       a disable and pass still falls inside a high phase (gated_n dips to
       0.54 to 0.59 V in a scratch run), which the bench does not see.
   * - C12
     - At slow the loop runs 3.04 GHz in band 1, whose frequency at a fixed
       vctrl falls 6.4 % from -40 to 125 C against 1.6 % in band 7. Bench
       model's temperature ramp at N = 24.3 leaves the usable range (vctrl
       1.698 to 2.597 V). The part of the period that does not scale with
       the band capacitors slows when hot, and the mix in ring_ctrl was set
       to cancel band 7 only.
     - fatal
     - Not fixed. The stages' input pairs slow every band when hot, the
       band switches' rising on-resistance gives part of it back in the
       low bands only, and a current correction moves every band alike.
       Nine attempts are recorded (note on the ring's drift, section 6).
       The best, a lossy C0, leaves band 1 at -0.432 % of margin at slow
       and raises the top band's gain at fast to 447 MHz/V, so it was
       withdrawn.
     - bench drift on every band that the loop keeps at N = 24 and 25, at
       every corner; bench model's temperature ramp at slow
     - Yes. Bench drift misses drift_margin_pct at slow (-7.725 %, band 0)
       and tt (-2.141 %, band 3) and meets it at fast (+0.491 %).
   * - C13
     - ring_ctrl's tuning path (follower, sense and steer mirrors, itune
       diodes) lags the control voltage by 8.4 degrees at 2 MHz at tt, 10.6
       at slow and 6.9 at fast (band 7, vctrl 1.55 V, AC run at the ring's
       rest operating point). The loop model and the settling run take the
       ring as static, so pm_min_deg (58.9 degrees at slow) leaves this lag
       out and the margin at slow is about 48 degrees, under the 50 of the
       specification.
     - fatal
     - A 150 fF cap_cmim across the follower's resistor in ring_ctrl puts
       a zero near 14 MHz, so the sense current leads vctrl and cancels
       most of the mirrors' lag (2.4 / 3.3 / 2.2 degrees at 2.5 MHz on the
       fixed tail at 1.55 V, 8.4 / 9.5 / 6.6 near 0.8 V). Bench model runs
       an AC run of the ring at the lock point of N = 24.3 at its corner,
       fits a pole, a delay and a zero, and the loop model takes it in the
       open-loop gain, the step runs and the event model.
     - AC scratch runs of bench ring's circuit at each corner; bench model
       at every corner (tuning_lag_2mhz_deg, pm_min_deg)
     - Yes. The lead gives about 2 dB of peaking and 16 dB less
       attenuation at 125 MHz, which the spur bench must take.
   * - C14
     - Bench model's divider deck finds no operating point at fast (-40 C)
       once ls_down copies a replica branch, so the bench gives no figure
       there.
     - major
     - The deck sets gmin to 10 pS. The divider delay at tt is unchanged
       (183.4 ps).
     - bench model at fast
     - Yes.
   * - C15
     - The benches' own ngspice, Icarus and cocotb runs had wall-time
       limits (400 to 1800 s). In a whole sign-off run about twenty runs
       share eight cores, so the loop runs and a ring batch were stopped
       although they had not hung.
     - major
     - Each run is stopped by a limit on its own CPU time instead.
     - test_spicerun.py; the sign-off run
     - Yes.
   * - C16
     - At slow and 3.873 GHz the toggle flip-flop of cell 2 closed its loop
       (ck2, out2, the dout NOR, the master latch) 21 ps before the master
       shut, resolved late, and added two ring edges to the period after a
       ratio 19 load. At fast div_clk, one ck2 period of mod2, was 346 ps
       wide against the 400 ps row.
     - major
     - The toggle flip-flop of cmos_div23 was resized (least slack 162 ps at
       slow, 62 ps at fast at 6.218 GHz). div_clk is mod2 ORed with a copy
       through a kit delay cell (div_stretch), 517 ps wide at fast, while
       cell 1 still takes the narrow mod2.
     - bench divider and divider_high at every corner
     - Yes. Both count every ratio at 1.1 times the ring top at every
       corner. With the larger clock load on ck2 the start-up bench's joint
       ramp stopped with "timestep too small" in ls_down at tt and fast
       under KLU, so that deck now uses the default solver.
   * - C17
     - The transistor run of bench loop rejected a last divider edge that
       followed the last saved ring edge by its chain delay ("divider edges
       outside the ring's edges" at slow), and it weighed the filter's
       charge with the nominal C1 of 48 pF at every corner (43.2 pF at fast,
       52.8 pF at slow).
     - minor
     - A period counts when its bound lies within the saved waves, and the
       charge takes the corner's C1 from the AC run of the lpf cell.
     - test_loop_check.py; bench loop at slow
     - Yes.

5. Review of the calibrated loop
================================

The netlists, benches, loop waveforms and logic of the calibrated loop were
read again after the corner runs, and each case below was shown by a short
run in a scratch copy. R33 (the pump law into the real filter load) goes with
the spur bench and R34 (the divider delay and the lock points that the model
judges) with the jitter budget, and neither is built yet. R38 (drift of the
top bands) stays open under the drift row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R29
     - ring_ctrl's Q1 ran at a collector-emitter voltage of 1.94 V at tt,
       1.82 V at slow and 1.99 V at fast, above the kit's vce_max of 1.6 V
       for npn13G2, whatever vctrl.
     - major
     - Q1 is the kit's npn13G2v_5t (vce_max 2.2 V, Nx 1, El 1.15 um) with
       its thermal node on vss, and R1 is 60.2 um long to keep VBE/R at its
       lower VBE. Two earlier fixes were withdrawn: a diode-connected hv
       NMOS in Q1's collector (bench model's ring stopped in band 15 at slow
       and its divider deck found no operating point at slow and fast), and
       the four-terminal npn13G2v (no operating point of model_divider.sp
       at fast).
     - bench ring with `.option warn=1` in every run (ring_soa_warnings at
       most 0); bench loop's transistor run likewise (loop_soa)
     - Yes. Bench ring counted 0 warnings at tt, slow and fast, and bench
       loop's transistor run 0 at tt and fast, in single runs (schematic,
       note "Safe operating area of ring_ctrl's Q1", section 9); the
       sign-off run of the README, section 3.1, judges both rows at every
       corner. The kit ships its hv MOS limits switched off, so the count
       covers the bipolar limits only.
   * - R30
     - ls_down's gate clamp missed the bias stop at slow and cold: at every
       fall of bias_en gp and gn reached 1.574 and 1.587 V at ss and -40 C
       for about 60 ns, because the clamp was driven from ts, below the hv
       NMOS threshold when cold. Bench startup ran ss at 125 C only.
     - major (reliability)
     - ls_down has no enable pin, and the bias enable reaches it as ibias,
       which the bias cell parks about 2 ns after bias_en falls. A detector
       on ibias (M20 against M21) closes the clamp at 15 to 35 % of the
       bias, and lets it go again only at 40 to 70 % (M23 and R8). The sinks
       are eight times M6, so they keep their current down to a tenth of
       the bias and stop after the clamp has closed.
     - bench startup at every corner at -40 and 125 C
       (startup_lv_gate_max_v, startup_filter_hold_mv); bench divider at
       slow
     - Yes. 1.201 and 1.200 V at tt, 1.187 and 1.162 V at slow, 1.261 and
       1.260 V at fast (-40 and 125 C, limit 1.32 V, schematic). The
       review's scratch case gives 1.118 V. The chain at slow counts every
       ratio with 0.282 V on ls_down's tail. The clamp's release at ff and
       -40 C has the least margin (19.5 against 23.3 uA), and mismatch there
       was not run.
   * - R31
     - With CTRL automatic relock set, a 0.5 % divider-frequency error was
       never flagged. The restart after the loss of lock disarmed the
       monitor before the window holding the error ended.
     - major
     - The monitor judges the error whatever the lock detector does, in
       every mode of CTRL.
     - bench logic (tb_monitor) and bench model (monitor_fast,
       monitor_slow): 0.5 % errors of both signs with automatic relock
     - Yes. At every loss of lock the monitor compares the edges since its
       oldest armed mark (513 to 768 cycles back) with the cycles since that
       mark and flags a difference of 2 or more. tb_monitor flags eight
       onsets with automatic relock after 279 to 305 cycles (RTL in Icarus,
       bench logic), and bench model at tt flags them after 281 and 276
       cycles (model with the RTL, monitor_detect 468 cycles).
   * - R32
     - A reference stop ending high set monitor failure, and the lock
       detector's two-bit step wrapped the jump, so loss of lock depended on
       the length of the stop.
     - major
     - Disarm the monitor and hold the lock detector from ref_lost until the
       restart, and give the edge difference its full width.
     - bench logic (tb_stops): stops held high and low from 12 ns to 40 us
       in lock and in each calibration state; bench model
       (reference_stops_in_lock): 2,016 ns and 20 ns held high in lock
     - Yes. A hold from the synchronised ref_lost until the restart disarms
       the monitor and holds the lock detector. Both see the count two
       cycles late, so the hold comes first even after a stop of two missed
       edges, and the lock step has the full 12-bit width. tb_stops passes
       172 of 172 checks over 86 stops (30 failed before the fix), and bench
       model at tt shows neither bit after either stop.
   * - R35
     - The held start of bench loop's transistor run loaded ib_ring with a
       2/1 um diode, ring_ctrl's M1 before it became 8/2 um with two
       fingers. ring_ctrl started with 36 % more tuning current and the ring
       ran 2.836 to 2.929 GHz against 3.0375 GHz at fast, so the ten judged
       cycles were pull-in.
     - major
     - Every stand-in of the held start is read from the cells' netlists of
       the run (the MOS diode that takes the current in the top), and a net
       with anything else fails the run. A trim run of the top up to pfd_en
       corrects the filter voltage by the tuning table's local slope, and the
       first reference edge is placed from the first div_clk edge.
     - bench loop at every corner: loop_start_freq (ring frequency before
       pfd_en within 0.1 % of N f_ref); test_loop_check.py (stand-ins follow
       a changed cell, a missing diode fails)
     - Yes. -0.0044, -0.0522 and -0.0100 % at tt, slow and fast
       (schematic, bench loop). At the table's voltage the ring of the top
       runs 0.52 to 0.69 % slow, which the trim run removes.
   * - R36
     - The net charge of a cycle was estimated from the filter nodes, which
       miss about 0.15 pF at cpout and err by up to 4 fC a cycle. One cycle
       at fast was judged wrong at -47 ps, inside the loop's own offset.
     - major
     - A 0 V source between the pump and cpout in the bench's copy of the
       top measures each cycle's charge. The run starts 1 ns late on the
       divider, fits q = a e + b over the ten cycles and judges a cycle's
       sign only beyond three residuals over a from the offset -b/a.
     - bench loop at every corner: loop_charge_offset (within 100 ps),
       lock_typical, lock_corners; test_loopmeas.py (known offset and slope,
       slope of the wrong sign, too few judged cycles, a wrong cycle beyond
       the band, garbled input)
     - Yes. Ten of ten cycles judged and right at every corner, slope 0.110
       to 0.115 fC/ps, offset +72 to +76 ps (schematic, bench loop). All
       cycles lie between -1.39 and -0.33 ns, so the offset is the fit's
       extrapolation and not the law near zero error, which bench cp_lock
       measures.
   * - R37
     - The pump's net charge at zero phase error moved with the output
       voltage, by about +10 fC/V at fast, and bench cp_lock judged it at
       1.55 V only. Code 8 gave +10.05 fC at 2.565 V against the +-5 fC row.
     - minor
     - The cause was not the DC currents (UP and DN differ by 0.17 to
       0.71 uA over the range at fast) but a fixed charge of the UP branch:
       the dump gate fell slowly while upob rose, so MW1 opened before MW2
       held su. MU11 widened from 2 to 3 um and MU8 narrowed from 12 to
       9 um met the row, but the settling run of bench loop then found no
       operating point at slow and fast, so the change was withdrawn.
     - bench cp_lock at 0.8 V, mid-range and vdd33 - 0.9 V of each corner,
       codes 8 and 40 (cp_lock_q_net_fc); test_pump.py
     - Not fixed. Bench cp_lock judges the three points and stands on the
       pending list. With the change it gave -2.23 to +4.61 fC over every
       point and corner (schematic), and benches cp and pfd their earlier
       figures. A ninth attempt, the change with PFD and pump nodesets in
       the settling run, locked at every corner but put the transistor
       run's static offset at +101.4 ps at tt against 100 ps, and was
       withdrawn (note "Pump charge at zero phase error across the vctrl
       range", section 9).
   * - R38
     - outbuf gave no clock at ss, 1.14 V and -40 C (3.2 GHz also at 27 C).
     - major
     - npn13G2 pair, resistor tail, ahead of the inverters.
     - bench outbuf at -40, 27 and 125 C
     - Yes, no missed cycle (schematic).
   * - R39
     - At ss, low supply and -40 C the gain windows of bands 1 and 2 part
       (3.064 to 3.081 GHz), and calibration failed there.
     - major
     - A search that turns back keeps the nearer band, windows extended to
       the usable range.
     - bench model, calibration_cold; tb_band_search
     - Yes, met.
   * - R40
     - The gate's kit latch moved pass 47 ps into a high phase at slow and
       28 ps before the next rising edge at tt.
     - major
     - Clocked-inverter latches on outbuf's two outputs; the last opens
       only while ck is low.
     - bench gate, enable sweep
     - Yes, met.
   * - R41
     - A band rejected by its gain window cost both taps (956 cycles), so
       lock took 21.3 us at slow.
     - minor
     - The tap on the target's side first; a rejection there skips the
       other tap.
     - bench model, lock_rejected; tb_band_search
     - Yes, met.
