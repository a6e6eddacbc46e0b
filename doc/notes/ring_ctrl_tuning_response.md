# ring_ctrl tuning response in the loop model

## 1. Design

ring_ctrl turns v(vctrl) into the steered tail current of every ring stage (itune, which feeds the cross-coupled pair) and takes the same current away from the fixed tail (ifix, which feeds the input pair). The steered current passes the follower M12 with its source resistor, the sense diode M14, the steer mirror M15 and M17, and the itune diode in each stage. The fixed tail goes one mirror further, through the tune diode M20 and the sink M25. Every node on the way is a diode-connected device with a 2 um channel, so the path has poles in the tens of megahertz and adds phase lag at the loop's 2 MHz crossover. The loop model now takes this response, measured at its corner, as H_tune(s) in the ring term of the open-loop gain, which becomes Kv/s times H_tune(s).

## 2. Measurement

Bench model runs benches/model_tuning.sp once a corner. The deck holds the ring with the bias block, its buffer loads and outbuf, as model_ring.sp does, at rest at its balanced operating point. The band and v(vctrl) are those of lock at N = 24.3 read from the corner's tuning table. An AC source drives vctrl through 1 kOhm, and the response is read at the gates of stage 1's itune and ifix tails, divided by v(vctrl) and normalised to its value at 10 kHz.

Each path is fitted over 0.1 to 20 MHz. A single pole is taken if its phase lies within 0.5 degree of the measured phase from 0.5 to 5 MHz, and otherwise a pole and a delay, which must then meet the same limit. At every corner a single pole misses that limit, because the phase falls faster than the magnitude, and the pole and delay fit within 0.17 degree. With the capacitor across the follower's resistor of ring_ctrl (note "Phase lag of the ring_ctrl tuning path") the response also leads, so a third form, a pole, a delay and a zero, is tried when neither of the first two fits. At slow it fits within 0.07 degree with the zero at 12.98 MHz, the pole at 18.97 MHz and a delay of 7.46 ns (`signoff sim signoff/loft.toml model --corner slow`, schematic), while at fast a single pole at 57.9 MHz fits within 0.09 degree (the fit run on a scratch AC run of the same deck). The two tails move in opposite directions and the ring frequency follows both, so its own response lies between theirs. Their weights are not measured, so the model takes the path that lags more (ifix at every corner), which bounds the phase margin from below. With the steered path's fit in its place, pm_min_deg would be 0.58 to 0.78 degree higher on the same runs (51.08 at tt, 48.45 at slow, 53.71 at fast).

The following table gives the measured response from the schematic, from `signoff sim signoff/loft.toml model --corner tt`, `--corner slow` and `--corner fast`. The lag and the -3 dB frequency are read from the AC data.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, v(vctrl) of the run | 4, 1.8834 V | 1, 1.5843 V | 7, 1.8609 V |
| steered path lag at 2 MHz (tuning_steered_lag_2mhz_deg) | 9.21 deg | 11.07 deg | 7.51 deg |
| fixed path lag at 2 MHz (tuning_fixed_lag_2mhz_deg) | 9.84 deg | 11.87 deg | 8.06 deg |
| fixed path -3 dB frequency | 18.9 MHz | 15.9 MHz | 23.1 MHz |
| fitted pole (tuning_pole_mhz) | 18.98 MHz | 16.00 MHz | 23.10 MHz |
| fitted delay (tuning_delay_ns) | 5.398 ns | 6.745 ns | 4.359 ns |
| fitted lag at 2 MHz (tuning_lag_2mhz_deg) | 9.90 deg | 11.98 deg | 8.09 deg |
| worst phase error of the fit, 0.5 to 5 MHz (tuning_fit_misfit_deg) | 0.086 deg | 0.169 deg | 0.037 deg |

## 3. Loop model

The open-loop gain and phase carry H_tune exactly. The time-domain runs (the phase and frequency steps of the linear model, and the event model that the cocotb cases and the fractional spur use) add the pole and the delay as states of the filter network, with the delay as its first-order Pade all-pass, and the ring follows their output. The cocotb cases compute bandwidth and phase margin with H_tune at the ring gain and pump code that each judged ratio reached.

## 4. Results

The following table compares the loop figures of the same block runs with and without H_tune. The figures with H_tune are those of the three bench runs above. The static figures come from the lock_judged case run again on each run's fitted blocks with H_tune set to 1 (`python3 tb/cocotb/run.py --case lock_judged` on the run's loop_blocks.json). All are from the model fitted to the schematic.

| Figure | tt static | tt | slow static | slow | fast static | fast |
|---|---|---|---|---|---|---|
| pm_min_deg | 60.65 | 50.43 | 58.90 | 47.67 | 61.59 | 53.13 |
| bw_min_mhz | 1.9503 | 1.9409 | 1.9097 | 1.8226 | 2.0823 | 2.0746 |
| bw_max_mhz | 2.0871 | 2.0757 | 2.0579 | 1.9748 | 2.1050 | 2.0970 |
| lock_time_us | 13.144 | 13.216 | 12.704 | 13.032 | 12.808 | 12.928 |

At the slow corner the phase margin falls to 47.67 degrees at N = 24.3, under the specification's 50. With H_tune the calibration there also trims one code lower at every judged ratio (26 against 27 at N = 24.3), whose cause was not traced, and this lowers the bandwidth. At those codes the static margin would be 59.41 degrees, so the lag itself costs 11.7 degrees at the crossover. The filter and the row are unchanged. The margin must come back from a faster ring_ctrl, whose lag at the crossover must fall by about 2.4 degrees at the slow corner. At tt the margin is 0.43 degree above the limit.
