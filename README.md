# LOFT

LOFT is a fractional-N clock generator IP for system-on-chip clocking on IHP SG13G2. It makes 2.4 to 3.2 GHz from a 125 MHz reference in steps of 119.2 Hz (125 MHz / 2^20). A three-stage npn13G2 CML ring oscillator with a 4-bit switched-capacitor band is locked by a tri-state PFD, a current-steered charge pump and a third-order passive filter. A Vaucher chain of one CML and three CMOS 2/3 cells divides by 16 to 31, and a nested 1-3 delta-sigma modulator (a first-order accumulator on the 6 LSBs whose carry enters a MASH 1-1-1 on the 14 MSBs) dithers it. The CML core runs at 3.3 V and the CMOS at 1.2 V.

This release is a first cut that locks at the typical corner. Every analog leaf exists as a first-cut xschem schematic with its shortest testbench, and the modulator is in SystemVerilog with a bit-exact numpy model. The loop bench shows lock in the two-run form of the specification: a settling run with transistor bias, controls, PFD, pump, filter and preset around a behavioural ring and divider, and ten reference cycles of the whole top on transistors started in lock. The calibration logic, the monitor, the layout of the CML 2/3 cell and the slow and fast corners are not closed yet (section 4).

## 1. Block diagram

```
 ref_clk 125 MHz --+------------> PFD --up/dn--> CP --> LPF --vctrl--> RING --+--> CML_BUF --> OUTBUF --> GATE --> clk_out
                   |              ^   (1.2 V)  (3.3 V) (3.3 V)  ^  (3.3 V)    |                  (1.2 V)
                   |              |                    PRESET --+ band[3:0]   |
                   |              +-- div_clk <-- CMOS 2/3 x3 <-- LS <-- CML 2/3 <-- CML_BUF
                   |                                  p[3:1]     mod, p0 (LS up)
                   +--> LOGIC: nested 1-3 modulator and ratio retiming (built);
                        sequencer, band search, trim, lock detect, registers, monitor (not built)
 BIAS (beta multiplier) feeds every 3.3 V block.
```

The leaves are in cells/ (one xschem schematic each), the ring, the divider chain and the top are SPICE subcircuits in spice/ (ring.sp, divider.sp, loft_top.sp), the logic is in rtl/, the Python model in model/ and the testbenches in benches/, tb/ and tests/.

## 2. Results

The table below gives every row of the specification with the figure measured so far. Each figure names its run. "Schematic" means the transistor schematic with estimated wire loads, simulated by ngspice at the typical corner (tt, 1.2 V and 3.3 V, 27 C) unless stated otherwise. Nothing here comes from an extracted layout.

| Row of the specification | Limit | Figure | Source and run |
|---|---|---|---|
| Lowest frequency, slowest band | at most 2.4 GHz | 1.812 GHz | schematic, bench ring (`signoff sim signoff/loft.toml ring --corner tt`) |
| Highest frequency, fastest band | at least 3.2 GHz | 4.276 GHz | schematic, bench ring at tt |
| Overlap of adjacent bands | at least 20 % | 63.1 % | schematic, bench ring at tt (at the fast corner 2.077 to 5.377 GHz and 64.7 %; the slow corner does not simulate yet) |
| Lock from band-search start | at most 20 us | not measured | model with logic, not built |
| Bandwidth after trim | 1.5 to 2.5 MHz | 2.06 MHz at N = 24.3, band 7 | model with the ring gain of 354 MHz/V measured by bench loop at tt (trim code 15); the model bench over corners is not built |
| Phase margin after trim | at least 50 deg | 60.9 deg at N = 24.3 | model, as above |
| Integrated jitter, 3.0 GHz fractional | at most 25 ps rms | not measured | the jitter budget is not built |
| Reference spur after trim | at most -35 dBc | not measured | bench spur not built |
| Monitor detects a 0.5 % error | within 1,024 cycles | not measured | monitor not built |
| Monitor never flags in lock | 0 flags | not measured | monitor not built |
| Shortest output pulse on enable, disable or reference loss | at least 40 % | 49.4 % | schematic, bench gate at tt (42.2 % at the fast corner; runts at the slow corner) |
| Power at 3.0 GHz | at most 40 mW | not measured | bench power does not run the ring yet (see section 4) |
| Closed transistor loop locks at tt | locked | locked | schematic, bench loop in two runs (`signoff sim signoff/loft.toml loop --corner tt`): settling run 0.5 ppm, worst 16-cycle mean phase error 34.6 ps, settled 1.55 us after a 0.96 ns step, no lost edge; transistor run 10 of 10 periods counted right, 8 of 8 corrections of the right sign |
| Closed transistor loop locks at every corner | locked | tt only | bench loop in CI: at fast the settling run misses the phase rule (124.6 ps) and the transistor run does not start; at slow no figure (section 4) |
| Model against transistors, phase step | within 20 % | 8.8 % at tt | bench loop at tt: settling run (transistor PFD, pump, filter, bias; behavioural ring and divider) against the model from the same start; 31.4 % at fast, where the run does not lock; no figure at slow |
| Modulator bit-exact against numpy at 314573 and 157287 | 0 mismatches | 0 | bench logic (Icarus against model/dsm.py) |
| Modulator mean over a full cycle | exactly X/2^20 | error 0 over 2^20 cycles | bench logic |
| Outputs unknown after reset | 0 | 0 | bench logic, Icarus reset test |
| Modulator flip-flops (stretch at most 52) | reported | 52 | bench logic, Yosys |
| In-band noise against a 20-bit MASH 1-1-1 (stretch at most 1 dB) | reported | +0.049 dB | bench logic, numpy model, DC to 2 MHz |
| Logic bench around the model, flow slack and routing | 0 failures, no negative slack | not measured | calibration logic and flow not built |
| Stretch: 15 ps rms jitter, -45 dBc fractional spur | | not measured | model bench not built |

