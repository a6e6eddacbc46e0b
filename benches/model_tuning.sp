model_tuning: small-signal response from vctrl to the ring's tail mirrors
* ---------------------------------------------------------------------------
* model_tuning.sp: AC run of ring_ctrl inside the ring
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp

.param band  = 7
.param vc    = 1.551
.param tdie  = 27
.temp {tdie}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsup33  vdd33 0 {vdd33}
vsup    vdd   0 {vdd}
xbias   vdd33 ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_cp ib_out
+       vdd33 0 bias

xldiv   ib_div  ib_div  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsd   ib_lsd  ib_lsd  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsu   ib_lsu  ib_lsu  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsp   ib_lsp  ib_lsp  0 0 sg13_hv_nmos w=4u l=1u ng=1
xlcp    ib_cp   ib_cp   0 0 sg13_hv_nmos w=4u l=1u ng=1

* ---------------------------------------------------------------------------
* Control voltage and band bits, as in model_ring.sp
* ---------------------------------------------------------------------------
vcontrol control_source 0 dc {vc} ac 1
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
* Ring and its loads
* ---------------------------------------------------------------------------
xring   vctrl b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ckp ckn obp obn vdd33 0 ring
cckp    ckp 0 38f
cckn    ckn 0 38f
cobp    obp 0 8f
cobn    obn 0 8f
xoutbuf obp obn clk_ring clk_ring_n ib_out vdd33 vdd 0 outbuf
cclk    clk_ring 0 5f

* The ring rests at its balanced operating point, where ring_ctrl carries
* the same mirror currents as in the running ring. The response is read at
* the gates of stage 1's two tails, which set the steered and fixed currents.
.ac dec 20 10k 100Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let tune_re = real(v(xring.itune0) / v(vctrl))
let tune_im = imag(v(xring.itune0) / v(vctrl))
let fix_re  = real(v(xring.ifix0) / v(vctrl))
let fix_im  = imag(v(xring.ifix0) / v(vctrl))
wrdata tuning.txt tune_re tune_im fix_re fix_im
.endc
.end
