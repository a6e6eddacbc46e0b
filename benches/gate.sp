LOFT gate: output pulses on enable, disable and reference loss
* ---------------------------------------------------------------------------
* gate.sp: output chain at the ring top, pulses, duty and stuck low
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp
.include $ROOT/benches/ring_top.sp

* The enable events start once the output chains have settled from zero.
.param tenable = 6n

.if (ring_run == 0)

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The chains start from zero (uic), and the post judges them once both clocks
* swing fully. Chain A has its own 1.2 V source so that its power can be read
* alone.
vsup33  vdd33  0  pwl(0 0 1n {vdd33})
vsupa   vdda   0  pwl(0 0 1n {vdd})
vsupb   vddb   0  pwl(0 0 1n {vdd})
vsupl   vddl   0  pwl(0 0 1n {vdd})

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The bias block needs about 0.4 us to start from zero, so the buffers take
* its nominal 50 uA from sources.
ibufa   vdd33  ib_bufa  50u
ibufb   vdd33  ib_bufb  50u
ioutb   vdd33  ib_outb  50u
iouta   vdd33  ib_outa  50u

* ---------------------------------------------------------------------------
* Ring stand-ins, into cml_buf as in the ring
* ---------------------------------------------------------------------------
* Each source hangs from vdd33 like the stage's load and repeats the stage
* output that the ring run measured (levels and 20-80 % edge), behind about
* the stage's load resistor.
vringap vdd33 ringa_p pulse(0 0 0 20p 20p 100p 200p)
vringan vdd33 ringa_n pulse(0 0 0 20p 20p 100p 200p)
rringap ringa_p ina_p 300
rringan ringa_n ina_n 300
vringbp vdd33 ringb_p pulse(0 0 0 20p 20p 100p 200p)
vringbn vdd33 ringb_n pulse(0 0 0 20p 20p 100p 200p)
rringbp ringb_p inb_p 300
rringbn ringb_n inb_n 300

* ---------------------------------------------------------------------------
* Enable from the logic
* ---------------------------------------------------------------------------
* Ten edges at spread phases of the clock. One low time of 9 ns lets the
* idle timer inside the gate clear the synchroniser, the others do not.
venable enable_a 0 pwl(
+ 0 0  {tenable + 1.0000n} 0  {tenable + 1.0600n} {vdd}  {tenable + 4.1833n} {vdd}
+ {tenable + 4.2433n} 0  {tenable + 6.7100n} 0  {tenable + 6.7700n} {vdd}  {tenable + 8.8967n} {vdd}
+ {tenable + 8.9567n} 0  {tenable + 9.7567n} 0  {tenable + 9.8167n} {vdd}  {tenable + 10.9433n} {vdd}
+ {tenable + 11.0033n} 0  {tenable + 19.8033n} 0  {tenable + 19.8633n} {vdd}  {tenable + 22.6567n} {vdd}
+ {tenable + 22.7167n} 0  {tenable + 24.4000n} 0  {tenable + 24.4600n} {vdd}  {tenable + 26.2533n} {vdd}
+ {tenable + 26.3133n} 0)
xena ena enable_a vddl 0 sg13g2_buf_1
venableb enable_b 0 0
xenb enb enable_b vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Chain A, 3.2 GHz, enable toggled
* ---------------------------------------------------------------------------
xcmla ina_p ina_n bufa_p bufa_n ib_bufa vdd33 0 cml_buf
xouta bufa_p bufa_n cka ib_outa vdd33 vdda 0 outbuf
xgatea cka ena clk_outa vdda 0 gate
cwcka cka 0 5f
cloada clk_outa 0 100f

* ---------------------------------------------------------------------------
* Chain B, ring top, enable held low
* ---------------------------------------------------------------------------
xcmlb inb_p inb_n bufb_p bufb_n ib_bufb vdd33 0 cml_buf
xoutb bufb_p bufb_n ckb ib_outb vdd33 vddb 0 outbuf
xgateb ckb enb clk_outb vddb 0 gate
cwckb ckb 0 5f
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
save ringa_p ena cka clk_outa vsupa#branch ringb_p ckb clk_outb

* ---------------------------------------------------------------------------
* Output chains
* ---------------------------------------------------------------------------
* The chains start from zero without the ring, B at the ring top and A at
* 3.2 GHz, the top of the output range. out_en only rises in lock, and the
* synchroniser's flops stop toggling above about 3.4 GHz at the slow corner
* (their minimum clock pulse is 176 ps at 1.08 V and 125 C in the kit's
* timing library). The source's 0-100 % edge is the stage's 20-80 % edge over
* 0.6, at most 45 % of chain B's period, and the run takes 50 steps a period
* of B.
let fast = $ring_top * 1e9
let edge = $edge
if edge > 0.45 / fast
  let edge = 0.45 / fast
end
let period_a = 1 / 3.2e9
let period_b = 1 / fast
let width_a = period_a / 2 - edge
let width_b = period_b / 2 - edge
let output_step = period_b / 50
alter @vringap[pulse] = [ $high $low 0 $&edge $&edge $&width_a $&period_a ]
alter @vringan[pulse] = [ $low $high 0 $&edge $&edge $&width_a $&period_a ]
alter @vringbp[pulse] = [ $high $low 0 $&edge $&edge $&width_b $&period_b ]
alter @vringbn[pulse] = [ $low $high 0 $&edge $&edge $&width_b $&period_b ]
tran $&output_step 35n 0 $&output_step uic
wrdata gate_wave.data v(ringa_p) v(ena) v(cka) v(clk_outa) i(vsupa) v(ringb_p) v(ckb) v(clk_outb)
.endc
.end
