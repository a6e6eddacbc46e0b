* loop_settle.sp: settling run with behavioural ring and divider
* ---------------------------------------------------------------------------
* loop_settle.sp: settling run with behavioural ring and divider
* ---------------------------------------------------------------------------
* loop_settle.py fills in the .param lines and puts the corner's models and
* cells after the title line, so the filled copy in the run folder runs as it
* is. The logic image loop_behav must be in the same folder, built from
* benches/loop/loop_behav.sv, loop_counter.sv and the RTL modulator and
* retiming with iverilog -g2012.
.include $ROOT/spice/loft_top.sp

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

* preset tap
.param vmid = 1.551

* tuning table of the band
.param tv0 = 0.8
.param tv1 = 0.99
.param tv2 = 1.551
.param tv3 = 2.112
.param tv4 = 2.4
.param tf0 = 2.74528e9
.param tf1 = 2.80681e9
.param tf2 = 3.00040e9
.param tf3 = 3.20417e9
.param tf4 = 3.30940e9

* ring edge to div_clk of the chain
.param tchain = 150p

* reference and start sequence
.param tref    = 8n
.param tedge   = 80p
.param tfirst  = 2n
.param tpreset = 10n
.param kalign  = 6
.param trun    = 2.5u

* The PFD swallows a ref_clk edge that comes in the same step as its enable,
* so align and pfd_en change at ref_clk falling edges. align holds the divider
* one cycle before pfd_en is released, and the first compared ref_clk edge
* follows pfd_en by half a period.
.param talign  = {tfirst + (kalign - 1) * tref + tref / 2}
.param tenable = {talign + tref}
.param tstop   = {tenable + trun}

* ---------------------------------------------------------------------------
* Supplies and static controls
* ---------------------------------------------------------------------------
vsup33  vdd33 0 {vdd33}
vsup    vdd   0 {vdd}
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

* preset on vmid, bias and pump on
vsel1   sel1  0 0
vsel0   sel0  0 {vdd}
vbias   bias_en 0 {vdd}
vpump   cp_en 0 {vdd}

* The preset holds the filter on vmid through the operating point and lets go
vpreset preset_en 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset + 100p} 0)

* ---------------------------------------------------------------------------
* Reference and enable
* ---------------------------------------------------------------------------
vref    ref_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref / 2 - tedge} {tref})
rref    ref_src ref_in 50
xbref   ref_pfd ref_in vdd 0 sg13g2_buf_1

ven     en_in 0 pwl(0 0 {tenable} 0 {tenable + tedge} {vdd})
xben    en_pfd en_in vdd 0 sg13g2_buf_1

valign  align_in 0 pwl(0 0 {talign} 0 {talign + tedge} {vdd})

* ---------------------------------------------------------------------------
* Behavioural ring and divider
* ---------------------------------------------------------------------------
* d_osc extrapolates the end segments of its table
.model ring_model d_osc(cntl_array=[{tv0} {tv1} {tv2} {tv3} {tv4}]
+ freq_array=[{tf0} {tf1} {tf2} {tf3} {tf4}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
.model clock_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model clock_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
+ input_load=1f)
.model logic_model d_cosim simulation="ivlng" sim_args=["./loop_behav"] delay={tchain}

aring   vctrl ring_d ring_model
aref    [ref_in align_in] [ref_d align_d] clock_in
alogic  [ring_d ref_d align_d] [div_d] logic_model
adiv    [div_d] [div_out] clock_out
xbdiv   div_pfd div_out vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Core on transistors
* ---------------------------------------------------------------------------
xcore   ref_pfd div_pfd vctrl band3 band2 band1 band0 code5 code4 code3 code2 code1 code0
+       sel1 sel0 preset_en bias_en cp_en en_pfd
+       b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_out
+       vdd33 vdd 0 loft_core

* Each bias output of a missing block ends in a 4 um / 1 um diode, which sits
* near 1.1 V at 50 uA like the mirror input that it stands for.
xlring  ib_ring ib_ring 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlbuf   ib_buf  ib_buf  0 0 sg13_hv_nmos w=4u l=1u ng=1
xlobuf  ib_obuf ib_obuf 0 0 sg13_hv_nmos w=4u l=1u ng=1
xldum   ib_dum  ib_dum  0 0 sg13_hv_nmos w=4u l=1u ng=1
xldiv   ib_div  ib_div  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsd   ib_lsd  ib_lsd  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsu   ib_lsu  ib_lsu  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsp   ib_lsp  ib_lsp  0 0 sg13_hv_nmos w=4u l=1u ng=1
xlout   ib_out  ib_out  0 0 sg13_hv_nmos w=4u l=1u ng=1

* gate of the ring_ctrl sense device, 10 um / 1 um as in the cell
xlctrl  vdd33 vctrl vdd33 vdd33 sg13_hv_pmos w=10u l=1u ng=1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* The core's operating point needs the shunt, and is found with the preset
* on, so the run starts with the bias settled and the filter at vmid. Without
* the nodesets on the PFD inputs, gmin and source stepping fail and ngspice
* falls back on its slower transient operating point.
.options method=trap rshunt=1e12
.nodeset v(ref_pfd)=0 v(div_pfd)=0 v(en_pfd)=0
.nodeset v(vctrl)={vmid} v(xcore.cpout)={vmid} v(xcore.c1node)={vmid}
.tran 20p {tstop} 0 200p

* XSPICE cuts trtol to 1 as soon as an A device is present. xtrtol=7 gives
* back the normal step control and roughly halves the CPU time, and moves
* the pump charge by at most 5 fC a reference cycle.
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(ref_pfd) v(div_pfd) v(en_pfd) v(vctrl) v(xcore.up) v(xcore.dn) v(xcore.cpout) v(xcore.c1node)
run
wrdata loop_settle.txt v(ref_pfd) v(div_pfd) v(en_pfd) v(vctrl) v(xcore.up) v(xcore.dn) v(xcore.cpout) v(xcore.c1node)
.endc
.end
