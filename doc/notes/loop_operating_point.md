# Loop: no operating point for the whole top

## 1. Failure

The first closed-loop decks started from an operating point of the whole top, as every block bench does. ngspice failed it every time, after dynamic gmin, true gmin and source stepping and the transient fallback. A bisection of the top gave these cases:

| Deck | Operating point |
|---|---|
| core alone (controls, bias, PFD, pump, filter, preset) | fails, converges with a 1 TOhm shunt on every node |
| ring, bias, output buffer and gate | converges |
| cml_div23 alone with DC inputs | fails (trouble with a VBIC device of a holding latch) |
| cml_div23 alone, nodesets from a run that ends with its clock held | converges |
| whole top, any of the above aids | fails (trouble with the ring's first input HBT) |

A start from zero with uic failed on the same devices. With the supplies stepped, the VBIC thermal node of an ls_down follower went to NaN. With ramped supplies and trap integration the run stopped at 231 ns, as the bias came up. With Gear integration the run completes, but the ring stays at its balanced point and, once kicked, the ls_down follower fails again.

A start from zero also waits about 0.5 us for the bias, because the start-up kick has to charge about 2 pF of mirror gates with 25 uA. At the 10 ps steps that the ring needs, that is over 90 minutes of CPU for the whole top.

## 2. Fix

The settling run (behavioural ring and divider, every other block as transistors) starts from zero with ramped supplies and the filter preset by .ic, and the PFD is enabled only after 72 reference cycles, when the bias has settled. It has no VBIC device, so it runs.

The transistor run is not fixed. Its operating point is still not found, so the loop bench stops there and the rows that it feeds stay open. The next step is to make cml_div23 and ls_down converge on their own (nodesets inside the block are not possible in ngspice, so the latches need a defined DC state), and to keep the LV gates of ls_down below 1.2 V while ibias is off. With no bias, the ls_down followers pull those gates to about vdd33 minus one VBE.
