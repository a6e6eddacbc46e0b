# Loop: no operating point for the whole top

## 1. Failure

The transistor run of the loop bench places the whole top (bias, controls, PFD, pump, filter, preset, ring, divider chain, output buffer and gate) and needs an operating point to start from. ngspice found none. Dynamic gmin, true gmin and source stepping failed in turn, then the transient fallback, after 0.5 to 9 minutes of CPU. The first Newton iteration already ended in NaN ("the temperature limiting function received NaN" of a VBIC thermal node), and every node of the top followed. A start from zero with uic failed on the same devices, and .nodeset from a rest run did not help.

## 2. Cause

Two faults add up.

Several nodes of the top have no DC path once a branch is off. ngspice adds only its 1e-12 S gmin there, so these nodes float in the operating point and make its matrix close to singular. The following table lists them at band 7 with the clock at rest.

| Cell | Nodes | Why they float |
|---|---|---|
| cml_div23 | A_b1, A_b2, C_b1, C_b2, E_b1, E_b2, I_b1, I_b2 | emitters of a clocked pair whose select transistor is off, 1 nA or less |
| cmos_div23 | a_m1, a_s1, b_m1, b_s1, c_m1, c_s1 of cells 2 to 4 | dynamic latch node behind an open transmission gate |
| ring_band | the switch node of each bank whose band bit is low (n3 at band 7) | between a cap_cmim and an open hv NMOS switch |
| lpf | cpout, c1node, vctrl and the inner nodes of its devices | no path with the pump idle and the preset off |

The second fault is numerical. The kit's PSP103 has no step limiting and the VBIC thermal nodes run away, so Newton diverges from the zero start whenever a large part of the top is free. Held operating points (.ic without uic) were tried with a growing set of held nodes. Note that .ic holds nodes only in the operating point of a transient, and a plain op ignores it.

| Held nodes | Part of the top | Result | CPU |
|---|---|---|---|
| filter, 38 divider state nodes | whole top | no solution | 47 s |
| as above, with bias and ring stage outputs | whole top | no solution | 58 s |
| every ring and divider node, filter, bias | whole top | no solution | 530 s |
| filter, bias, ring stage outputs | core, ring, output buffer and gate | no solution | 37 s |
| filter | core alone | converges, but fails at 2 of 6 lock voltages without a shunt | 3 to 5 s |
| none | ring, bias, output buffer and gate | converges | 2 s |
| 38 divider state nodes and its inputs | divider alone | converges | 4 s |
| every node of the core and ring rest runs, 38 divider state nodes | whole top | converges | 35 s |

## 3. Fix

Each off branch of cml_div23 now has a bleed to vss, an hv NMOS of 0.3 um by 4 um mirrored from the cell's 50 uA diode. It sinks 0.27 uA, which is 0.1 % of the 200 uA tails of latch A and 0.5 % of the 60 uA tail of latch I, and holds the floating emitter one VBE below its clock. The divider benches give the same figures with the bleeds as without, as the following table shows.

| Bench (tt) | count_errors | roundtrip_ps |
|---|---|---|
| divider, without bleeds | 0 | 635 |
| divider, with bleeds | 0 | 635.373 |
| divider_high, with bleeds | 0 | 635.378 |

With the held state below, the operating point of the top converges with or without the bleeds (35 s and 33 s), because it holds the divider's state. The bleeds give the cell a DC path at every static state of its clock and select inputs, so an operating point that leaves the divider free is well posed there. The other cells keep their floating nodes. The transistor run therefore holds every node that can float and starts from a settled state, as the following table shows.

| Part | Source of the held values |
|---|---|
| core (bias, controls, PFD, pump, filter, preset) | rest run of loft_core with the filter held at the lock voltage, every ls_static latch at its input's level, UP and DN low, and each bias output ending in a diode of the size of its load |
| ring, output buffer and gate | rest run with vctrl, band bits and bias held at the core's values, the ring balanced |
| divider chain | rest run of the chain in a fixed count state at ratio 24 (CML levels in cell 1, dynamic latch nodes of cells 2 to 4), first with its VBIC thermal nodes at 0 K, then with them free |
| filter | lock voltage from the fitted tuning table at N f_ref |
| p3 to p0 and both ratio registers | the modulator's first ratio, 24 |
| ring start | first stage 10 mV either side of its balance |

Both rest runs and the transient run use a 1 TOhm shunt on every node. Without it, gmin and source stepping of the core failed at some lock voltages, and ngspice's transient fallback then dropped the held filter, so the run started at 0.84 V instead of 1.65 V. The bench now fails if any of its runs takes that fallback or if the core's rest run loses the filter. The held operating point of the top converges with dynamic gmin stepping in about 30 s of CPU. The latch, UP and DN holds of the core and the rest run of the divider were added for the slow and fast corners (note on the loop at the slow and fast corners).

The run also showed how the chain uses a ratio. The count of the period that begins at a div_clk edge equals the ratio loaded at the edge before, which is the retiming of LOFT architecture, section 5 (loaded on the rising edge, sampled at the end of the following cycle). The logic therefore logs at each edge both the ratio in force for the period that it starts and the ratio loaded there, and each period is judged against the ratio in force.

## 4. Result

The run below is the transistor run inside `signoff sim signoff/loft.toml loop --corner tt` at band 7, pump code 15 and a lock voltage of 1.6531 V, with ten reference cycles after pfd_en, after the repair of the pump's switch order (pump static offset note). The following table gives its figures.

| Figure | Value |
|---|---|
| judged divider periods | 10 |
| count errors | 0 |
| ring cycles of the judged periods | 24 24 25 23 26 24 23 26 22 27 |
| cycles with a clear phase error (over 20 ps) | 8 |
| of those, net charge of the error's sign | 8 |
| net charge against phase error, fitted over the ten cycles | 93.3 fC/ns, +2.9 fC at zero error |
| ring frequency at the lock voltage | 3.0096 GHz against 3.0375 GHz |
| CPU, both rest runs | 6 s |
| CPU, held operating point and transient (95.5 ns at 6.6 ps) | 491 s, of which the transient 461 s (4.8 s a simulated nanosecond) |

The counts follow the modulator's sequence from its first ratio, so the held start and both preset ratio registers work. At the measured rate a whole transistor loop of 2 to 3 us of settling would take 2.7 to 4.0 hours of CPU, so CI uses the two-run form.

The ring runs 0.9 % slower at the lock voltage than the fitted tuning table gives, so the phase error drifts by about 70 ps a cycle and the pump answers it. The fit drives the ring with ideal 50 uA bias inputs and 38 fF loads for 10 ns, where the top has its own bias block, divider and output buffer.

Before the pump repair the net charge was 92.8 fC/ns times the error plus 9.9 fC, so the pump balanced at -107 ps and two cycles with errors of -26 and -58 ps drew charge of the wrong sign (6 of 8 right).
