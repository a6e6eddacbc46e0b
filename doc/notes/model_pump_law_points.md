# Pump law: points out to 1.5 ns

## 1. Attempt

To cut the bench's CPU time, the pump law was measured with 200 ps steps from 0.5 ns to 1.5 ns on each side instead of 100 ps steps from 0.4 ns, in two runs (one for each sign of the error) with the 20 ps points first and the coarse points going outward. This takes 45 reference cycles instead of 59. At slow (`signoff sim signoff/loft.toml model --corner slow`, from the schematic, trim code 27) the fine points matched the four-run law exactly, and the figures moved as follows.

| Figure | Four runs | Two runs, 200 ps outer steps |
|---|---|---|
| pump_law_slope_ua | 141.037 | 140.726 |
| pump_law_local_gain_pct | 6.39 | 6.42 |
| pump_law_offset_fc | 1.061 | 1.061 |
| frac_spur_dbc | -41.14 | -41.15 |
| spur_n19p2_dbc | -51.36 (5.43 MHz) | -47.11 (0.12 MHz) |
| spur_n24k1_dbc | -46.23 (0.12 MHz) | -48.82 (13.37 MHz) |
| law CPU time | not recorded | 285 s |

## 2. Why it was withdrawn

A cycle's charge depends on the error of the cycles before it. After a 200 ps step the charge moves by up to 1 fC and takes about five cycles to settle, so the outer points differ from the four-run law by up to 0.96 fC. The spur of each word is set by the law out to the largest modulator error, and two of the seven words moved by 2.6 dB and 4.3 dB with the same fitted loop otherwise (the law alone was swapped into the slow blocks to check this). The four runs are kept.
