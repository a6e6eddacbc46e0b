* ring: tuning curves of the CML ring oscillator
* ---------------------------------------------------------------------------
* ring.sp: supply current, vctrl load and the circuit of the tuning runs
* ---------------------------------------------------------------------------
* The tuning and swing runs are written by ring_post.py, which takes this
* deck's circuit (every line above .control) and runs the bands in three
* ngspice batches at once.
.include $ROOT/spice/ring.sp

.param vc=1.6 band=0

* ngspice checks the kit's safe-operating-area limits in this deck and in
* every run that ring_post.py writes from it, and ring_post.py counts the
* warnings.
.option warn=1

* ---------------------------------------------------------------------------
* Supplies and bias block
* ---------------------------------------------------------------------------
* The bias block has its own source, so that vsupply carries the ring,
* ring_ctrl and the buffers alone.
vsupply   vdd33 0 {vdd33}
vbiassupply vbias 0 {vdd33}
xbias     vbias ring_bias buf_bias obuf_bias dum_bias div_bias lsd_bias lsu_bias lsp_bias cp_bias out_bias
+         vbias 0 bias
xdiv      div_bias div_bias 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xlsd      lsd_bias lsd_bias 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xlsu      lsu_bias lsu_bias 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xlsp      lsp_bias lsp_bias 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xcp       cp_bias  cp_bias  0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* Shunts that divert the buffers' bias to ground when the buffer current is
* split off. They are open in every other run.
rbufoff  buf_bias  0 1e12
robufoff obuf_bias 0 1e12
rdumoff  dum_bias  0 1e12

* ---------------------------------------------------------------------------
* Control voltage and band bits
* ---------------------------------------------------------------------------
* vctrl is fed through 1 kOhm and the band bits through 1 kOhm each, like
* the filter and ls_static outputs that drive them.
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
* The divider-path buffer carries the CML 2/3 cell's input, 30 fF per side,
* plus 8 fF of wire.
xring vctrl b3 b2 b1 b0 ring_bias buf_bias obuf_bias dum_bias ckp ckn obp obn vdd33 0 ring
cckp ckp 0 38f
cckn ckn 0 38f
cobp obp 0 8f
cobn obn 0 8f

* The output-path buffer drives outbuf, as in the top. outbuf has its own
* 3.3 V and 1.2 V sources, so that its input amplifier stays out of vsupply.
vsup12  vdd 0 {vdd}
vsupout vdd33_out 0 {vdd33}
xoutbuf obp obn clk_ring clk_ring_n out_bias vdd33_out vdd 0 outbuf
cclk    clk_ring 0 5f

* The ring starts from its free operating point, balanced, and a 1 V edge
* through 2 fF kicks it 20 ps into each run.
vkick kick 0 pwl(0 0 20p 0 40p 1)
ckick kick xring.s1p 2f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Supply current, buffers on and off
* ---------------------------------------------------------------------------
op
let total = -i(vsupply)
set total = "$&total"
alter rbufoff r=1m
alter robufoff r=1m
alter rdumoff r=1m
op
let ring_ma = -1000*i(vsupply)
let buf_ma = 1000*$total - ring_ma
echo "ring_ma = $&ring_ma"
echo "buf_ma = $&buf_ma"
alter rbufoff r=1e12
alter robufoff r=1e12
alter rdumoff r=1e12
destroy all

* ---------------------------------------------------------------------------
* Input capacitance at vctrl, mid range
* ---------------------------------------------------------------------------
ac lin 1 10meg 10meg
let vctrl_cin_ff = 1e15*imag(-i(vcontrol))/(2*pi*10e6*real(v(vctrl)))
echo "vctrl_cin_ff = $&vctrl_cin_ff"
destroy all
.endc
.end
