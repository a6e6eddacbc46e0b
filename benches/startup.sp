LOFT start-up: thin-oxide gates and the preset filter from a supply ramp
* ---------------------------------------------------------------------------
* startup.sp: power-up of the core, ls_down and outbuf
* ---------------------------------------------------------------------------
.include $ROOT/spice/loft_top.sp

* ---------------------------------------------------------------------------
* Sequence of each case
* ---------------------------------------------------------------------------
* Supply ramps (start, end), bias_en edges and cp_en. A tied bias_en follows
* the vdd ramp, as a logic output that is high out of reset.
.param s33a = 1n   s33b = 10u
.param s12a = 1n   s12b = 10u
.param ben1 = 1n   ben2 = 10u   ben3 = 100u  ben4 = 100.001u  ben5 = 101u  ben6 = 101.001u
.param cpen = 1

* ---------------------------------------------------------------------------
* Supplies and logic levels
* ---------------------------------------------------------------------------
vsup33  vdd33   0  pwl(0 0 {s33a} 0 {s33b} {vdd33})
vsup    vdd     0  pwl(0 0 {s12a} 0 {s12b} {vdd})
vhigh   lhi     0  pwl(0 0 {s12a} 0 {s12b} {vdd})
vcpen   cp_en   0  pwl(0 0 {s12a} 0 {s12b} {cpen * vdd})
vbiasen bias_en 0  pwl(0 0 {ben1} 0 {ben2} {vdd} {ben3} {vdd} {ben4} 0 {ben5} 0 {ben6} {vdd})

* ---------------------------------------------------------------------------
* Core: band 0, pump code 63, preset on vmid, PFD held off
* ---------------------------------------------------------------------------
* With pfd_en low the PFD flops sit in reset, so the reference is left still.
* Full-scale pump current gives the worst disturbance the filter can see.
xcore   0 0 vctrl 0 0 0 0 lhi lhi lhi lhi lhi lhi
+       0 lhi lhi bias_en cp_en 0
+       b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_out
+       vdd33 vdd 0 loft_core

* Stand-in for the ring_ctrl input
cring   vctrl   0  50f

* Bias taken by the ring and divider blocks left out of this bench
vmring  ib_ring ring_diode  0
xlring  ring_diode ring_diode 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
xlbuf   ib_buf  ib_buf  0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
xldum   ib_dum  ib_dum  0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
xllsu   ib_lsu  ib_lsu  0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
xllsp   ib_lsp  ib_lsp  0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* Unloaded vmid for reference
* ---------------------------------------------------------------------------
* A second preset, with nothing on its outputs, shows the tap that the
* filter should hold without the drop that a loaded ladder would hide.
xlsref  lhi     ref_en  ref_enb  vdd33 vdd 0 ls_static
xlsrs1  0       ref_s1  ref_s1b  vdd33 vdd 0 ls_static
xlsrs0  lhi     ref_s0  ref_s0b  vdd33 vdd 0 ls_static
xpref   ref_s1 ref_s0 ref_en vmid_ref vmid_c1 vdd33 0 preset
cvref   vmid_ref 0  100f
cvc1    vmid_c1  0  100f

* ---------------------------------------------------------------------------
* Thin-oxide shifters
* ---------------------------------------------------------------------------
* The ring is still until its bias runs, so each CML driver holds one
* state, from inputs 0.3 V apart at the top of vdd33.
rin1    vdd33   ring_n  1k
rin2    ring_n  0       10k
xdrvd   vdd33 ring_n out1p out1n ib_div  vdd33 0 cml_buf
xdrvo   vdd33 ring_n obp   obn   ib_obuf vdd33 0 cml_buf
cout1p  out1p   0  8f
cout1n  out1n   0  8f

* ls_down with cell 2 of the divider as its load
xlsd    out1p out1n ck2 ib_lsd vdd33 vdd 0 ls_down
xcell2  ck2 0 0 out2 mod2 vdd 0 cmos_div23
cck2    ck2     0  5f

* outbuf as the output path has it
xobuf   obp obn clk_ring clk_ring_n ib_out vdd33 vdd 0 outbuf
cclk    clk_ring 0  10f

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* Step control is tighter than the default, which stops the joint ramp
* with "timestep too small" in an ls_static latch that flips as vdd
* passes 0.6 V. A shunt on every node is needed as well: without it the
* joint ramp stops at 9.35 us at tt in an ls_down follower. KLU
* was dropped once cell 2's toggle flip-flop grew: with it the joint ramp
* stopped at 5.39 us at tt and 4.80 us at fast in ls_down's follower, and
* the default solver gives the figures of before (1.316 and 1.288 V).
* At -40 C the joint ramp and the vdd33-first ramp stop with "timestep too
* small" in ls_down's replica follower where the bias starts: at tt with a
* 1 TOhm shunt under trapezoidal or Gear integration, and at fast with
* damped trapezoidal steps (xmu=0.4) and a 10 GOhm shunt. Gear with a
* 10 GOhm shunt, which draws at most 0.35 nA from any node, runs them.
.options method=gear trtol=1 reltol=1e-4 rshunt=1e10

