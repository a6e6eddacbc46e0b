model_ring: ring frequency at one band, control voltage and temperature
* ---------------------------------------------------------------------------
* model_ring.sp: ring tuning point with the bias block
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp

.param band  = 7
.param vc    = 1.551
.param tdie  = 27
.param tstep = 6p
.param tstop = 11n
.temp {tdie}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsup33  vdd33 0 {vdd33}
vsup    vdd   0 {vdd}
xbias   vdd33 ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_cp ib_out
+       vdd33 0 bias

* Bias outputs of the blocks left out end in a 4 um / 1 um diode, which
* sits near 1.1 V at 50 uA like the mirror input that it stands for.
xldiv   ib_div  ib_div  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsd   ib_lsd  ib_lsd  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsu   ib_lsu  ib_lsu  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsp   ib_lsp  ib_lsp  0 0 sg13_hv_nmos w=4u l=1u ng=1
xlcp    ib_cp   ib_cp   0 0 sg13_hv_nmos w=4u l=1u ng=1

* ---------------------------------------------------------------------------
* Control voltage and band bits, through 1 kOhm like the filter and ls_static
* ---------------------------------------------------------------------------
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
* Ring and its loads
* ---------------------------------------------------------------------------
* The divider-path buffer carries the CML 2/3 cell's input, 30 fF per side,
* plus 8 fF of wire. The output-path buffer drives outbuf.
xring   vctrl b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ckp ckn obp obn vdd33 0 ring
cckp    ckp 0 38f
cckn    ckn 0 38f
cobp    obp 0 8f
cobn    obn 0 8f
xoutbuf obp obn clk_ring clk_ring_n ib_out vdd33 vdd 0 outbuf
cclk    clk_ring 0 5f

* The ring starts from its balanced operating point, so the thermal nodes
* start near their running state, and a 100 ps kick sets it going.
ikick   0 xring.s1p pulse(0 200u 100p 20p 20p 100p 1)

.options method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let swing = v(ckp) - v(ckn)
wrdata ring.txt swing
.endc
.end
