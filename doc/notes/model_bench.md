# Loop model bench

## 1. Design

Bench model fits the numpy loop model to block runs at the corner that it runs at, closes the logic (rtl/loft_logic.sv in Icarus, through cocotb) around that model, and reads the fractional spur from the same model. Every block run is a plain deck under benches/ (model_*.sp) whose .param lines the script fills in, with the corner's header and netlist, one ngspice thread each and three at a time. The fit is written to the run folder and read only by the cocotb cases of the same run. Nothing is taken from another bench.

## 2. Block runs

The following table lists the runs of one corner.

| Deck | Runs | What the model takes from it |
|---|---|---|
| model_preset.sp | each tap open and with 20 uA into c1node, first of all | tap voltages, ladder and switch resistance |
| model_ring.sp | 16 bands at 0.8 V, the three measured taps and vdd33 - 0.9 V, 11 ns each | tuning table of every band, with the bias block in place; frequency from 6.5 ns on, where the swing stays above 0.1 V to the end of the run |
| model_ring.sp | band in use at its lock voltage, at -40 C and 125 C | drift factor against the corner temperature |
| model_ring.sp | band in use at vmid over 30 ns | check of the 6.5 ns window (ring_window_error_pct) |
| model_pump.sp | PFD and pump at the trim code of N = 24.3, four runs | charge per reference cycle against phase error, 20 ps steps within 0.3 ns and 100 ps steps out to 1.5 ns |
| model_unit.sp | UP current at codes 16 and 48 | unit current, which scales the law to other codes |
| model_lpf.sp | AC run of lpf with the ring_ctrl gate load | R1, C1, C2, R3, C3 fitted to v(cpout), v(c1node) and v(vctrl) |
| model_divider.sp | ring, bias and divider chain at ratio 16 | ring edge to div_clk delay |
| model_tuning.sp | AC run of the ring at rest, band and vctrl of lock at N = 24.3 | ring_ctrl's tuning response H_tune, a pole, a delay and, where it leads, a zero |

## 3. Loop model

The model (model/events.py) advances from event to event. Between events the pump current and the preset are constant, so the filter node voltages follow the exact solution of the third-order network, with the preset added as a Thevenin source (ladder resistance to a common point, one switch resistance to cpout and one to c1node). The ring follows v(vctrl) through ring_ctrl's tuning response H_tune, a pole, a delay and a zero, whose states are added to the network, with the delay as its first-order Pade all-pass. The ring frequency is linear in that tuned voltage along each table segment and is scaled by the drift factor at the model temperature, so the ring phase is integrated exactly. A divider period ends when the ring phase reaches its ratio in ring cycles, div_clk rises one chain delay later, and the ratio of that period is the one that the logic loads on that edge. The tri-state PFD drives the pump at its mean current between the two edges, and the rest of the measured charge (offset and kink) goes in while the PFD resets. cp_en, pfd_en and bias_en gate the pump, the PFD and the ring. A table point where the ring has no real swing is kept as a stopped point, and the ring is taken to stop halfway between it and the nearest running point, so that a loop which drives vctrl there loses its divider edges.

## 4. Logic cases

The following table lists the cocotb cases (tb/cocotb/test_loft.py). Each runs in its own Icarus process.

