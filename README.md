# LOFT

LOFT is a fractional-N clock generator IP for system-on-chip clocking on IHP SG13G2. It makes 2.4 to 3.2 GHz from a 125 MHz reference in steps of 119.2 Hz (125 MHz / 2^20). A three-stage npn13G2 CML ring oscillator with a 4-bit switched-capacitor band is locked by a tri-state PFD, a current-steered charge pump and a third-order passive filter. A Vaucher chain of one CML and three CMOS 2/3 cells divides by 16 to 31, and a nested 1-3 delta-sigma modulator (a first-order accumulator on the 6 LSBs whose carry enters a MASH 1-1-1 on the 14 MSBs) dithers it. The CML core runs at 3.3 V and the CMOS at 1.2 V.

This release is the first loop. Every analog leaf exists as a first-cut xschem schematic with its shortest testbench, the modulator is in SystemVerilog with a bit-exact numpy model, and the loop is closed with behavioural and transistor blocks. The calibration logic, the monitor, the layout of the CML 2/3 cell and the corners are not built yet (section 4).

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

RESULTS_TABLE

## 3. Set-up

The project needs the tools of the machine image (ngspice 45, xschem, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 PDK under PDK_ROOT) and the sign-off command `signoff`. `signoff` judges what the project builds against the locked limits in signoff/loft.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending.

The Python packages are listed in requirements.txt. Two commands cover the work:

| Command | What it runs |
|---|---|
| `make` | netlists of every leaf, the closed loop at the typical corner (`signoff sim signoff/loft.toml loop --corner tt`), then the results table of that run |
| `make test` | what CI runs: netlists, co-simulation images, the pytest suite, then `signoff run signoff/loft.toml` over every corner |

`bash .ci/run` installs the apt and pip packages and calls `make test`. Single benches run with `signoff sim signoff/loft.toml BENCH --corner tt`.

## 4. Open items

Every row and part of the specification that is not met or not built is listed, with its reason, in signoff/pending, which CI prints. The main ones are these:

OPEN_ITEMS

Design failures met on the way, with their cause and fix, are kept in doc/notes/. The review of the plan and the run or test that covers each finding are in doc/design_review.rst.
