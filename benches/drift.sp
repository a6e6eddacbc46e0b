* drift: ring frequency over temperature and supply with the real bias
* ---------------------------------------------------------------------------
* drift.sp: circuit of the drift runs, band 7 with the real bias block
* ---------------------------------------------------------------------------
* The runs are written by drift_post.py, which takes this deck's circuit
* (every line above .control) and runs them in three ngspice batches at once.
.include $ROOT/spice/ring.sp

.param vc=1.55 band=7 supply={vdd33}

* ---------------------------------------------------------------------------
* Supply, bias block and its other loads
* ---------------------------------------------------------------------------
vsupply  vdd33 0 {supply}
venable  bias_en 0 {supply}
xbias    bias_en ring_bias buf_bias obuf_bias dum_bias div_bias lsd_bias lsu_bias lsp_bias cp_bias out_bias
+        vdd33 0 bias

* Outputs that feed no block here end in a diode, as in the blocks that use them
xdiv     div_bias div_bias 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xlsd     lsd_bias lsd_bias 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xlsu     lsu_bias lsu_bias 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xlsp     lsp_bias lsp_bias 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xcp      cp_bias  cp_bias  0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* Control voltage and band bits
* ---------------------------------------------------------------------------
vcontrol control_source 0 {vc}
rcontrol control_source vctrl 1k
vbit3 bit3_source 0 {supply*floor(band/8)}
vbit2 bit2_source 0 {supply*(floor(band/4)-2*floor(band/8))}
vbit1 bit1_source 0 {supply*(floor(band/2)-2*floor(band/4))}
vbit0 bit0_source 0 {supply*(band-2*floor(band/2))}
rbit3 bit3_source b3 1k
rbit2 bit2_source b2 1k
rbit1 bit1_source b1 1k
rbit0 bit0_source b0 1k

* ---------------------------------------------------------------------------
* Ring and its loads
* ---------------------------------------------------------------------------
xring vctrl b3 b2 b1 b0 ring_bias buf_bias obuf_bias dum_bias ckp ckn obp obn vdd33 0 ring
cckp ckp 0 38f
cckn ckn 0 38f
cobp obp 0 8f
cobn obn 0 8f
vsup12  vdd 0 {vdd}
xoutbuf obp obn clk_ring clk_ring_n out_bias vdd33 vdd 0 outbuf
cclk    clk_ring 0 5f

* The ring starts from its free operating point, balanced, and a 1 V edge
* through 2 fF kicks it 20 ps into the run.
vkick kick 0 pwl(0 0 20p 0 40p 1)
ckick kick xring.s1p 2f

.control
set num_threads=1
op
let supply_ma = -1000*i(vsupply)
echo "supply_ma = $&supply_ma"
.endc
.end
