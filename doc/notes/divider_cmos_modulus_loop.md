# Divider: modulus loop of the CMOS 2/3 cells

## 1. Failure

Cells 2 to 4 of the chain (cmos_div23, 1.2 V) register dm = modin AND out on the rising clock edge into modout, and modin of cell n is modout of cell n+1, which is clocked by out of cell n. The modulus thus changed in the clock period that the flip-flop was about to sample, and the loop ck2, out2 (clock to output of cell 2), flip-flop of cell 3 clocked by out2, mod3, AND gate, setup of the modout flip-flop of cell 2 had to fit in one ck2 period.

At the slow corner (ss, vdd 1.14 V, vdd33 3.135 V, 125 C) this loop took about 0.7 ns against 0.66 ns. In bench model's divider deck (band 1, ring at 3.10 GHz, ratio 16, schematic) ck2 rose at 6.444, 7.106 and 7.768 ns, out2 rose at 7.361 ns and mod3 was high from 6.334 to 7.704 ns. dm of cell 2 was still high at the edge of 7.768 ns, so modout of cell 2 fired a second time at 8.16 ns and div_clk read periods of 4, 12, 4 and 12 ring edges instead of 16. The cells counted at tt and fast.

## 2. Fix

Each cell now takes modin through a latch (l_m1) that is open while out is low and holds while out is high. The AND gates for dm and for the swallow input read the latched modulus (modl). Because the next cell only moves its modout after out rises, the latch holds a settled value for the whole high phase of out, and the loop through the next cell leaves the timing path. The remaining path is ck, out, AND gate, setup, within one ck period, which the chain already met. The modulus is acted on one out period later than before, which shifts the swallow in the division cycle but leaves the count (N = 2 N' + p for every cell) and the width of every modout pulse unchanged.

The latch adds an inverter on out (outb) for its clock, a transmission gate with 0.5 um devices and two inverters (1 um PMOS, 0.5 um NMOS). The rest state of bench loop holds l_m1 with the other dynamic nodes (0 in cells 2 and 3, 1 in cell 4, where modin is tied high).

## 3. Result

The following table gives the highest ck2 frequency at which cells 2 to 4 count exactly at the slow corner, from a scratch deck of the three cells driven by a kit buffer (sg13g2_buf_4) from an ideal pulse, 45 to 60 ck2 cycles a run, schematic. Ratio 8 has every p low and ratio 15 every p high.

| Cell | Ratio 8 | Ratio 15 |
|---|---|---|
| Before | 1.40 GHz (2 and 6 at 1.50 GHz, exact again at 1.55 and 1.60 GHz) | not run |
| After | 2.20 GHz or more | 2.00 GHz (16 at 2.20 GHz) |

The lock point at slow puts ck2 at about 1.55 GHz, and 1.1 times the settled ring top (3.52 GHz) puts it at 1.94 GHz.

The following table gives the figures of the full chain with the latched modulus at the slow corner (schematic).

| Run | Condition | Figure |
|---|---|---|
| Bench model's divider deck, 33 ns | ring at 3.10 GHz, ratio 16 | 16, 16, 16, 16 ring edges a div_clk period |
| `signoff sim signoff/loft.toml divider --corner slow` | 3.877 GHz, 1.1 times the 3.524 GHz top | 3 count errors (ratio 19 wrong, 16 and 23 not seen), margin -51.6 ps, div_clk pulse 522.8 ps |

The error at 1.1 times the top was not traced to a cell. The cells alone count ratio 15 at 2.00 GHz and the test puts ck2 at 1.94 GHz, so either cell 1 or the small margin of cells 2 to 4 at ratio 19 is the cause. The divider bench at tt was stopped in its ring part to free a core, and the divider bench at fast and divider_high at slow were not run after this change, Only the cells alone were run at the other corners (the same scratch deck): they count ratios 8 and 15 exactly at 2.0 GHz at tt and at 1.0 and 2.5 GHz at fast, 30 to 45 ck2 cycles a run.
