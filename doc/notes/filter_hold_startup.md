# Filter hold while the bias starts

## 1. Failure

A start-from-zero run of the whole top (uic, supplies stepped in 2 ns, cp_en high, pfd_en low, preset off) set cpout, c1node and vctrl to 1.65 V by .ic and held vctrl with a source. While the bias started, cpout fell to 0.97 V, which looked like the pump pulling the filter.

## 2. Cause

Neither the pump nor the preset. cap_cmim is a subcircuit with an internal node behind 55 mOhm, and under uic an .ic on the outer node does not reach that node. C1 (48 pF) therefore started empty and took c1node to 0 V at once. cpout then settled between vctrl, held at 1.65 V through R3, and c1node, charging through R1.

The core alone (controls, bias, PFD, pump, filter and preset) reproduces this at tt. The following table gives cpout 0.69 us after the start, in the same state.

| Initial conditions | cpout | c1node |
|---|---|---|
| .ic on cpout, c1node and vctrl only | 0.963 V | 0.628 V |
| also on the internal node of C1A to C1D, C2 and C3 | 1.612 V | 1.593 V |

The first line is the divider of R1 and R3 between 1.65 V and c1node. In the second, c1node drops by 0.1 V within the 2 ns supply step, while the pump switches are still undefined, and then drifts back towards vctrl with no visible step as the bias starts (preset off, pump at code 15 steered onto its dump node).

## 3. Fix

No cell is changed. A run that presets the filter under uic must set the internal node of every filter capacitor as well (v(xcore.xlpf.xc1a.1) and so on), or start from a held operating point (.ic without uic), whose operating point carries each value to the inner node.

Bench startup shows the preset holding the filter from the supply ramp through the bias start. It runs the core with the pump at full scale (code 63), the preset on vmid and pfd_en low, in three cases: both supplies over 10 us with bias_en and cp_en high from reset, vdd33 first with bias_en raised 2 us after vdd and then dropped and raised again, and vdd first with bias_en raised 2 us after vdd33 and cp_en low. The filter is compared with the vmid tap of a second, unloaded preset, from 1 us after both supplies are up. During a ramp the filter trails the tap by the time constant of ladder and filter (14.6 mV at the end of a 10 us ramp, 29 mV at the end of a 5 us ramp at tt), and before vdd passes about 0.6 V the ls_static latches, the preset among them, hold arbitrary states, so the hold is judged only after the supplies are up. The following table gives the largest distance of cpout and vctrl from vmid.

| Corner | filter_hold_mv | bias_start_us |
|---|---|---|
| tt | 0.175 | 0.406 |
| slow | 0.219 | 0.544 |
| fast | 0.198 | 0.313 |

These come from `signoff sim signoff/loft.toml startup --corner CORNER`.
