LOFT gate: output pulses on enable, disable and reference loss
* ---------------------------------------------------------------------------
* gate.sp: output chain at the ring top, pulses, duty and stuck low
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp

* The enable events start once the output chains have settled from zero.
.param tenable = 6n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* Every run starts from zero (uic), because the ring has no operating point
* that ngspice finds at the slow corner. Chain A has its own 1.2 V source so
* that its power can be read alone.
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
* Ring at its top: band 0, vctrl at vdd33
* ---------------------------------------------------------------------------
* The ring runs in the first transient only, with the loads of the ring
* bench. From rest it starts after about 28 ns at tt, but it runs up to a third
* faster until ring_ctrl's reference has charged its mirror gates, which takes
* about 100 ns (120 ns at slow). Eight periods are therefore read after 136 ns.
iring    vdd33  ring_bias  50u
iringbuf vdd33  rbuf_bias  50u
iringob  vdd33  robuf_bias 50u
iringdum vdd33  rdum_bias  50u
rctrl    vdd33  vctrl  1k
xring vctrl 0 0 0 0 ring_bias rbuf_bias robuf_bias rdum_bias rckp rckn robp robn vdd33 0 ring
crckp    rckp  0  38f
crckn    rckn  0  38f
crobp    robp  0  8f
crobn    robn  0  8f
.ic v(xring.s1p)=0.3 v(xring.s1n)=0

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

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Ring top
* ---------------------------------------------------------------------------
* The step limit of 6.5 ps gives about 35 steps a period at the typical
* corner.
tran 3p 140n 0 6.5p uic
let ring_out = v(rckp) - v(rckn)
meas tran ring_start when ring_out=0 rise=1 td=136n
meas tran ring_end when ring_out=0 rise=9 td=136n
meas tran stage_high max v(xring.s1p) from=136n to=140n
meas tran stage_low min v(xring.s1p) from=136n to=140n
* A ring that has not reached 100 mV of swing has no top yet. The check
* measure then finds nothing, which voids the run.
let swing_short = 0.1 - (stage_high - stage_low)
if swing_short > 0
  meas tran ring_swing_check when ring_out=10 rise=1
  let ring_start = ring_swing_check
end
let ring_top_ghz = 8e-9 / (ring_end - ring_start)
let level20 = stage_low + 0.2 * (stage_high - stage_low)
let level80 = stage_low + 0.8 * (stage_high - stage_low)
meas tran edge20 when v(xring.s1p)=$&level20 rise=1 td=136.5n
meas tran edge80 when v(xring.s1p)=$&level80 rise=1 td=$&edge20
let stage_edge_ps = (edge80 - edge20) * 1e12
echo "ring_top_ghz = $&ring_top_ghz"
echo "stage_edge_ps = $&stage_edge_ps"
let main = ring_top_ghz * 1e9
let edge = (edge80 - edge20) / 0.6
set main = "$&main"
set edge = "$&edge"
meas tran supply find v(vdd33) at=136n
let drop_high = supply - stage_high
let drop_low = supply - stage_low
set high = "$&drop_high"
set low = "$&drop_low"
destroy all

* ---------------------------------------------------------------------------
* Output chains
* ---------------------------------------------------------------------------
* The ring is stopped and the chains start again from zero, B at the ring top
* and A at 3.2 GHz, the top of the output range. out_en only
* rises in lock, and the synchroniser's flops stop toggling above about
* 3.4 GHz at the slow corner (their minimum clock pulse is 176 ps at 1.08 V
* and 125 C in the kit's timing library). The source's 0-100 % edge is the
* stage's 20-80 % edge over 0.6, at most 45 % of chain B's period, and the
* run takes 50 steps a period of B.
alter iring dc=0
alter iringbuf dc=0
alter iringob dc=0
alter iringdum dc=0
let fast = $main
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