* bias_en rises 1 us after the supplies, once the filter hold is judged,
* and every case ends 1.2 us after its last bias_en edge. The bias current
* and the gates settle within 0.75 us of an edge at every corner.
* A larger maximum step (20 ns) stops the joint ramp at 5.4 us with
* "timestep too small".
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* together: both supplies over 10 us, bias_en and cp_en high out of reset
save v(vdd33) v(vdd) v(lhi) v(bias_en) v(xcore.cpout) v(vctrl) v(vmid_ref) vmring#branch v(xlsd.gp) v(xlsd.gn) v(xlsd.ts) v(xlsd.dn) v(xlsd.dp) v(xlsd.yb) v(xlsd.x2) v(xlsd.idle) v(xobuf.ap) v(xobuf.an) v(xobuf.bp) v(xobuf.bn)
tran 5n 11.5u 0 5n uic
wrdata startup_together.txt v(vdd33) v(vdd) v(lhi) v(bias_en) v(xcore.cpout) v(vctrl) v(vmid_ref) i(vmring) v(xlsd.gp) v(xlsd.gn) v(xlsd.ts) v(xlsd.dn) v(xlsd.dp) v(xlsd.yb) v(xlsd.x2) v(xlsd.idle) v(xobuf.ap) v(xobuf.an) v(xobuf.bp) v(xobuf.bn)

* vdd33 first: vdd follows, bias_en rises after reset, then off and on again
alterparam s33a = 1n
alterparam s33b = 5u
alterparam s12a = 6u
alterparam s12b = 11u
alterparam ben1 = 12u
alterparam ben2 = 12.001u
alterparam ben3 = 13.5u
alterparam ben4 = 13.501u
alterparam ben5 = 14.5u
alterparam ben6 = 14.501u
reset
save v(vdd33) v(vdd) v(lhi) v(bias_en) v(xcore.cpout) v(vctrl) v(vmid_ref) vmring#branch v(xlsd.gp) v(xlsd.gn) v(xlsd.ts) v(xlsd.dn) v(xlsd.dp) v(xlsd.yb) v(xlsd.x2) v(xlsd.idle) v(xobuf.ap) v(xobuf.an) v(xobuf.bp) v(xobuf.bn)
tran 5n 15.7u 0 5n uic
wrdata startup_vdd33_first.txt v(vdd33) v(vdd) v(lhi) v(bias_en) v(xcore.cpout) v(vctrl) v(vmid_ref) i(vmring) v(xlsd.gp) v(xlsd.gn) v(xlsd.ts) v(xlsd.dn) v(xlsd.dp) v(xlsd.yb) v(xlsd.x2) v(xlsd.idle) v(xobuf.ap) v(xobuf.an) v(xobuf.bp) v(xobuf.bn)

* vdd first: vdd33 follows, bias_en rises after reset, pump off
alterparam s33a = 6u
alterparam s33b = 11u
alterparam s12a = 1n
alterparam s12b = 5u
alterparam ben1 = 12u
alterparam ben2 = 12.001u
alterparam ben3 = 100u
alterparam ben4 = 100.001u
alterparam ben5 = 101u
alterparam ben6 = 101.001u
alterparam cpen = 0
reset
save v(vdd33) v(vdd) v(lhi) v(bias_en) v(xcore.cpout) v(vctrl) v(vmid_ref) vmring#branch v(xlsd.gp) v(xlsd.gn) v(xlsd.ts) v(xlsd.dn) v(xlsd.dp) v(xlsd.yb) v(xlsd.x2) v(xlsd.idle) v(xobuf.ap) v(xobuf.an) v(xobuf.bp) v(xobuf.bn)
tran 5n 13.2u 0 5n uic
wrdata startup_vdd_first.txt v(vdd33) v(vdd) v(lhi) v(bias_en) v(xcore.cpout) v(vctrl) v(vmid_ref) i(vmring) v(xlsd.gp) v(xlsd.gn) v(xlsd.ts) v(xlsd.dn) v(xlsd.dp) v(xlsd.yb) v(xlsd.x2) v(xlsd.idle) v(xobuf.ap) v(xobuf.an) v(xobuf.bp) v(xobuf.bn)
.endc
.end
