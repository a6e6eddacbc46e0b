# LOFT

LOFT is a fractional-N clock generator IP for system-on-chip clocking on IHP SG13G2. It makes 2.4 to 3.2 GHz from a 125 MHz reference in steps of 119.2 Hz (125 MHz / 2^20). A three-stage npn13G2 CML ring oscillator with a 4-bit switched-capacitor band is locked by a tri-state PFD, a current-steered charge pump and a third-order passive filter. A Vaucher chain of one CML and three CMOS 2/3 cells divides by 16 to 31, and a nested 1-3 delta-sigma modulator (a first-order accumulator on the 6 LSBs whose carry enters a MASH 1-1-1 on the 14 MSBs) dithers it. The CML core runs at 3.3 V and the CMOS at 1.2 V.

This release closes the calibration logic and runs every bench at the typical, slow and fast corners. Every analog leaf is an xschem schematic with its own testbench, and the logic (modulator, sequencer, band search, trim, lock detector, registers, monitor and reference watchdog) is synthesisable SystemVerilog. Bench model fits a numpy loop model to block runs at each corner and closes the RTL around it in cocotb. Bench loop shows lock in the two-run form of the specification: a settling run with transistor bias, controls, PFD, pump, filter and preset around a behavioural ring and divider, and ten reference cycles of the whole top on transistors started in lock. Bench model also measures ring_ctrl's tuning response at its corner, and the loop model carries it. The transistor run starts with the ring within 0.1 % of N f_ref and is judged on its own measured charge law, and the loop locks at tt, slow and fast (section 2.2). ngspice's check of the kit's bipolar limits runs in bench ring and in the transistor run and finds no device over its limits, with ring_ctrl's Q1 as the kit's npn13G2v (vce_max 2.2 V). The bands that the loop uses at slow and tt drift more over temperature than bench drift allows, and at slow the model's temperature ramp takes vctrl past the usable range (section 5).

## 1. Block diagram

```
 ref_clk 125 MHz --+------------> PFD --up/dn--> CP --> LPF --vctrl--> RING --+--> CML_BUF --> OUTBUF --> GATE --> clk_out
                   |              ^   (1.2 V)  (3.3 V) (3.3 V)  ^  (3.3 V)    |                  (1.2 V)
                   |              |                    PRESET --+ band[3:0]   |
                   |              +-- div_clk <-- CMOS 2/3 x3 <-- LS <-- CML 2/3 <-- CML_BUF
                   |                                  p[3:1]     mod, p0 (LS up)
                   +--> LOGIC: nested 1-3 modulator, ratio retiming, sequencer, band search,
                        trim, lock detect, registers, monitor, reference watchdog
 BIAS (beta multiplier) feeds every 3.3 V block.
```

The leaves are in cells/ (one xschem schematic each), the ring, the divider chain and the top are SPICE subcircuits in spice/ (ring.sp, divider.sp, loft_top.sp), the logic is in rtl/, the Python model in model/ and the testbenches in benches/, tb/ and tests/.

## 2. Results

The table below gives every row of the specification with its figure at tt, slow and fast. "Schematic" means the transistor schematic with estimated wire loads, simulated by ngspice. Nothing here comes from an extracted layout. Unless a row names its own run, the figures come from `.ci/run` of commit 324dee6 in a fresh clone with an empty HOME.

