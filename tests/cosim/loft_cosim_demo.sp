LOFT modulator and ratio path in ngspice through d_cosim
* ---------------------------------------------------------------------------
* loft_cosim_demo.sp: Icarus modulator driving kit buffers
* ---------------------------------------------------------------------------
* Run from the folder that holds loft_cosim.vvp (tb/cosim/cosim.sh 24 314573 loft_cosim.vvp).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.options method=trap

* ===========================================================================
* Supplies and clocks
* ===========================================================================
* div_clk is the modulus pulse of a locked divider, 0.4 ns after ref_clk
vdd     vdd     0   {vdd}
vref    ref_clk 0   pulse(0 {vdd} 0     60p 60p 3.94n 8n)
vdiv    div_clk 0   pulse(0 {vdd} 0.4n  60p 60p 0.74n 8n)
vrst    rst_n   0   pwl(0 0 50.3n 0 50.36n {vdd})

* ===========================================================================
* Logic
* ===========================================================================
.model to_logic  adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                 input_load=1f t_rise=60p t_fall=60p
.model loft_logic d_cosim simulation="ivlng" sim_args=["loft_cosim.vvp"]

ain     [ref_clk div_clk rst_n] [ref_d div_d rst_d] to_logic
alogic  [ref_d div_d rst_d] [p3_d p2_d p1_d p0_d y3_d y2_d y1_d y0_d] loft_logic
aout    [p3_d p2_d p1_d p0_d] [p3_b p2_b p1_b p0_b] from_logic

* ===========================================================================
* Kit buffers and loads
* ===========================================================================
* Each p bit is buffered by sg13g2_buf_1 and loaded by one sg13g2_inv_1,
* standing in for the p gate of a 2/3 cell.
xbuf3   p3 p3_b vdd 0 sg13g2_buf_1
xbuf2   p2 p2_b vdd 0 sg13g2_buf_1
xbuf1   p1 p1_b vdd 0 sg13g2_buf_1
xbuf0   p0 p0_b vdd 0 sg13g2_buf_1
xload3  p3_n p3 vdd 0 sg13g2_inv_1
xload2  p2_n p2 vdd 0 sg13g2_inv_1
xload1  p1_n p1 vdd 0 sg13g2_inv_1
xload0  p0_n p0 vdd 0 sg13g2_inv_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 2.5u 0 100p
wrdata cosim_p.txt v(div_clk) v(p3) v(p2) v(p1) v(p0)
.endc

.end