| Case | Checks and figures |
|---|---|
| lock_judged | cold start at N = 19.2, 24.3 and 25.6; lock time from band-search start to within 100 ppm; unity-gain frequency and phase margin at the band, code and vctrl reached, with half a reference period of delay (with H_tune) |
| monitor_fast, monitor_slow | +0.5 % and -0.5 % divider frequency error from 8 onsets 32 cycles apart; cycles to the STATUS monitor flag |
| quiet_judged, quiet_middle, quiet_integer | 20,000 cycles in lock at 19.2, 25.6, 24.3, 24 + 314573/2^20 and 22; every monitor flag, ref_lost and loss of lock counts as a false flag |
| bands_even, bands_odd | targets 0.2 % either side of each band boundary at vmid within 19.2 to 25.6; vctrl within 0.8 V to vdd33 - 0.9 V after lock |
| reference_stops_in_search | 2 us without reference during the band search; ref_lost, cp_en and pfd_en low, relock after its return with out_en low until lock |
| reference_stops_in_lock | 2 us of holdover with stop on reference loss; band and code held, out_en low, vctrl step, relock |
| calibration_out_of_range | every band scaled below the target; cal_fail, band 0, out_en low |
| calibration_no_count | a ring that never runs; cal_fail, band 0, out_en low |
| relock_new_ratio | lock at 19.2, new word 25.6 and a new start |
| temperature_ramp | calibration and lock at -40 C, ramp to 125 C over 5,000 cycles, 1,000 cycles held; no loss of lock, vctrl within the usable range |

## 5. Fractional spur

The nested modulator sequence drives the fitted loop with the measured pump law at the band and code that the calibration picks. The ring phase is sampled at each reference edge over 8,192 cycles after 1,500 cycles of settling, and the largest line (power of the Blackman-Harris main lobe, carrier lobe excluded) gives the spur as 20 log10 of half its peak phase. The words are the judged ratios, the 3.0375 GHz point and 24 + 1/1024, 4/1024 and 16/1024, whose spurs fall inside the loop bandwidth.

## 6. Limits of the model

H_tune is measured at rest at one band and vctrl and applied to every band. Of the steered and the fixed tail the model takes the one that lags more, because the weight of each in the ring frequency is not measured. The drift factor is measured at one band and vctrl and applied to every band. The preset's switch resistance is its small-signal value at the tap. The pump law at codes other than the measured one adds the unit current times the code difference to its slope.

## 7. Results

The following table gives the figures of `signoff sim signoff/loft.toml model --corner CORNER` on the schematics, with three ngspice runs at a time, after the model took ring_ctrl's tuning response (note "ring_ctrl tuning response in the loop model", which also gives the static figures of the same runs).

| Figure | tt | slow | fast |
|---|---|---|---|
| lock_time_us | 13.216 | 13.032 | 12.928 |
| bw_min_mhz, bw_max_mhz | 1.9409, 2.0757 | 1.8226, 1.9748 | 2.0746, 2.0970 |
| pm_min_deg | 50.43 | 47.67 | 53.13 |
| pm_min_deg with a static ring (same blocks, H_tune = 1) | 60.65 | 59.41 | 61.59 |
| tuning_lag_2mhz_deg | 9.90 | 11.98 | 8.09 |
| monitor_detect_cycles | 564 | 564 | 564 |
| monitor_false_flags | 0 | 0 | 0 |
| logic_failures | 0 | 1 (temperature_ramp) | 0 |
| frac_spur_dbc | -40.37 | -42.94 | -38.62 |
| pump_law_local_gain_pct | 16.69 | 6.39 | 29.38 |
| ring_drift_m40c_pct, ring_drift_p125c_pct | +1.306, -1.991 | +6.803, 0 | 0, -1.990 |
| bench_cpu_s, bench_wall_s | 2227, 1006 | 2022, 827 | 2513, 1200 |

The phase margin at the slow corner is under the specification's 50 degrees, because ring_ctrl's tuning path lags by 12 degrees at the crossover there. The failure at slow is the temperature ramp. The loop at N = 24.3 runs in band 1, whose frequency at a fixed vctrl falls far more from -40 to 125 C than band 7's, and vctrl rises from 1.698 to 2.597 V, past the usable range's top of 2.235 V. The wall times are those of a machine shared with other runs.

The two later runs at tt of section 8 (same command, design of that time) give pm_min_deg 58.09, tuning_lag_2mhz_deg 2.461, bw_min_mhz 1.9487, bw_max_mhz 2.0852, lock_time_us 13.120 and frac_spur_dbc -39.26. Slow and fast were not rerun then.

