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
     - Partly. Bench lpf gives 58.4 degrees at tt on the schematic, and the model filter matches the schematic AC run. The model bench is not built.
   * - R2
     - Gain counts taken at N_int make the bandwidth after trim proportional to
       N_int, and counts of 20 to 25 edges add 8 to 10 % of error.
     - fatal
     - Every calibration count at ratio 16, restarted aligned to ref_clk, over
       384 cycles for the gain.
     - unit tests of the trim arithmetic (tests/test_loop_model.py); logic
       around the model at N = 19.2, 24.3 and 25.6
     - Partly. The trim arithmetic has unit tests. The logic is not built.
   * - R3
     - The band plan leaves 3.198 GHz at the slow corner and 2.40 GHz at the
       fast one, with no margin.
     - major
     - Typical coverage 1.85 to 4.15 GHz on the schematic with wire loads,
       overlap checked at the top band and over each corner's own usable range.
     - bench ring (fmin_ghz, fmax_ghz, overlap_pct) at every corner; crossings
       run outside CI
     - Partly. Bench ring runs at every corner, checked at tt only.
   * - R4
     - A 4-step binary search at vmid can end a whole band step from vmid, so
       about 30 % of targets need vctrl below the 0.8 V floor.
     - fatal
     - Count the neighbouring band after the search and keep the nearer one.
       Reject a band whose gain-count range does not contain the target.
     - logic around the model with target words across every band boundary
     - No. The band search is not built.
   * - R5
     - Cell 1 allows one ring period for the returned modulus, 227 ps at the
       slow corner against about 340 ps through ls_down, cell 2 and ls_up.
     - fatal
     - Cell 1 retimes the modulus on its own output, which gives two ring
       periods. Proven on a behavioural chain model first.
     - tests of model/divider_chain.py (all 16 ratios, every start phase);
       bench divider (count at all 16 ratios at 1.1 times the ring's top
       frequency, round-trip delay as a figure)
     - Partly. The chain model counts exactly at every ratio and start state. The transistor chain counts all 16 ratios at 4.6 GHz at tt, but its round trip is 635 ps against a 310 ps budget, so the finding is still open.
   * - R6
     - The modulator moves divider edges by about 0.66 ns, so one reference
       period can hold two divider edges and a 2-edge watchdog raises ref_lost
       in lock.
     - fatal
     - A token toggled on the falling edge of ref_clk, two empty divider
       periods in lock and four otherwise.
     - logic around the model in fractional lock at N = 19.2 and 25.6
     - No. The watchdog is not built.
   * - R7
     - With ref_clk stopped the ref-domain enables cannot fall, DN stays on and
       a stop request never closes the gate.
     - major
     - ref_lost gates cp_en, pfd_en and out_en after the ref-domain flops.
     - logic around the model with the reference stopping mid-search and in
       lock; bench gate with the reference-loss event
     - Partly. Bench gate disables at arbitrary phases. The logic is not built.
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
     - Partly. At tt every divider period of the ten-cycle transistor run equals the ratio in force (24 24 25 23 26 24 23 26 22 27). The flow is not built.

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
     - Open. Bench drift gives a margin of -9.2 % at tt.
   * - S2
     - On reference loss DN stays on long enough to pull vctrl to the rail,
       where the ring can latch, div_clk stops and the watchdog never fires.
     - major
     - ring_ctrl limits the steering so that the ring and divider run at any
       vctrl from 0 to vdd33.
     - bench ring (runs_full_range); transistor reference-loss bench with
       pump, filter, ring and divider
     - Partly. Bench ring shows oscillation at vctrl 0 and vdd33 at tt. The reference-loss bench is not built.
   * - S3
     - A ring that sits 0.15 % off frequency passes four equal 64-cycle lock
       windows and the 512-cycle monitor window.
     - major
     - Keep a running difference of divider and reference edges from the
       moment lock is declared, and declare loss of lock at 2.
     - logic around the model with a 0.15 % offset
     - No. The lock detector is not built. The rule is recorded with its pending item.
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
     - Yes. The settling run of bench loop paired all 319 ref_clk and 319 div_clk edges at tt with no pulse over the limit, and locked (0.5 ppm, worst 16-cycle mean 34.6 ps, 8.8 % from the model). The checks have unit tests with a dropped, an extra and a late edge. Slow and fast are not closed.
   * - R13
     - pfd_en rose in the same step as a ref_clk edge, so the PFD swallowed
       that edge and started with 5 to 7 ns DN pulses.
     - major
     - pfd_en and the PFD reset are released at a ref_clk falling edge.
     - bench loop, settling and transistor runs; logic bench once the
       sequencer exists
     - Yes in both runs of bench loop, which release pfd_en at a ref_clk falling edge. The sequencer is not built.
   * - R14
     - ngspice finds no free operating point of the whole top, .nodeset from a
       rest run fails and .ic with uic fails at the first point.
     - fatal
     - Held start by .ic without uic on a settled state, a DC path on every
       node, and the logic's ratio registers started at the first ratio.
     - bench loop, transistor run: count of each divider period and the sign
       of each correction
     - Yes at tt. cml_div23 has bleeds on its off branches, the transistor run starts from a held state of rest runs and a fixed divider state, and counted all ten periods right with 8 of 8 corrections of the right sign. cmos_div23, ring_band and the idle filter keep nodes without a DC path, which the held start covers.
   * - R15
     - At the slow corner the tail of ls_down sits at 13 mV and carries 24 uA
       of 230 uA, so the divided clock never rises above 0.32 V.
     - fatal at slow
     - Set the pair's gate level by a replica or self-biased stage, keeping
       0.25 V across the tail at slow.
     - bench divider at slow; a project row on the tail voltage
     - No. Not repaired yet.
   * - R16
     - ls_down puts 2.6 to 2.9 V on its thin-oxide gates while the bias is off.
     - major
     - Clamp both gates while the bias is off.
     - bench startup from a supply ramp, largest thin-oxide gate voltage at
       every corner
     - Yes. ls_down has a gate clamp that follows its tail current. Bench startup gives 1.214, 1.204 and 1.260 V at tt, slow and fast (limit 1.32 V), against 2.80 V for the first cut.
   * - R17
     - The divider and gate benches run below the frequencies their rows name
       and drive cell 1 from a stiff source, at tt only.
     - major
     - Drive from cml_buf at 1.1 times that corner's ring top, at all corners.
     - benches divider, divider_high and gate at every corner
     - No. Not repaired yet.
   * - R18
     - The pump's charge law has a kink at the lock point, 1.39 times its
       outer slope.
     - major
     - Pump law in 20 ps steps at the trimmed codes, gain within 10 % of the
       mean slope; the model uses the measured law.
     - bench cp_lock at every corner
     - No. Not repaired yet.
   * - R19
     - The dump buffer sources only 100 uA, so the DN sink enters triode with
       UP held.
     - major
     - A dump buffer that sources and sinks full scale within 50 mV.
     - bench cp, dump node against vctrl at full scale
     - No. Not repaired yet.
   * - R20
     - The ring drifts 14.5 % at a fixed band against 5.3 % of span left.
     - fatal
     - Remove drift at its cause, then widen the span.
     - bench drift with the real bias at every corner
     - No. Bench drift still shows a margin of -9.2 % at tt.
   * - R21
     - The transistor run waited for the settling run's lock value.
     - major
     - The transistor run takes the lock voltage from the fitted tuning table.
     - CPU time of each run of bench loop
     - Yes. Both runs start at once within bench loop, 488 s and 491 s of CPU at tt, 9 minutes of wall time for the bench.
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
     - Yes at tt. Both ratio registers start at 24, the first period is skipped, and each later period is compared with the ratio in force logged at its first edge (the ratio loaded one edge earlier).
   * - R24
     - Drift judged at one supply misses the top of the usable range moving
       with the supply.
     - major
     - Calibrate at one supply limit and run at the other.
     - bench drift at every corner
     - No. Not repaired yet.
   * - R25
     - The pump law over +-1 ns is narrower than the modulator's swing.
     - minor
     - Measure over +-1.5 ns.
     - bench cp_lock at every corner
     - No. Not repaired yet.
   * - R26
     - With the real bias block the ring drifts 22 % over temperature.
     - fatal
     - A ring bias whose temperature coefficient cancels the core's, and a
       ground-referred converter.
     - bench drift with the real bias at every corner
     - No. Not repaired yet.
   * - R27
     - At slow band 15 stops oscillating inside the usable range.
     - fatal
     - Limit the steered share, judge oscillation by the swing at the end of
       a long run.
     - bench ring at every corner
     - No. Not repaired yet.
   * - R28
     - The ring bench measures the start-up mode and the thermal creep.
     - major
     - Measure after both have settled.
     - benches ring and drift
     - No. Not repaired yet.
