LOFT gate: output pulses on enable, disable and reference loss
* ---------------------------------------------------------------------------
* gate.sp: output chain at 3.2 GHz and at the ring top: pulses on enable
* and disable, the enable's phase swept, duty and stuck low
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp
.include $ROOT/benches/ring_top.sp

* The enable events start once the output chains have settled from zero.
.param tenable = 6n

* The sweep run (chain S) replaces chains A and B after their run.
.param sweep_run = 0

.if (ring_run == 0)
.if (sweep_run == 0)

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
xouta bufa_p bufa_n cka cka_n ib_outa vdd33 vdda 0 outbuf
xgatea cka cka_n ena clk_outa vdda 0 gate
cwcka cka 0 5f
cwckan cka_n 0 5f
cloada clk_outa 0 100f

* ---------------------------------------------------------------------------
* Chain B, ring top, enable held low
* ---------------------------------------------------------------------------
xcmlb inb_p inb_n bufb_p bufb_n ib_bufb vdd33 0 cml_buf
xoutb bufb_p bufb_n ckb ckb_n ib_outb vdd33 vddb 0 outbuf
xgateb ckb ckb_n enb clk_outb vddb 0 gate
cwckb ckb 0 5f
cwckbn ckb_n 0 5f
cloadb clk_outb 0 100f

.else
* ---------------------------------------------------------------------------
* Chain S, 3.2 GHz, enable edges swept through the clock edge
* ---------------------------------------------------------------------------
* As chain A, from a stand-in with the ring's edge at 3.2 GHz, set by the
* control block. The chain starts from zero with the supplies.
vsup33s vdd33s 0  pwl(0 0 1n {vdd33})
vsups   vdds   0  pwl(0 0 1n {vdd})
ibufs   vdd33s ib_bufs  50u
iouts   vdd33s ib_outs  50u
vringsp vdd33s rings_p pulse(0 0 0 20p 20p 100p 200p)
vringsn vdd33s rings_n pulse(0 0 0 20p 20p 100p 200p)
rringsp rings_p ins_p 300
rringsn rings_n ins_n 300
xcmls   ins_p ins_n bufs_p bufs_n ib_bufs vdd33s 0 cml_buf
xouts   bufs_p bufs_n cks cks_n ib_outs vdd33s vdds 0 outbuf
cwcks   cks    0  5f
cwcksn  cks_n  0  5f
* out_en through a kit buffer with 100 ps source edges. Its delay, high
* time and period are set from the first run of this chain.
venables enable_s 0 pulse(0 {vdd} 1 100p 100p 4.9n 10n)
xens    ens enable_s vdds 0 sg13g2_buf_1
xgates  cks cks_n ens clk_outs vdds 0 gate
cloads  clk_outs 0 100f
.endif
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

* ---------------------------------------------------------------------------
* Enable sweep
* ---------------------------------------------------------------------------
* The stand-in repeats the ring's stage at 3.2 GHz with the edge of a ring
* in a slower band, whose waveform keeps its shape, so the edge read at the
* top scales with the period (up to 45 % of it), as in bench outbuf. A first
* run of chain S with the enable low reads the period of clk_ring (cks, the
* gate's clock as in loft_top) over 16 periods after 10 ns, and its rising
* edge after 12 ns. The second run repeats it to that point and then toggles
* the enable every 32 periods plus 2 ps, so that 31 enable cycles move its
* rise (at mid-swing) from 30 ps before that edge to 30 ps after it, and its
* fall, 16 periods later, alike.
let edge_s = $edge * fast * period_a
if edge_s > 0.45 * period_a
  let edge_s = 0.45 * period_a
end
let width_s = period_a / 2 - edge_s
set edge_s = "$&edge_s"
set width_s = "$&width_s"
set period_s = "$&period_a"
destroy all
alterparam sweep_run=1
reset
option method=trap
alter @vringsp[pulse] = [ $high $low 0 $edge_s $edge_s $width_s $period_s ]
alter @vringsn[pulse] = [ $low $high 0 $edge_s $edge_s $width_s $period_s ]
save cks vdds
tran 3p 16n 0 3p uic
meas tran vdd_level find v(vdds) at=1n
let clk_mid = vdd_level / 2
meas tran sweep_edge when v(cks)=$&clk_mid rise=1 td=12n
meas tran sweep_first_edge when v(cks)=$&clk_mid rise=1 td=10n
meas tran sweep_last_edge when v(cks)=$&clk_mid rise=17 td=10n
let sweep_ring = (sweep_last_edge - sweep_first_edge) / 16
let sweep_cycle = 32 * sweep_ring + 2e-12
let sweep_delay = sweep_edge - 30e-12 - 50e-12
let sweep_high = 16 * sweep_ring - 100e-12
let sweep_end = sweep_delay + 31 * sweep_cycle - 0.5e-9
set sweep_level = "$&vdd_level"
set sweep_delay = "$&sweep_delay"
set sweep_high = "$&sweep_high"
set sweep_cycle = "$&sweep_cycle"
set sweep_end = "$&sweep_end"
destroy all
reset
save enable_s ens cks clk_outs xgates.pass
alter @vringsp[pulse] = [ $high $low 0 $edge_s $edge_s $width_s $period_s ]
alter @vringsn[pulse] = [ $low $high 0 $edge_s $edge_s $width_s $period_s ]
alter @venables[pulse] = [ 0 $sweep_level $sweep_delay 100p 100p $sweep_high $sweep_cycle ]
tran 3p $sweep_end 0 3p uic
wrdata gate_sweep.data v(enable_s) v(ens) v(cks) v(clk_outs) v(xgates.pass)
.endc
.end
