LOFT closed loop on transistors, ten reference cycles from lock
* ---------------------------------------------------------------------------
* loop_check.sp: whole top on transistors from a held operating point
* ---------------------------------------------------------------------------
* loop_check.py fills in the .param lines, the held state (@HOLD), the bench
* copy of the top (@TOP) and the start of the run (@START), and puts the
* corner's models and cells after the title line, so the filled copy in the
* run folder runs as it is. The logic image loop_check must be in
* the same folder, built from benches/loop/loop_check.sv, rtl/loft_dsm.sv and
* rtl/loft_ratio.sv with iverilog -g2012.
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp

* bench copy of loft_top.sp with a zero-volt source in series with cpout
* @TOP

* ---------------------------------------------------------------------------
* Run settings
* ---------------------------------------------------------------------------
* band and pump code bits
.param band3 = 0
.param band2 = 1
.param band1 = 1
.param band0 = 1
.param code5 = 0
.param code4 = 0
.param code3 = 1
.param code2 = 1
.param code1 = 1
.param code0 = 1

* lock voltage from the tuning table at N f_ref
.param lock_vctrl = 1.6531

* ratio bits of the modulator's first ratio (24)
.param first3 = 1
.param first2 = 0
.param first1 = 0
.param first0 = 0

* reference, enable and run length
.param tref   = 8n
.param tedge  = 80p
.param tlead  = 0.9n
.param tdiv   = 4.5n
.param cycles = 10
.param tstep  = 6.6p

* The first reference edge follows the first div_clk edge by tlead, set in the
* control section once that edge is seen. The run is long enough for a first
* div_clk edge up to tdiv. pfd_en rises with the falling edge of the first
* reference cycle, so the PFD never sees it in the same step as a ref_clk edge.
.param tstop  = {tdiv + tlead + tref / 2 + (cycles + 0.75) * tref}

* ---------------------------------------------------------------------------
* Supplies and static controls
* ---------------------------------------------------------------------------
vsup33  vdd33 0 {vdd33}
vsup    vdd   0 {vdd}
vhigh   lhi   0 {vdd}
vband3  band3 0 {band3 * vdd}
vband2  band2 0 {band2 * vdd}
vband1  band1 0 {band1 * vdd}
vband0  band0 0 {band0 * vdd}
vcode5  code5 0 {code5 * vdd}
vcode4  code4 0 {code4 * vdd}
vcode3  code3 0 {code3 * vdd}
vcode2  code2 0 {code2 * vdd}
vcode1  code1 0 {code1 * vdd}
vcode0  code0 0 {code0 * vdd}

* ---------------------------------------------------------------------------
* Reference and enable
* ---------------------------------------------------------------------------
* both sources wait past the end of the run until the control section sets them
vref    ref_src 0 pulse(0 {vdd} {tstop} {tedge} {tedge} {tref / 2 - tedge} {tref})
rref    ref_src ref_in 50
xbref   ref_clk ref_in vdd 0 sg13g2_buf_1

ven     en_in 0 pwl(0 0 {tstop} 0 {tstop + tedge} {vdd})
xben    pfd_en en_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Modulator and ratio retiming
* ---------------------------------------------------------------------------
* Both clocks enter the logic through bridges with one threshold. The ratio
* bits are its only outputs, and reach the divider through kit buffers.
.model clock_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model ratio_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p
+ input_load=1f)
.model logic_model d_cosim simulation="ivlng" sim_args=["./loop_check"] delay=100p

aclk    [ref_clk div_clk] [ref_d div_d] clock_in
alogic  [ref_d div_d] [p3_d p2_d p1_d p0_d] logic_model
aratio  [p3_d p2_d p1_d p0_d] [p3_in p2_in p1_in p0_in] ratio_out
xbp3    p3 p3_in vdd 0 sg13g2_buf_1
xbp2    p2 p2_in vdd 0 sg13g2_buf_1
xbp1    p1 p1_in vdd 0 sg13g2_buf_1
xbp0    p0 p0_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Top on transistors
* ---------------------------------------------------------------------------
* preset off, bias, pump and output on
xtop    ref_clk div_clk p3 p2 p1 p0 band3 band2 band1 band0
+       code5 code4 code3 code2 code1 code0
+       0 0 0 lhi lhi pfd_en lhi clk_out vdd33 vdd 0 loft_top
cload   clk_out 0 100f

* ---------------------------------------------------------------------------
* Held operating point
* ---------------------------------------------------------------------------
* ngspice finds no free operating point for the top. Every node below is held
* for the operating point and let go at the first step (.ic without uic).
* The filter starts at the lock voltage and the ratio bits at the first
* ratio, which the logic's registers also start from.
.ic v(xtop.vctrl)={lock_vctrl} v(xtop.xcore.cpout)={lock_vctrl} v(xtop.xcore.c1node)={lock_vctrl}
.ic v(p3)={first3 * vdd} v(p2)={first2 * vdd} v(p1)={first1 * vdd} v(p0)={first0 * vdd}

* The rest of the held state, filled in from the rest runs of loop_check.py:
* core and ring blocks at rest, the divider in a fixed count state, and the
* ring's first stage 10 mV either side of its balance, which starts it.
* @HOLD

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* 50 steps a ring cycle at 3 GHz. The 1 TOhm shunt on every node is that of
* the rest runs, whose core can otherwise fall back on the transient
* operating point and drop the held filter.
.options method=trap rshunt=1e12
.tran 1p {tstop} 0 {tstep}

* safe-operating-area check of the kit's devices, one log line a device and
* time point over its limit, at most maxwarns (5) lines a device
.option warn=1

* XSPICE cuts trtol to 1 as soon as an A device is present. At this step
* limit xtrtol=7 changes neither the figures nor the CPU time, so it is left out.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtop.ckp) v(xtop.ckn) v(ref_in) v(ref_clk) v(div_clk) v(pfd_en) v(xtop.vctrl) v(xtop.xcore.cpout) v(xtop.xcore.c1node) v(xtop.xcore.up) v(xtop.xcore.dn) i(v.xtop.xcore.vcpout)

* run to the first div_clk edge, place the reference from it and go on
* @START
rusage time trantime
wrdata loop_check.txt v(xtop.ckp) v(xtop.ckn) v(ref_in) v(ref_clk) v(div_clk) v(pfd_en) v(xtop.vctrl) v(xtop.xcore.cpout) v(xtop.xcore.c1node) v(xtop.xcore.up) v(xtop.xcore.dn) i(v.xtop.xcore.vcpout)
.endc
.end
