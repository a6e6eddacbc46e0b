# Loop: transistor run started in lock and judged on its charge law

## 1. Design of the run

The transistor run of bench loop places the whole top on transistors, holds it at a settled state and lets it run for ten reference cycles after pfd_en. It judges three things, each from the run itself: the ring runs at N f_ref when pfd_en rises, the divider counts the ratio in force in every judged period, and the pump's net charge follows the phase error with the right sign.

The held start is built as before (note "Loop: no operating point for the whole top", section 3), with the changes that the following table lists.

| Part | Before | Now |
|---|---|---|
| loads of the core's bias outputs in its rest run | sizes written in the bench (ib_ring a 2/1 um diode) | the diode of each cell that the output feeds, read from the cells' netlists of the run |
| divider count state | 29 ring cycles before its first div_clk edge | 8 ring cycles before it |
| filter voltage | lock voltage of the fitted tuning table | corrected by a trim run of the top (section 2) |
| first reference edge | fixed at 9.70 ns | placed from the first div_clk edge seen in the run |
| net charge of a cycle | estimated from the filter node voltages and capacitances | integral of the current through a 0 V source in series with cpout |

## 2. Start in lock

**Stand-ins.** The core's rest run ends each bias output (ib_ring, ib_buf, ib_obuf, ib_dum, ib_div, ib_lsd, ib_lsu, ib_lsp, ib_out) in a stand-in for the cell input that takes its current in the top. The bench follows each net from loft_top through ring.sp and divider.sp into the cells of the run's netlist and takes the MOS diode it finds there, with its model, width, length and fingers. Any other device that carries current on the net, a diode to a node other than a rail, or a net with no diode stops the run. The stand-in of ib_ring had been a 2/1 um diode while ring_ctrl's M1 is 8/2 um with two fingers, so the rest run held ib_ring at the wrong voltage and the ring started slow.

**Trim run.** The tuning table is fitted with ideal 50 uA bias inputs and 38 fF loads. With the right stand-ins the ring of the top still runs 0.52 % (slow) to 0.69 % (tt) slower than the table gives at its lock voltage, and a ring with the core's bias voltages but without the divider runs 0.26 % slower (scratch run at tt with the earlier ring_ctrl, 20 ns). The bench therefore runs the held top once up to pfd_en, measures the ring frequency from the first div_clk edge to pfd_en, and moves the filter voltage by the frequency error over the local slope of the tuning table. The transistor run then starts from that voltage, and its own frequency over the same window is the figure start_freq_error_pct.

**Reference.** The run stops at the first div_clk edge (ngspice `stop when`), sets the reference source and pfd_en from the time of that edge and resumes. The first reference edge follows the first div_clk edge by N_INT / (N f_ref) - T_ref + 1 ns, so with the ring at N f_ref the first judged reference edge comes 1 ns after its divider edge, at the source. The kit buffer between the source and ref_clk adds its delay (about 100 ps at tt) to what the PFD sees. The bench checks that the reference source's first edge lies within 10 ps of its intended place. Note that at tt and slow ngspice reports the break as "Too many iterations without convergence" where at fast it reports "pause requested". The run resumes from the break in both cases, and the bench fails on any number of breaks other than one.

**Divider state.** The held count state was taken again from a divider run at ratio 24, at a rising zero crossing of the clock eight cycles before a div_clk edge. In a run of the chain alone at tt its first div_clk edge came at 2.906 ns and the next one 24.02 clock cycles later. In the top the first div_clk edge comes at 2.69 ns (fast), 2.87 ns (tt) and 3.47 ns (slow), where it came at 9.64 to 9.90 ns before.

## 3. Lock criterion

A run that starts 1 ns off sweeps its phase error over several hundred picoseconds in ten cycles. The net charge of each cycle is the integral, over one reference period centred on its reference edge, of the current through the sense source between the pump and cpout. The bench fits q = a e + b over the ten cycles and takes the static offset -b/a and the residual (standard error of the fit). A cycle is judged only where its phase error lies further than three residuals over |a| from the offset, and its charge is right when it has the sign of its error less the offset.

The transistor run counts as locked when all of the following hold:

- every judged divider period counts the ratio in force (at least nine periods)
- the slope a is positive (a late divider edge draws UP charge)
- every judged cycle draws charge of the right sign
- at least five cycles are judged