| Row of the specification | Limit | tt | slow | fast | Source and run |
|---|---|---|---|---|---|
| Lowest frequency, slowest band | at most 2.4 GHz | 1.447 GHz | 1.200 GHz | 1.775 GHz | schematic, bench ring |
| Highest frequency, fastest band | at least 3.2 GHz | 4.315 GHz | 3.387 GHz | 5.496 GHz | schematic, bench ring |
| Overlap of adjacent bands over the usable vctrl range (0.8 V to vdd33 - 0.9 V) | at least 20 % | 32.4 % | 27.2 % | 40.3 % | schematic, bench ring |
| Lock from band-search start | at most 20 us | 13.20 us | 17.51 us | 12.83 us | model with the RTL in cocotb, bench model: N = 19.2, 24.3 and 25.6, and the targets that the search may hand first to a band whose gain window misses them (3, 21 and none; 2 rejected at slow) |
| Bandwidth after trim | 1.5 to 2.5 MHz | 1.94 to 2.08 MHz | 1.91 to 1.99 MHz | 2.08 to 2.10 MHz | model with ring_ctrl's measured tuning response, bench model |
| Phase margin after trim | at least 50 deg | 58.1 deg | 56.8 deg | 59.5 deg | model with ring_ctrl's tuning response (lag at 2 MHz 2.47, 2.63 and 1.98 deg), bench model |
| Integrated jitter, 3.0 GHz fractional | at most 25 ps rms | not measured | | | the jitter budget is not built |
| Reference spur after trim | at most -35 dBc | not measured | | | bench spur not built |
| Monitor detects a 0.5 % error | within 1,024 cycles | 468 cycles | 468 cycles | 468 cycles | model with the RTL, bench model |
| Monitor never flags in lock | 0 flags | 0 | 0 | 0 | model with the RTL, bench model |
| Logic around the model | 0 failures | 0 | 1 | 0 | bench model; at slow the temperature ramp from -40 to 125 C takes vctrl from 1.703 to 2.609 V, past the usable range |
| Shortest output pulse on enable, disable or reference loss | at least 40 % | 47.6 % | 45.8 % | 48.1 % | schematic, bench gate at 3.2 GHz, the top of the output range, from stand-ins of the ring stage: ten enable edges, and out_en's edges stepped by 2 ps through clk_ring's rising edge, `signoff sim signoff/loft.toml gate --corner C` (section 2.1) |
| Power at 3.0 GHz | at most 40 mW | not measured | | | bench power does not run the ring yet (section 5) |
| Closed transistor loop locks | locked | locked | locked | locked | schematic, bench loop in two runs (section 2.2) |
| Model against transistors, phase step | within 20 % | 13.1 % | 10.6 % | 7.5 % | bench loop, settling run against the model (section 2.2) |
| Modulator bit-exact against numpy at 314573 and 157287 | 0 mismatches | 0 | | | bench logic (Icarus against model/dsm.py) |
| Modulator mean over a full cycle | exactly X/2^20 | 0 | | | bench logic |
| Outputs unknown after reset | 0 | 0 | | | bench logic, Icarus reset test of the modulator, ratio path and loft_logic |
| Logic testbenches | 0 failures | 0 | | | bench logic, eight self-checking Icarus testbenches (section 4.7) |
| Modulator flip-flops (stretch at most 52) | reported | 52 | | | bench logic, Yosys |
| In-band noise against a 20-bit MASH 1-1-1 (stretch at most 1 dB) | reported | +0.049 dB | | | bench logic, numpy model, DC to 2 MHz |
| Flow slack and routing | no negative slack, 0 violations | not measured | | | the flow is not built |
| Stretch: fractional spur | at most -45 dBc | -39.3 dBc | -39.2 dBc | -37.0 dBc | model, bench model with the pump law measured at the trim code |

### 2.1 Block benches

