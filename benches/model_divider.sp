model_divider: ring edge to div_clk through the divider chain at ratio 16
* ---------------------------------------------------------------------------
* model_divider.sp: ring, divider chain and bias at one band and vctrl
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp

.param band  = 7
.param vc    = 1.551
.param tstep = 6p
.param tstop = 14n

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsup33  vdd33 0 {vdd33}
* The 1.2 V supply ramps, so that the operating point finds the CMOS cells
* unpowered and every latch starts from a known state.
vsup    vdd   0 pwl(0 0 1n {vdd})
xbias   vdd33 ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_cp ib_out
+       vdd33 0 bias
xlcp    ib_cp   ib_cp   0 0 sg13_hv_nmos w=4u l=1u ng=1

vcontrol control_source 0 {vc}
rcontrol control_source vctrl 1k
vbit3 bit3_source 0 {vdd33*floor(band/8)}
vbit2 bit2_source 0 {vdd33*(floor(band/4)-2*floor(band/8))}
vbit1 bit1_source 0 {vdd33*(floor(band/2)-2*floor(band/4))}
vbit0 bit0_source 0 {vdd33*(band-2*floor(band/2))}
rbit3 bit3_source b3 1k
rbit2 bit2_source b2 1k
rbit1 bit1_source b1 1k
rbit0 bit0_source b0 1k

* ---------------------------------------------------------------------------
* Ring, divider at ratio 16 and output buffer
* ---------------------------------------------------------------------------
xring   vctrl b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ckp ckn obp obn vdd33 0 ring
xdiv    ckp ckn 0 0 0 0 div_clk ib_div ib_lsd ib_lsu ib_lsp vdd33 vdd 0 divider
xoutbuf obp obn clk_ring clk_ring_n ib_out vdd33 vdd 0 outbuf
cclk    clk_ring 0 5f

* Stands for the logic's div_clk input and the PFD's kit buffer
xbdiv   div_pfd div_clk vdd 0 sg13g2_buf_1
cdiv    div_pfd 0 5f

ikick   0 xring.s1p pulse(0 200u 100p 20p 20p 100p 1)

* At fast (-40 C) the operating point of ls_down's replica loop is not found
* with the default gmin of 1 pS. 10 pS across each junction solves it.
.options method=trap rshunt=1e12 gmin=1e-11
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let swing = v(ckp) - v(ckn)
let divided = v(div_clk)
wrdata divider.txt swing divided
.endc
.end