The static offset has its own row (loop.charge_offset_ps within 100 ps, the settling run's rule on the mean phase error), so the lock verdict no longer depends on cycles near zero error, whose charge lay inside the loop's own offset. The estimate from the filter nodes missed about 0.15 pF of pump and preset devices at cpout and erred by up to 4 fC a cycle, and with it one cycle at fast (-46.9 ps) had been counted wrong.

## 4. Safe operating area

The transistor run sets `.option warn=1`, and the bench counts the kit's warning lines in its log (loop.soa_warnings, at most 0). ngspice 45 prints one line for each device and time point over a limit, and at most maxwarns (5 by default) lines for each device, for example:

`Instance: q.xq1.qnpn13g2 Model: xq1:npn13g2_nx_vbic Time: 4.112e-10 |Vce|=1.6168 has exceeded Vce_max=1.6`

A log that has no finished run, or a line that mentions an exceeded limit in another form, fails the bench. With the earlier ring_ctrl, Q1 gave five warnings at |Vce| = 1.939 V from time zero (scratch run of three cycles at tt). The runs below use ring_ctrl with a diode-connected hv NMOS in Q1's collector, and give no warning.

## 5. Results

The following table gives bench loop from `signoff sim signoff/loft.toml loop --corner CORNER` on the schematics. Every column has ring_ctrl with the diode-connected device in Q1's collector. A first run at fast with the earlier ring_ctrl gave the same verdict (offset +72.7 ps, 10 of 10 cycles right, start frequency -0.0070 %) and five SOA warnings, all of Q1 at |Vce| = 1.987 V. The whole bench cost 1654 s of CPU at slow (settling run 640 s, transistor run 624 s, trim run 167 s) and 1787 s at fast (606 s, 922 s, 101 s).

| Figure | tt | slow | fast |
|---|---|---|---|
| band, pump code | 4, 21 | 1, 24 | 7, 18 |
| lock voltage of the table, of the transistor run | 1.8745 V, 1.9569 V | 1.6241 V, 1.6921 V | 1.8542 V, 1.9148 V |
| trim run: start frequency error at the table's voltage | -0.6934 % | -0.5188 % | -0.5627 % |
| start_freq_error_pct (row within 0.1 %) | -0.0044 % | -0.0522 % | -0.0100 % |
| first div_clk edge after the start | 2.866 ns | 3.469 ns | 2.690 ns |
| phase error of the first judged cycle (PFD inputs) | -1098.7 ps | -1112.9 ps | -1086.7 ps |
| phase errors of the ten cycles | -1348.8 to -387.3 ps | -1394.1 to -459.9 ps | -1295.4 to -327.4 ps |
| periods_checked, count_errors | 10, 0 | 10, 0 | 10, 0 |
| charge gain a | 0.1115 fC/ps | 0.1101 fC/ps | 0.1145 fC/ps |
| static offset -b/a (row within 100 ps) | +75.7 ps | +74.3 ps | +72.4 ps |
| fit residual, judging band | 3.288 fC, 88.4 ps | 3.129 fC, 85.3 ps | 3.085 fC, 80.8 ps |
| cycles judged, of the right sign | 10, 10 | 10, 10 | 10, 10 |
| soa_warnings (row at most 0) | 0 | 0 | 0 |
| settle_locked, settle_ppm, settle_phase_ps | 1, 24.2, 26.7 ps | 1, 25.2, 42.1 ps | 1, 6.6, 37.4 ps |
| step_error_pct | 13.2 | 10.8 | 7.6 |
| locked | 1 | 1 | 1 |

All ten cycles of every run lie well beyond the judging band, so the verdict rests on the slope and on cycles between -1.39 and -0.33 ns. The offset of +73 to +76 ps is the fit's line taken to zero charge, at least 330 ps from the nearest cycle, so it says little about the law near zero error, where the UP and DN pulses overlap. The settling run's balance point and bench cp_lock give that part of the law.

The following table gives the CPU time at tt before and after the change, each from one `signoff sim signoff/loft.toml loop --corner tt` (user plus system time of the whole bench from `/usr/bin/time -v`, and the figures that the bench prints for its runs). Other benches of the project ran on the machine during both runs (load average 6 to 10 on 8 cores), so the same deck cost up to 1.7 times its CPU on an idle machine.

| CPU at tt | Before | After |
|---|---|---|
| settling run | 797 s | 887 s |
| transistor run (held operating point and transient) | 866 s | 917 s |
| its rest runs | 20 s | 14 s |
| trim run with its rest runs | none | 178 s |
| simulated time of the transistor run | 99.7 ns (first reference edge at 9.70 ns) | 95.4 ns (first reference edge at 3.77 ns) |
| whole bench | 1822 s, 24.4 min wall | 2164 s, 22.2 min wall |

The settling run did not change and still cost 11 % more in the second run, which is the spread that the load gives. The nearer divider state cuts the wait before the first reference edge from 9.70 to 3.77 ns, but the run's length keeps room for a first div_clk edge up to 4.5 ns, so the transient is 4.3 ns shorter. The trim run costs more than that saves.