## 8. CPU time

Bench model reports its own CPU account: spice_cpu_s for the block runs, spur_cpu_s for the spur thread, cocotb_cpu_s for the cases (each case's CPU, Icarus included, is kept in cocotb/summary.json) and bench_cpu_s for the whole command with its children. The following table gives where the CPU of `signoff sim signoff/loft.toml model --corner tt` goes (schematic, after the changes below, one-minute load 7 to 18 on the shared machine).

| Part | Runs | CPU |
|---|---|---|
| ring table (model_ring.sp, 11 ns) | 80 | 966 s (7.7 s to 17.5 s a run) |
| pump law (model_pump.sp) | 4 | 233 s |
| divider delay (model_divider.sp) | 1 | 96 s |
| drift (model_ring.sp at -40 C, 125 C and 27 C) | 3 | 40 s |
| window check (model_ring.sp, 30 ns) | 1 | 31 s |
| unit, tuning, preset, lpf | 4 | 5 s |
| cocotb cases (Icarus and the loop model) | 14 | 321 s |
| fractional spur (loop model, 7 words, 6 runs) | 1 thread | 22 s |
| rest (fit, Python start-up) | | 3 s |

Every block run is kept. Each table point enters the ring tables that the trim, the lock and the spur read, the pump law needs its 20 ps steps within 0.3 ns of zero (note "Pump law: points out to 1.5 ns"), and the ring runs keep the guessed time step because a change of step moves the trim code at slow (section 2). The cost of these runs was left as it is.

The CPU was cut in the loop model, which every cocotb case and the spur run step about ten times a reference cycle:

- The modal step (events._Network and LoopModel._solve) writes phi1 and phi2 out in line, leaves phi2 out for an undriven mode, keeps the modal drive of each pump current and preset, and multiplies a four-state network (a tuning pole without delay, as at tt) term by term. The sums are the same, term for term, so the records are equal to the last bit. This was checked on the static ring, a tuning pole alone and a pole with delay and zero, with the preset, in 21 records of up to 900 cycles, with Python 3.11.7. From Python 3.12 on, sum() adds floats with compensation, so there the four-state records of the old code would differ from these in the last bits.
- The spur run is made once for words that give the same FREQ value, band and code. N = 24.3 and the jitter point 24 + 314573/2^20 both give 314573, so their rows now share one run.

The following table compares the two runs of `signoff sim signoff/loft.toml model --corner tt` on the schematics, before and after these changes. Every printed figure of the bench is equal in the two runs, so only a few are shown.

| Figure | Before | After |
|---|---|---|
| lock_time_us | 13.120 | 13.120 |
| bw_min_mhz, bw_max_mhz | 1.9487, 2.0852 | 1.9487, 2.0852 |
| pm_min_deg | 58.09 | 58.09 |
| monitor_detect_cycles, monitor_false_flags | 564, 0 | 564, 0 |
| logic_checks, logic_failures | 156, 0 | 156, 0 |
| frac_spur_dbc (n24k16) | -39.26 | -39.26 |
| spur_n24p30_dbc, spur_n24p3_dbc | -48.88, -48.88 | -48.88, -48.88 |
| spice_cpu_s | 1470 | 1371 |
| cocotb cases, CPU | 347 s | 321 s |
| bench_cpu_s | 1878 | 1717 |
| `/usr/bin/time` user + system, wall | 1881 s, 1005 s | 1720 s, 1092 s |

The block runs are the same decks in both, so the 99 s between their CPU times is the scatter that the load of the machine gives (note "CPU time of the benches", section 2). The cocotb figure before the change is the sum of the Icarus processes as sampled every 3 s. Run alone one after the other on the same fitted blocks, quiet_integer took 35.4 s before and 27.8 s after (`tb/cocotb/run.py --case quiet_integer`, build included, equal records), and the spur of the seven words 25.4 and 25.8 s before against 17.2 and 20.8 s after.