The block benches give these further figures at tt on the schematic, each from `signoff sim signoff/loft.toml BENCH --corner tt`.

| Bench | Figures |
|---|---|
| divider, divider_high | every ratio 16 to 31 counts exactly at 4.6 GHz; modulus round trip 635.4 ps against a budget of 310 ps (design review R5 still open); div_clk pulse 440 ps |
| pfd | reset pulse 552 ps, no dead zone, gain 1.004 |
| cp | UP 200 uA and DN 199.4 uA at code 32, worst mismatch 0.57 % over 0.8 to 2.4 V |
| cp_lock | net charge at zero phase error -3.10 fC at code 15 and +1.13 fC at code 38 (+37 fC at code 38 in the first cut) |
| startup | largest thin-oxide gate voltage 1.214 V (1.204 V slow, 1.260 V fast), filter held within 0.18 mV of vmid while the bias starts, bias up in 0.41 us |
| lpf | phase margin 58.4 deg at 2.46 MHz with 150 uA and 270 MHz/V, from the schematic's AC response (design review R1) |
| preset | taps at 0.3006, 0.4705 and 0.6402 of vdd33, settling 527 ns |
| bias | 50.25 uA on every output, start-up in 0.47 us |
| drift | band 7 at vmid drifts 14.5 % over temperature and supply, against 5.3 % of span left (margin -9.2 %) |
| logic | 0 failures, ratio register changes at least 3.25 ns from any div_clk edge |

Bench loop fits the ring at the corner (band search at vmid with the neighbour check, then five points over the usable control range of the chosen band), sets the pump code by the trim law, and then runs its two runs in parallel, one ngspice thread each. The following table gives its cost at tt.

| Run | Simulated | CPU |
|---|---|---|
| ring fit (9 ring runs) | 10 ns each | about 1 min |
| settling run (set xtrtol=7) | 2.55 us | 488 s |
| transistor run (held operating point and 95.5 ns at a 6.6 ps step) | 10 reference cycles | 491 s (transient 4.8 s a simulated nanosecond) |
| whole bench | | 17.3 min of CPU, 9.0 min of wall time |

At 4.8 s a simulated nanosecond a whole transistor loop of 2 to 3 us of settling would take 2.7 to 4.0 hours of CPU, so CI uses the two-run form and no full transistor loop has been run.

## 3. Set-up

The project needs the tools of the machine image (ngspice 45, xschem, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 PDK under PDK_ROOT) and the sign-off command `signoff`. `signoff` judges what the project builds against the locked limits in signoff/loft.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending.

The Python packages are listed in requirements.txt. Two commands cover the work:

| Command | What it runs |
|---|---|
| `make` | netlists of every leaf, the closed loop at the typical corner (`signoff sim signoff/loft.toml loop --corner tt`), then the results table of that run |
| `make test` | what CI runs: netlists, co-simulation images, the pytest suite, then `signoff run signoff/loft.toml` over every corner |
| `make settle`, `make check` | the settling run or the transistor run of bench loop alone, at tt, for design work |

`bash .ci/run` installs the apt and pip packages and calls `make test`. Single benches run with `signoff sim signoff/loft.toml BENCH --corner tt`.

## 4. Open items

Every row and part of the specification that is not met or not built is listed, with its reason, in signoff/pending, which CI prints. The main ones are these:

- The loop locks at tt only. At the fast corner the settling run misses the phase rule (worst 16-cycle mean 124.6 ps against 100 ps) and the transistor run's rest run of the core falls back on ngspice's transient operating point. At the slow corner the whole top fails its first time point in cml_div23, so bench loop gives no figure there. Power at 3.0 GHz is not measured, because bench power does not use the held start of the transistor run yet.
- In the transistor run the ring runs 0.9 % slower at the lock voltage than the ring fit gives (doc/notes/loop_operating_point.md), and the pump's net charge at zero phase error (-3.1 fC at code 15) is larger than the 2 fC aimed at for both codes.
- The modulus round trip of the divider is 635 ps against its 310 ps budget, and the fixed-band drift exceeds the span left after band selection.
- The calibration logic, the monitor, reference-loss handling, the cocotb bench, the jitter budget, the drawn CML 2/3 cell, the flow, the four faults, the crossings run and the datasheet are not built.

Design failures met on the way, with their cause and fix, are kept in doc/notes/. The review of the plan and the run or test that covers each finding are in doc/design_review.rst.
