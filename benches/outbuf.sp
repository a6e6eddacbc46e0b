LOFT outbuf: clk_out cycles at 2.4 and 3.2 GHz on the bias block
* ---------------------------------------------------------------------------
* outbuf.sp: output chain toggling at both ends of the output range
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp
.include $ROOT/benches/ring_top.sp
.param ring_bias_block=1

.if (ring_run == 0)

* ---------------------------------------------------------------------------
* Supplies and bias block
* ---------------------------------------------------------------------------
* The chains start from their operating point, so the bias block is used
* as it runs in the top.
vsup33  vdd33  0  {vdd33}
vsup    vdd    0  {vdd}
xbias   vdd33 ib_ring ib_bufb ib_bufa ib_outb ib_div ib_lsd ib_lsu ib_lsp ib_cp ib_outa
+       vdd33 0 bias
xlring  ib_ring ib_ring 0 0 sg13_hv_nmos w=8u l=2u ng=2
xldiv   ib_div  ib_div  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsd   ib_lsd  ib_lsd  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsu   ib_lsu  ib_lsu  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsp   ib_lsp  ib_lsp  0 0 sg13_hv_nmos w=4u l=1u ng=1
xlcp    ib_cp   ib_cp   0 0 sg13_hv_nmos w=4u l=1u ng=1

* ---------------------------------------------------------------------------
* Ring stand-ins, into cml_buf as in the ring
* ---------------------------------------------------------------------------
* Levels and edges come from the ring read at the same corner and
* temperature, set by the control block.
vringap vdd33 ringa_p pulse(0 0 0 20p 20p 100p 200p)
vringan vdd33 ringa_n pulse(0 0 0 20p 20p 100p 200p)
rringap ringa_p ina_p 300
rringan ringa_n ina_n 300
vringbp vdd33 ringb_p pulse(0 0 0 20p 20p 100p 200p)
vringbn vdd33 ringb_n pulse(0 0 0 20p 20p 100p 200p)
rringbp ringb_p inb_p 300
rringbn ringb_n inb_n 300

* Enable held high through a kit buffer
venable enable 0 {vdd}
xena ena enable vdd 0 sg13g2_buf_1
xenb enb enable vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Chain A at 2.4 GHz, chain B at 3.2 GHz
* ---------------------------------------------------------------------------
xcmla ina_p ina_n bufa_p bufa_n ib_bufa vdd33 0 cml_buf
xouta bufa_p bufa_n cka cka_n ib_outa vdd33 vdd 0 outbuf
xgatea cka cka_n ena clk_outa vdd 0 gate
cwcka cka 0 5f
cwckan cka_n 0 5f
cloada clk_outa 0 100f

xcmlb inb_p inb_n bufb_p bufb_n ib_bufb vdd33 0 cml_buf
xoutb bufb_p bufb_n ckb ckb_n ib_outb vdd33 vdd 0 outbuf
xgateb ckb ckb_n enb clk_outb vdd 0 gate
cwckb ckb 0 5f
cwckbn ckb_n 0 5f
cloadb clk_outb 0 100f
.endif

.control

* Ring out, chains in
destroy all
alterparam ring_run=0
reset
option method=trap
set wr_singlescale
set wr_vecnames
save ringa_p cka clk_outa ringb_p ckb clk_outb

* ---------------------------------------------------------------------------
* Output chains
* ---------------------------------------------------------------------------
* A ring in a slower band keeps the shape of its waveform, so the read's
* 0-100 % edge scales with the period, up to 45 % of it. The chains run
* 16 ns at 50 steps a period of B.
let top = $ring_top * 1e9
let edge_top = $edge
let period_a = 1 / 2.4e9
let period_b = 1 / 3.2e9
let edge_a = edge_top * top * period_a
let edge_b = edge_top * top * period_b
if edge_a > 0.45 * period_a
  let edge_a = 0.45 * period_a
end
if edge_b > 0.45 * period_b
  let edge_b = 0.45 * period_b
end
let width_a = period_a / 2 - edge_a
let width_b = period_b / 2 - edge_b
let output_step = period_b / 50

* Edges of A and B coincide every 1.25 ns, where ngspice stops on a step
* too small, so B starts 0.37 of a step late.
let delay_b = 0.37 * output_step
alter @vringap[pulse] = [ $high $low 0 $&edge_a $&edge_a $&width_a $&period_a ]
alter @vringan[pulse] = [ $low $high 0 $&edge_a $&edge_a $&width_a $&period_a ]
alter @vringbp[pulse] = [ $high $low $&delay_b $&edge_b $&edge_b $&width_b $&period_b ]
alter @vringbn[pulse] = [ $low $high $&delay_b $&edge_b $&edge_b $&width_b $&period_b ]
tran $&output_step 16n 0 $&output_step
wrdata outbuf_wave.data v(ringa_p) v(cka) v(clk_outa) v(ringb_p) v(ckb) v(clk_outb)
.endc
.end