The block benches give these further figures on the schematic. The ring and drift rows come from `signoff sim signoff/loft.toml ring` and `... drift` with the band bleeds of ring_band (the note on the ring's top frequency), except the drift row of the loop's bands, which comes from the `.ci/run` of commit eb69633. At tt the ring post was completed from its own run plan after the bench's time limit, and at fast only bands 0, 1 and 15 were run. The cp_lock rows come from `signoff sim signoff/loft.toml cp_lock --corner C` with the output held at 0.8 V, mid-range and vdd33 - 0.9 V of each corner, on Gear integration, with the pump's switch-gate change that was later withdrawn (note "Pump charge at zero phase error across the vctrl range", section 7); the present pump gives +8.65 fC at tt, code 8, at the top of the range, the startup row from `signoff sim signoff/loft.toml startup --corner C` at -40 and 125 C on Gear integration, and the other rows from the sign-off run named in section 2.

| Bench | Figure | tt | slow | fast |
|---|---|---|---|---|
| ring | top band gain (200 to 350 MHz/V) | 291.6 MHz/V | 209.1 MHz/V | 400.8 MHz/V |
| ring | gain against the band's mean slope | 7.2 % | 8.9 % | 7.0 % (bands 0, 1 and 15) |
| ring | ring and ring_ctrl current, buffers | 3.29, 1.25 mA | 2.99, 1.42 mA | 3.77, 1.24 mA |
| drift | band 7: span left, drift, margin | 1.99, 0.92, +1.06 % | 2.12, 0.65, +1.47 % | 1.93, 0.87, +1.06 % |
| drift | loop's bands at N = 24 and 25, worst margin (at least 0) | 4 and 3, -2.181 % (band 3) | 1 and 0, -7.767 % (band 0) | 7 and 6, +0.436 % (band 6) |
| drift | temperature and supply shares | 1.79, 1.18 % | 1.58, 1.36 % | 1.80, 1.25 % |
| cp | UP and DN at code 32 | 200.0, 199.4 uA | 167.4, 167.0 uA | 236.7, 235.8 uA |
| cp | dump node against vctrl at full scale | 2.5 mV | 3.9 mV | 1.9 mV |
| cp_lock | local gain against the mean slope over +-1.5 ns, codes 8 and 40, mid-range (withdrawn change) | 6.66, 1.41 % | 6.17, 1.69 % | 4.75, 1.35 % |
| cp_lock | charge at zero phase error, codes 8 and 40, at 0.8 V, mid-range and vdd33 - 0.9 V (+-5 fC, withdrawn change) | -2.23, -1.33, +0.11; +0.19, +0.54, -1.93 fC | -2.07, -0.70, +0.56; +3.64, +4.61, +1.48 fC | -1.98, -1.61, +0.56; -1.60, -2.20, -3.72 fC |
| pfd | reset pulse, gain | 606 ps, 1.000 | 855 ps, 1.001 | 438 ps, 1.000 |
| preset | taps of vdd33, settling | 0.3006, 0.4705, 0.6402, 527 ns | 0.3023, 0.4721, 0.6400, 638 ns | 0.2996, 0.4700, 0.6404, 414 ns |
| startup | largest thin-oxide gate voltage, filter hold (-40 / 125 C) | 1.201 / 1.200 V, 0.11 / 0.16 mV | 1.187 / 1.162 V, 0.11 / 0.15 mV | 1.261 / 1.260 V, 0.12 / 0.18 mV |
| logic | failures, ratio margin | 0, 3.25 ns | | |
| model | calibration failures at -40 C with the corner's supplies (row calibration_cold) | | 0 | |

The ring's top (band 0, vctrl at vdd33) is set by the steering floor of ring_ctrl, 2.9 to 5.0 % above the top of the usable range. The benches gate, divider and divider_high read it from the ring's operating point (Top frequency of the ring, section 9) and find 4.469, 3.521 and 5.653 GHz at tt, slow and fast. The following table gives the figures of `signoff sim signoff/loft.toml gate --corner tt,slow,fast` (schematic). Bench gate's chain A drives the gate at 3.2 GHz with ten fixed enable edges, chain B holds it closed at the ring top, and chain S steps out_en's rise and fall by 2 ps over 30 ps on either side of clk_ring's rising edge at 3.2 GHz and reads where the gate's pass signal moves. The gate takes both of outbuf's outputs as its clock, and its last latch, open while the clock is low, moves pass only in the low phase (note "Output gate: pass moved near or inside a high phase of the clock").

| Bench | Figure | tt | slow | fast |
|---|---|---|---|---|
| gate | ring top | 4.469 GHz | 3.522 GHz | 5.653 GHz |
| gate | shortest pulse at 3.2 GHz: ten enable edges, enable sweep | 47.56, 47.65 % | 45.88, 45.81 % | 48.09, 48.13 % |
| gate | pass settled before the next rising edge in the sweep (at least 20 %), missed enable cycles | 38.04 %, 0 | 29.73 %, 0 | 41.86 %, 0 |
| gate | clk_out duty at 3.2 GHz, outbuf duty at the ring top | 51.78, 47.73 % | 49.05, 46.69 % | 51.47, 48.01 % |
| gate | stuck low at the ring top, enable latency | 1, 1.28 ns | 1, 2.33 ns | 1, 1.19 ns |
| outbuf | ring cycles at 2.4 and 3.2 GHz without one clk_out cycle, at -40, 27 and 125 C (none allowed) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |

outbuf amplifies cml_buf's swing with an npn13G2 pair on vdd33, whose resistor tail keeps the swing at 0.45 to 0.57 V over temperature, ahead of its AC-coupled inverters. Bench outbuf drives it and the gate from stand-ins of the ring stage at 2.4 and 3.2 GHz, with levels read from the ring on its own bias block at the run's corner and temperature, and counts 52 ring cycles in each run (`signoff sim signoff/loft.toml outbuf --corner tt,slow,fast`).

The divider benches drive the chain at 1.1 times the ring top read from the ring's operating point (4.916, 3.873 and 6.218 GHz). With cell 2's toggle flip-flop resized and div_clk stretched by a kit delay cell (div_stretch), `signoff sim signoff/loft.toml divider --corner C` and `... divider_high --corner C` count ratios 16 to 31 exactly at every corner, and the div_clk pulse is 688.4, 923.8 and 517.1 ps at tt, slow and fast (row at least 400 ps). The chain miscounts at 1.32 times the top at every corner, so the round-trip margin is 0 ps. ls_down's tail keeps 0.307, 0.281 and 0.322 V. The note on the toggle loop of cell 2 gives the cause and the attempts.

### 2.2 Closed loop

Bench loop fits the ring at the corner (band search at vmid with the neighbour check, then five points over the usable control range of the chosen band), extracts the filter's elements from an AC run of the lpf cell at the corner, sets the pump code by the trim law, and then runs its settling run and its transistor run in parallel, one ngspice thread each. The following table gives its figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, pump code | 4, 21 | 1, 24 | 7, 18 |
| settling run: lost edges, long pulses | 0, 0 | 0, 0 | 0, 0 |
| settling run: frequency error, worst 16-cycle mean phase error | 33.1 ppm, 30.6 ps | 30.6 ppm, 42.3 ps | 2.4 ppm, 37.6 ps |
| step_error_pct (model_agreement) | 13.1 | 10.6 | 7.5 |
| transistor run: ring frequency before pfd_en against N f_ref (within 0.1 %) | -0.0076 % | -0.0653 % | -0.0143 % |
| transistor run: count errors, cycles judged and right | 0 of 10, 10 and 10 | 0 of 10, 10 and 10 | 0 of 10, 10 and 10 |
| transistor run: charge gain, static offset (within 100 ps) | 0.1115 fC/ps, +74.1 ps | 0.1099 fC/ps, +73.3 ps | 0.1145 fC/ps, +72.0 ps |
| transistor run: kit SOA warnings | 0 | 0 | 0 |
| locked | 1 | 1 | 1 |

All columns come from the `.ci/run` of commit 324dee6 in a fresh clone with an empty HOME (schematic). The transistor run starts from a held state whose bias loads are the cells' own diodes, read from the netlists of the run. At the fitted table's lock voltage the ring of the top runs 0.52 to 0.69 % slow, so a trim run of the top up to pfd_en corrects the filter voltage by the table's local slope. The reference is then placed from the first div_clk edge, 1 ns late on the divider.

The net charge of each cycle is the current through a 0 V source between the pump and cpout, integrated over the cycle. The run counts as locked when every judged period has the right count, the fitted charge law q = a e + b has a positive slope, at least five cycles lie further than three residuals over a from the offset -b/a, and each of them draws charge of the right sign. The offset has its own row. This replaces the earlier criterion, in which every cycle with an error beyond 20 ps had to carry charge of its sign as estimated from the filter nodes. That estimate missed about 0.15 pF at cpout and erred by up to 4 fC a cycle, so a cycle at fast near the loop's own offset was judged wrong. All ten cycles now lie between -1.39 and -0.33 ns, so the offset is the fit's extrapolation and says nothing of the law near zero error, which bench cp_lock measures. The note "Loop: transistor run started in lock and judged on its charge law" gives the runs.

At about 5 s of CPU a simulated nanosecond a whole transistor loop of 2 to 3 us of settling would take 2.7 to 4.0 hours of CPU, so CI uses the two-run form and no full transistor loop has been run.

## 3. Set-up

The project needs the tools of the machine image (ngspice 45, xschem, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 PDK under PDK_ROOT) and the sign-off command `signoff`. `signoff` judges what the project builds against the locked limits in signoff/loft.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending.

The Python packages are listed in requirements.txt, and `make` and `make test` install them first (tools/setup.py) when one cannot be imported, so a new machine needs no other step. Two commands cover the work:

| Command | What it runs |
|---|---|
| `make` | netlists of every leaf, the closed loop at the typical corner (`signoff sim signoff/loft.toml loop --corner tt`), then the results table of that run |
| `make test` | what CI runs: netlists, co-simulation images, then `signoff run signoff/loft.toml` over every corner with the pytest suite beside it, and the CPU account of the run (section 3.1) |
| `make settle`, `make check` | the settling run or the transistor run of bench loop alone, at tt, for design work |

`bash .ci/run` installs the apt and pip packages, calls `make test` and prints the run's wall and CPU time as its last line. Single benches run with `signoff sim signoff/loft.toml BENCH --corner tt`.

### 3.1 CPU account

`make test` samples /proc every 0.5 s while `signoff run` goes on and prints the CPU-minutes of every bench process, corners and fault reruns (tools/cpu_sampler.py, tools/cpu_table.py). The sampled processes lose at most one interval each, and the remainder of the run's own CPU time is printed as "signoff and short processes". The account gates nothing.

The following table gives the account of the whole `.ci/run` of commit 324dee6 in a fresh clone with a copy of shared beside it and an empty HOME, on an otherwise idle 8-core machine. It ended SIGNOFF OPEN with both faults caught, in 2,815 s of wall time and 19,994 s of CPU by `/usr/bin/time`. The slow column of bench model holds its run at -40 C for the row calibration_cold.

| Bench | tt | slow | fast | Faults | Total (CPU-minutes) |
|---|---|---|---|---|---|
| model | 16.5 | 33.6 | 19.8 | 42.5 | 112.4 |
| loop | 19.5 | 18.8 | 21.6 | 0.0 | 59.9 |
| ring | 10.9 | 11.8 | 17.2 | 0.0 | 39.9 |
| cp_lock | 8.7 | 8.9 | 9.2 | 0.0 | 26.8 |
| drift | 6.9 | 12.9 | 5.6 | 0.0 | 25.5 |
| gate | 5.1 | 5.0 | 5.6 | 0.0 | 15.7 |
| startup | 4.5 | 4.6 | 5.1 | 0.0 | 14.2 |
| divider_high | 3.6 | 3.5 | 4.8 | 0.0 | 11.9 |
| divider | 3.1 | 2.8 | 3.8 | 0.0 | 9.7 |
| outbuf | 1.5 | 1.6 | 1.7 | 0.0 | 4.8 |
| pfd | 0.9 | 0.6 | 0.7 | 0.0 | 2.2 |
| power | 1.9 | 0.0 | 0.0 | 0.0 | 1.9 |
| logic | 0.8 | 0.0 | 0.0 | 0.8 | 1.6 |
| cp | 0.2 | 0.2 | 0.1 | 0.0 | 0.4 |
| preset | 0.1 | 0.1 | 0.1 | 0.0 | 0.2 |
| bias | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 |
| lpf | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| signoff and short processes | | | | | 4.0 |
| pytest | | | | | 1.0 |
| sampler | | | | | 1.0 |
| total | | | | | 333.2 |

Bench gate grew from 5.1 to 15.7 CPU-minutes with its enable sweep, a 313 ns run of chain S at each corner, and bench model gained the case lock_rejected (21 targets at slow, 3 at tt, none at fast; about half a CPU-minute at slow in a single run of the case). The account of commit eb69633, with the benches before these two, gave 415.4 CPU-minutes in 3,483 s, and runs of unchanged benches on other days differed by up to a factor of two with under 1 % of steal time in /proc/stat, so the totals of two days compare only loosely. The parts still to come are estimated at about 95 CPU-minutes (drawn CML 2/3 configuration 25, of which its DRC, LVS and extraction take under a minute and bench div23 3 to 4 CPU-minutes a corner in single runs; jitter budget in bench model with its fault rerun 25; spur with five samples 10 to 15; power from the held start 20 to 25; flow 5; second circuit fault 4 to 10). With them the run above would take about 3,620 s by its own ratio of wall to CPU time, under the 5,000 s allowed and well under CI's 7,200 s.

The benches were made cheaper without measuring less. The cocotb cases of bench model run without pytest's assertion rewriting, which recompiled numpy and scipy in every case, and the loop model imports scipy.signal only where it is used. cp_lock steps its law by 20 ps only within 0.3 ns of zero and by 100 ps out to 1.5 ns, and judges the charge at the ends of the vctrl range over five points (736 s at tt against 1498 s, note "Pump charge at zero phase error across the vctrl range", section 5). Bench ring lets its end-point tuning runs at slow serve as swing checks (980 against 1041 s). The loop model's steps are faster with identical records, and bench model runs one spur run for each FREQ word. Pools that follow signoff's job count were measured and did not cut the CPU of a run (note "CPU time of the benches", section 2). Bench loop's transistor run waits 3.8 ns instead of 9.7 ns for its first reference edge, but its trim run adds about 180 s, so the bench did not get cheaper. Every ngspice, Icarus and cocotb run inside a bench is stopped by a limit on its own CPU time.

## 4. Calibration and supervision logic

The logic top loft_logic (rtl/loft_logic.sv) holds the nested modulator and the ratio retiming together with the start-up sequencer, the band search with its neighbour check, the pump-current trim, the lock detector, the register block, the divider-edge monitor and the reference watchdog. Each part is one module in rtl/. Every calibration count is the difference of two samples of one Gray counter of div_clk edges, taken on reference edges, so each count is off by at most one edge.

### 4.1 Sequence

A write of CTRL with enable and start set begins the sequence, and a later write of start restarts it from the bias wait. The bias block is switched on and the filter is preset to vmid for 256 reference cycles. The band search then runs with the modulator off and p = 0 (ratio 16). It compares the div_clk count over 64 cycles with 4 N in four binary steps from band 8, counts the neighbour on the target's side of the last band tested and keeps whichever of the two counts is nearer 4 N. Each band step waits 4 cycles before its count opens.

The gain measurement presets the filter to one tap, waits 94 cycles and counts for 384 cycles, then does the same at the other tap. It starts at the tap on the target's side: vhi when the kept band's vmid count is below 4 N or the band was reached by a move to a slower band, vlo otherwise. A band whose counts do not satisfy count_lo <= 24 N <= count_hi (with count_hi > count_lo) is rejected, and the next band towards the target is measured. Where the first tap alone puts the target outside the band (count_lo above 24 N, or count_hi below it), the band is rejected at once without its other tap, unless the rejection points back to the band measured before. A rejection at the first tap adds 478 cycles (3.8 us), one after both taps 956 cycles (7.6 us).

The taps span only part of the usable vctrl range, which reaches at least 1/8 of the tap window below vlo and 3/16 above vhi at the low supply. In the top bands a band step is as large as a band's tuning between the taps, so at the slow process and low supply the gain windows of two adjacent bands can part while their usable ranges still overlap. A rejection that points back to the band measured before shows such a target. Each of the two windows is then extended by its share of its own count span (1/8 below count_lo, 3/16 above count_hi), and the band whose extended window holds the target with the smaller share of its extension used is kept, with its own counts for the trim. A band rejected at its first tap has only the tap on the target's side; its span is taken as that of its neighbour in this comparison, and if it is kept its other tap is measured (478 cycles) before the trim. Where neither holds it, and after a rejection at band 0 or 15, the search ends in calibration failure. The trim sets cp_code = round(46 N / (count_hi - count_lo)), halves rounded up, clamped to 1..63, with N exact to its 20 fraction bits. The arithmetic takes 15 cycles and runs while the filter is preset back to vmid for 94 cycles. Loop closure then turns the preset off, turns the pump and the modulator on and, 4 cycles later, releases pfd_en on a falling ref_clk edge. Lock is declared after four consecutive 64-cycle windows in which the div_clk count equals 64. From band-search start to loop closure the sequence takes 1,394 reference cycles (11.2 us) when no band is rejected, and 1,872 (15.0 us) after a rejection at the first tap.

After lock the detector keeps a running difference of divider and reference edges, cycle by cycle, and declares loss of lock when its magnitude reaches 2 (a ring 0.15 % off slips 2 edges within 1,400 cycles). The loop then stays closed and waits for four equal windows again, or, with CTRL automatic relock set, the sequence restarts from the band search after the filter has been preset to vmid for 94 cycles. The running difference and the monitor take the count two cycles late, so that a reference loss holds them first (section 4.4). out_en follows CTRL output enable only in the locked state, and stays low from any restart until lock is declared.

A target outside every band, or a ring that gives no div_clk edge, ends in the failure state with cal_fail set, the pump, PFD and output gate off, the filter at vmid and the band parked at 0 (target above every band, or no edge) or 15 (target below every band).

The following table gives the sequencer states, as read in STATUS[11:8].

| Code | State | Preset | Duration (reference cycles) |
|---|---|---|---|
| 0 | idle | off | until enable and start |
| 1 | bias wait | vmid | 256 |
| 2 | band search | vmid | 4 steps of 4 + 64 |
| 3 | neighbour check | vmid | 4 + 64 |
| 4 | vlo preset | vlo | 94 |
| 5 | vlo count | vlo | 384 |
| 6 | vhi preset | vhi | 94 |
| 7 | vhi count | vhi | 384 (4 to 7 in the order vhi, vlo when the target lies on the vhi side) |
| 8 | trim | vmid | 94 |
| 9 | loop closure | off | 4 |
| 10 | lock wait | off | 4 windows of 64 at least |
| 11 | locked | off | until loss of lock or reference loss |
| 12 | calibration failure | vmid | until start or disable |
| 13 | restart | vmid | 94, and until ref_lost clears |

### 4.2 Overrides

With CAL band override set, the written band drives the band pin at once, the band search is skipped and the gain range check is not applied. With CAL pump code override set, the written code drives cp_code at once and the trim result is not used. The gain measurement runs in both cases, and CAL reports its gain count.

### 4.3 Monitor

The monitor evaluates a 512-cycle window of div_clk edges every 256 reference cycles, from the same Gray counter sampled on the falling edge of ref_clk and taken two cycles late, and MONITOR reads the last window count (512 in lock). It arms at the first lock after loop closure and disarms when the loop is opened or ref_lost is seen. A window whose count differs from 512 by 2 or more, and whose two halves both ran armed, sets STATUS monitor failure.

At every loss of lock, in every mode of CTRL, the monitor also compares the edges since its oldest armed mark (513 to 768 cycles back once three steps ran armed) with the cycles since that mark. A difference of 2 or more sets monitor failure, and MONITOR then reads 512 plus the difference until the next window. With automatic relock the loss opens the loop about 300 cycles after a 0.5 % error begins, before a whole window holding it ends, and this judgement flags it. A 0.5 % error is flagged within 768 cycles plus the pipeline, or at the loss of lock if that comes first.

### 4.4 Reference loss

A two-bit Gray token advances on every falling edge of ref_clk. The watchdog samples it on div_clk and counts divider periods without a change, and raises ref_lost after two such periods while locked, or four otherwise. It runs on div_clk, so it sees a reference loss only while the ring runs. Because the compare is registered, ref_lost rises one divider edge later than the second empty period, about 21 ns (2.5 divider periods) after the first missing falling edge in lock. ref_lost gates cp_en, pfd_en and the locked pin after their flops, and gates out_en when CTRL stop on reference loss is set. Band, pump code and the ref-domain state hold while the reference is stopped, and the output keeps running (holdover) unless stop on reference loss is set. ref_lost clears after eight changes of the token are seen. When the reference returns, STATUS reference loss is set and the sequencer presets the filter to vmid for 94 cycles, waits for ref_lost to clear and restarts from the band search (or the vlo preset with a band override), with out_en low until lock. A loss during the bias wait restarts the bias wait instead. From the synchronised ref_lost until the restart opens the loop the monitor is disarmed and the lock detector is held, so the divider edges of a stop, which reach the ref domain in one jump when the reference returns, set neither monitor failure nor loss of lock. The lock detector's step and window count keep the full 12-bit width of the count.

### 4.5 Ports

The following table lists the ports of loft_logic.

| Port | Dir | Width | Domain | Meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | ref | 125 MHz reference |
| div_clk | in | 1 | div | divider output (rising edge is the event) |
| rst_n | in | 1 | async | reset, synchronised per domain |
| bus_addr | in | 4 | ref | register address |
| bus_wdata | in | 32 | ref | write data, taken on the rising ref_clk edge with bus_write high |
| bus_write, bus_read | in | 1 | ref | access strobes |
| bus_rdata | out | 32 | ref | read data of bus_addr (valid in the cycle after bus_read) |
| p | out | 4 | div | divider ratio minus 16, loaded on the rising edge of div_clk (through loft_ratio) |
| band | out | 4 | ref | ring band, 0 fastest, 15 slowest |
| cp_code | out | 6 | ref | pump code, unit 6.25 uA |
| preset_sel | out | 2 | ref | 0 vlo, 1 vmid, 2 vhi (ladder taps 0.30, 0.47, 0.64 of vdd33) |
| preset_en | out | 1 | ref | preset switches drive the filter to the selected tap |
| bias_en | out | 1 | ref | bias block on |
| cp_en, pfd_en | out | 1 | ref, gated by ref_lost | pump and PFD enables; pfd_en changes only on the falling edge of ref_clk |
| out_en | out | 1 | ref, gated by ref_lost | output gate enable |
| locked, ref_lost, cal_fail | out | 1 | | status pins |

### 4.6 Registers

The following table gives the register map. Every register resets to 0 except FREQ, which resets to N_int = 24 and X = 0. Unmapped addresses read 0. The reset of the ref domain is released on the second rising ref_clk edge after rst_n rises, so a write before then is lost.

| Addr | Name | Bits |
|---|---|---|
| 0x0 | CTRL | [0] enable, [1] start (write 1 starts calibration, reads 0), [2] output enable, [3] stop on reference loss, [4] automatic relock |
| 0x1 | FREQ | [19:0] X (fraction word), [24:20] N_int (19 to 25, a written value outside is clamped) |
| 0x2 | STATUS | [0] locked, [1] loss of lock (sticky), [2] reference loss (sticky), [3] calibration failure, [4] monitor failure (sticky), [11:8] sequencer state; sticky bits clear on a write of 1 |
| 0x3 | CAL | [3:0] band, [9:4] pump code, [25:16] gain count (count_hi - count_lo), [30] band override, [31] pump code override (with an override set, the written band or code is used and that calibration step keeps it) |
| 0x4 | MONITOR | [15:0] last window count of div_clk edges (512 in lock), or after a loss of lock 512 plus the slip judged there |

### 4.7 Verification

Bench logic (benches/logic.py) runs the Icarus testbenches below, adds their failures to logic.failures and synthesises loft_logic with Yosys, where a latch also counts as a failure and the flip-flop count is printed as logic.logic_flops. The system testbenches close the logic around a behavioural ring and divider (tb/tb_ring.sv) with an ideal loop, not around the loop model.

| Testbench | Checks |
|---|---|
| tb_sequencer | state order and durations (vhi tap first for a target above the kept band's vmid count), ratio 16 and preset during calibration, gain counts within one edge, pump code from the counts, pfd_en only on falling ref_clk edges, out_en low from a restart until lock |
| tb_band_search | four targets covering each path of the neighbour check, targets either side of all 15 band boundaries, each count within one edge, a band rejected by its gain range at its first tap (three gain windows, 1,868 cycles from band-search start to loop closure), targets between parted gain windows kept in either band with that band's gain count, a gap between the usable ranges of two bands, targets above and below every band, no div_clk |
| tb_trim | 20 hand-computed cases of the trim arithmetic with rounding and the 1..63 clamp |
| tb_lock | lock after four windows, a dropped edge restarting the window count, fractional lock at N = 19.2 and 25.6 held for 6,000 cycles, a ring 0.15 % fast and slow, a ring 1 % off, automatic relock |
| tb_monitor | exact ratio with no flag, +0.5 % and -0.5 % flagged within 1,024 cycles in the default mode and with automatic relock (four onsets each) |
| tb_stops | reference stops held high and low, 12 ns to 40 us in lock (the monitor's step timer swept over the return, both CTRL modes) and 20 ns, 2,016 ns and 40 us in the band search, vlo and vhi counts, trim and lock wait, with no loss of lock and no monitor failure after any of them; a 40 us stop in the vhi count with band override, after which both taps are counted again |
| tb_watchdog | reference stopped in lock (holdover, stop on loss, stopped high), mid-search and in the bias wait, return and relock |
| tb_registers | reset values, read timing, clamping, sticky bits, overrides |
| tb_reset | no unknown output of the modulator, the ratio path and loft_logic after reset |

### 4.8 Logic around the loop model

Bench model (benches/model_bench.py) measures at its corner the ring's tuning table in every band, ring_ctrl's tuning response (an AC run of the ring at the lock point of N = 24.3, fitted with a pole, a delay and a zero), the pump's unit current and charge law at the trim code, the filter (an AC run of the lpf cell), the preset taps and the divider's delay, fits the numpy loop model of model/events.py to them, and runs the cocotb tests of tb/cocotb around loft_logic in Icarus. The model gives div_clk from the ring phase and the ratio, and takes band, cp_code, the preset controls, the enables and p from the RTL. The cases are cold start to lock at N = 19.2, 24.3 and 25.6, bandwidth and phase margin after the RTL's own trim, the monitor on +0.5 % and -0.5 % errors with spread onsets and one onset each with automatic relock, 20,000 cycles in lock at five words, targets on either side of each band boundary and where the gain windows of adjacent bands meet, targets that the search hands first to a band whose gain window misses them (midway between the midpoint of two bands' vmid frequencies and the nearer band's window edge, where that edge lies beyond the midpoint), whose worst lock time is model.rejected_lock_time_us and also counts in model.lock_time_us, a reference that stops mid-search and, held high, in lock (2,016 ns, then 20 ns), with STATUS loss of lock and monitor failure clear after each, a target above every band, a ring that gives no count, relock after a ratio change and a temperature ramp from -40 to 125 C in lock. Every failed check counts in model.logic_failures, and those of the cold starts and band targets also in model.calibration_failures.

## 5. Open items

Every row and part of the specification that is not met or not built is listed, with its reason, in signoff/pending, which CI prints. The main ones are these:

- The bands that the loop uses drift more over temperature than band 7, for which ring_ctrl's temperature mix was set. Bench drift now judges them and misses its margin at slow (-7.767 %, band 0) and tt (-2.181 %, band 3) in the `.ci/run` of commit eb69633. At slow the cocotb temperature ramp at N = 24.3 (band 1) takes vctrl from 1.703 to 2.609 V, past the usable range's top of 2.235 V. Nine attempts are recorded in the note on the ring's drift, section 6.
- The filter's margin at the fixed 150 uA of its own row is 53.9 degrees at slow, where that current puts the crossover at 2.66 MHz. Three attempts each break another rule of the filter.
- The pump's zero-error charge reaches +10 fC at the top of the usable vctrl range. Its fix met the row in bench cp_lock, but broke the settling run's operating point at slow and fast, and with nodesets that mend it the transistor run's static offset came out at +101.4 ps at tt; nine attempts are recorded (note "Pump charge at zero phase error across the vctrl range").
- The top band's gain is 401 MHz/V at fast against its 350 MHz/V row, and the buffers draw 1.42 mA at slow against 1.3 mA. Three or more attempts of each are recorded.
- Power at 3.0 GHz is not measured, because bench power does not use the held start of the transistor run yet.
- The transistor reference-loss bench, the jitter budget, the spur bench, the drawn CML 2/3 cell, the flow, the second circuit and the layout faults, the crossings run and the datasheet are not built.

Design failures met on the way, with their cause and fix, are kept in doc/notes/. The review of the plan and the run or test that covers each finding are in doc/design_review.rst.
