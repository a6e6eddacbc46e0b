# Divider benches: test frequency below the ring top

## 1. Failure

The first divider benches drove cell 1 through 150 Ohm from an ideal pulse at a fixed 4.6 GHz, five times stiffer than cml_buf, and were judged at tt only. The ring reaches about 4.45 GHz at tt with band 0 and vctrl at vdd33, so 1.1 times its top is 4.9 GHz, above the frequency tested, and at the fast corner the gap is larger still. The round-trip row compared a computed delay with a budget, and said nothing about the frequency at which the chain stops counting.

## 2. Fix

Each bench now measures the ring's top itself. The ring of the design (band 0, vctrl at vdd33 through 1 kOhm, the loads of the ring bench) runs from rest, and eight periods are read after 11 ns, because the ring only starts once its emitters have settled, about 9 ns after the supplies. The ring is then stopped and the chain is driven through cml_buf, as in the ring, from a source that hangs from vdd33 like the stage's load and repeats the stage levels and 20-80 % edge that the ring run measured, behind 300 Ohm.

The chain then runs twice in one transient: at 1.1 times the ring top, then at 1.2 times that. The post script finds the two parts from the input clock alone. The count rows are judged on the first part. The margin row is the period of the first part less the shortest period that counted exactly, so 0 ps means that the chain counts at 1.1 times the top and not at 1.32 times it. With no exact part the figure is the bound one step below, which is negative. The round trip is still printed (roundtrip_ps).

The ratio register is a 3-bit counter on div_clk, with p3 held, so that each bench steps through its eight ratios in one pass. Each part lasts the first partial period, one settling period and the eight ratios.

## 3. Result

The following table gives the figures of `signoff sim signoff/loft.toml divider --corner C` and `... divider_high ...` with the first-cut ls_down. The margin is 0 ps wherever the chain counts at 1.1 times the top but not at 1.32 times it.

| Corner | Ring top | Test | Errors 16-23 | Errors 24-31 | Errors at 1.32x | Round trip | div_clk pulse |
|---|---|---|---|---|---|---|---|
| tt | 4.452 GHz | 4.897 GHz | 1 | 0 | 8 and 8 | 616 ps | 433 ps |
| slow | 3.548 GHz | 3.903 GHz | 4 | 4 | 8 and 8 | 907 ps | 498 ps |
| fast | 5.621 GHz | 6.184 GHz | 0 | 0 | 2 and 2 | 483 ps | 314 ps |

The benches cost 5 to 6.5 minutes of CPU a corner: about 60 s for the ring, then about 190 time points a nanosecond of chain at 17 ms each. The step count is set by the edges, not by the step limit (1/25 of the input period), and a looser relative tolerance (2e-3) saved only 10 %.
