# Static phase offset of the pump

## 1. Failure

With both PFD inputs driven by sg13g2_buf_1 from one edge (zero phase error) and the pump output held at 1.55 V, the first cut of cp delivered a net charge of +37 fC a cycle at code 38 and +7.9 fC at code 15. The closed loop at tt balanced this with the divider edge early by 58 ps (settling run) to 107 ps (transistor run).

The PFD was not the cause. With equal input edges its UP and DN pulses at the pump inputs were 551.2 ps and 549.6 ps wide, and the switch gates were on for 617 ps (UP) and 608 ps (DN). The error came from the UP steering pair. Its dump switch gate (upo) was taken first from the shifter and the filter switch gate (upob) one inverter later, so at the start of every UP pulse MW2 opened before MW1 closed. In that gap the UP source charged su from 1.83 V to 2.76 V, and MW1 then emptied that charge onto cpout as a current peak of about 500 uA at code 38. The DN pair has its gap at the end of the pulse instead, where the charge is drawn from the dump node and never reaches cpout. The charge split of each branch at code 38 is given in the table below.

| Charge at code 38, 1.55 V | UP | DN | Net |
|---|---|---|---|
| First cut | 166.4 fC | 129.4 fC | +37.0 fC |
| Filter gate first | 130.7 fC | 129.5 fC | +1.2 fC |

## 2. Fix

The UP shifter now drives the filter switch gate first (upx, then upob, two stages from the fast latch edge), and upo is an inverter of upob (MU9, MU10). Each filter switch is therefore turned on before its dump switch opens and released before its dump switch closes, in both branches, so the gap charge of both branches goes to the dump node. No device of the current path, the dump buffer or the PFD was changed.

## 3. Results

Bench cp_lock now runs codes 15 and 38 at zero phase error with the output held at 1.55 V and reports both charges and the larger of the two with its sign. The results at tt are listed below.

| Figure | First cut | Now |
|---|---|---|
| q_net15_fc | +7.9 | -3.10 |
| q_net38_fc | +37.0 | +1.13 |

The remainder is a fixed charge of about -6 fC (channel charge and gate feedthrough of MW1 and MW3, which do not cancel) plus a width term of about +30 ps times the pump current. Slowing the rise of upob (MU8 at 3 um) moves the width term, giving -1.6 fC at code 15 but +5.5 fC at code 38, so the width alone cannot bring both codes within 2 fC. A narrower UP switch (14 um) made code 15 worse (-3.8 fC). Both codes within 2 fC will need the fixed charge removed, for example with half-size dummy switches on cpout driven in antiphase.

In bench loop at tt (`signoff sim signoff/loft.toml loop --corner tt`) the settling run now settles at a mean phase error of +21 ps (worst 16-cycle mean 34.6 ps against 78.9 ps before), and the transistor run fits 93.3 fC/ns times the error plus 2.9 fC, so it balances at -31 ps, against -107 ps before. The two runs differ in how div_clk reaches the PFD (the divider's own CMOS cell in the transistor run, sg13g2_buf_1 in the settling run), and the share of that in the remaining difference has not been measured.

Bench cp_lock has since become a sweep of the whole charge law at codes 8 and 40 at every corner, described in the note on the kink in the pump law.
