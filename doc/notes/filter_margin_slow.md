# Filter: phase margin at the fixed pump current, slow corner

## 1. Failure

The project row lpf_lpf_pm_deg judges the filter schematic with a fixed pump current of 150 uA, a ring gain of 270 MHz/V and N = 24.3. At the slow corner the wcs resistors raise the crossover at that current to 2.66 MHz, above the 2.5 MHz top of the specification's bandwidth range, and the margin there is 53.9 degrees against 55. With the pump current trimmed for 2 MHz, as the loop runs, the margin is 59.2 degrees (row lpf_lpf_pm_2mhz_deg, met). Bench model gives 60.6 degrees after trim at tt.

## 2. Attempts

Each attempt changed one element of the lpf cell in a scratch copy of the netlist and reran the AC deck of bench lpf at its three corners. The following table gives the figures of lpf_post.py on those runs.

| Attempt | PM at 150 uA (tt / slow / fast) | Bandwidth at slow | Why it was not kept |
|---|---|---|---|
| Cell as built (R3 20 kOhm) | 58.4 / 53.9 / 61.1 deg | 2.66 MHz | |
| R3 14 kOhm | 60.0 / 55.8 / 62.3 deg | 2.67 MHz | The third pole moves to 38 MHz, 19 times the crossover. The design review (finding R9) keeps it below about 15 times, so that the modulator's noise stays filtered. |
| R3 12 kOhm (slow only) | 56.5 deg at slow | 2.68 MHz | As above, the pole moves further out. |
| C2 1.3 pF | 59.8 / 55.5 / 62.2 deg | 2.70 MHz | C3 with the ring_ctrl input (0.3 pF) would exceed C2/5, which finding R1 forbids. |
| R1 8.5 kOhm | 60.7 / 57.9 / 61.3 deg | 2.34 MHz | The trim constant (46 in loft_trim) assumes R1 = 10 kOhm and would have to become 54, with the pump current for 2 MHz rising to 100 to 282 uA. Not done in this cut. |
| R1 9 kOhm, R3 15 kOhm | 61.3 / 58.2 / 62.4 deg | 2.46 MHz | Both of the reasons above. |

A larger C1 with a smaller R1, which keeps the zero, is ruled out at slow by the row on the filter's input capacitance (54.8 pF against 56 pF).

## 3. Status

The cell is unchanged and the row stays open with its best figure of 53.9 degrees at slow. The R1 change is the one that meets it without breaking another rule, and it needs the trim constant changed in the logic, the model and bench model together.
