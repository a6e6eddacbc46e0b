LOFT divider chain: ratios 24 to 31 at 1.1 times the ring top
* ---------------------------------------------------------------------------
* divider_high.sp: divider chain at its ring top, ratios 24 to 31
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp
.option klu

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The run starts from zero (uic), because neither the chain's latches nor
* the chain and ring together have an operating point that ngspice finds.
Vdd      vdd    0  pwl(0 0 1n {vdd})
Vdd33    vdd33  0  pwl(0 0 1n {vdd33})
Ibdiv    vdd33  ib_div  50u
Iblsd    vdd33  ib_lsd  50u
Iblsu    vdd33  ib_lsu  50u
Iblsp    vdd33  ib_lsp  50u
Ibbuf    vdd33  ib_buf  50u

* ---------------------------------------------------------------------------
* Ring at its top: band 0, vctrl at vdd33
* ---------------------------------------------------------------------------
* The ring carries the loads of the ring bench and is stopped once its
* period is read.
Vring    vring   0  pwl(0 0 1n {vdd33})
Iring    vring   ring_bias  50u
Iringbuf vring   rbuf_bias  50u
Iringob  vring   robuf_bias 50u
Iringdum vring   rdum_bias  50u
Rctrl    vring   vctrl  1k
xring vctrl 0 0 0 0 ring_bias rbuf_bias robuf_bias rdum_bias rckp rckn robp robn vring 0 ring
Crckp    rckp  0  38f
Crckn    rckn  0  38f
Crobp    robp  0  8f
Crobn    robn  0  8f
.ic v(xring.s1p)=0.3 v(xring.s1n)=0

* ---------------------------------------------------------------------------
* Ring stand-in at 1.1 times the top, into cml_buf as in the ring
* ---------------------------------------------------------------------------
* The source hangs from vdd33 like the stage's load. Both sides rest at vdd33
* until the ring is read. The source then repeats the stage output (levels
* and 20-80 % edge) at the test frequency, behind about the stage's load
* resistor.
Vsrcp    vdd33 srcp  pulse(0 0 0 20p 20p 100p 200p)
Vsrcn    vdd33 srcn  pulse(0 0 0 20p 20p 100p 200p)
Rsrcp    srcp  stp  300
Rsrcn    srcn  stn  300
xbuf     stp stn ckp ckn ib_buf vdd33 0 cml_buf
Cckp     ckp   0  8f
Cckn     ckn   0  8f

* ---------------------------------------------------------------------------
* Ratio register: 3-bit counter on div_clk, as the logic loads p
* ---------------------------------------------------------------------------
* Every div_clk edge loads the next ratio. Reset clears every bit, so the
* first period runs at ratio 24 and the following ones step through 25
* to 31 and back to 24.
Vrst     rst_src  0  pwl(0 0 2n 0 2.05n {vdd})
xrst     rst_b    rst_src  vdd 0 sg13g2_inv_1
xrstb    rst_n    rst_b    vdd 0 sg13g2_inv_1
xq0      p0   q0   div_clk  d0  rst_n  vdd 0 sg13g2_dfrbp_1
xd0      d0   p0   vdd      vdd 0 sg13g2_xor2_1
xq1      p1   q1   div_clk  d1  rst_n  vdd 0 sg13g2_dfrbp_1
xd1      d1   p1   p0       vdd 0 sg13g2_xor2_1
xq2      p2   q2   div_clk  d2  rst_n  vdd 0 sg13g2_dfrbp_1
xd2      d2   p2   c1       vdd 0 sg13g2_xor2_1
xc1      c1   p1   p0       vdd 0 sg13g2_and2_1
Vp3      p3   vdd  0

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
* Cdiv stands for the logic's div_clk input and its route.
xdiv  ckp ckn p3 p2 p1 p0 div_clk ib_div ib_lsd ib_lsu ib_lsp vdd33 vdd 0 divider
Cdiv  div_clk  0  10f

.control
set num_threads=1
option method=trap

* ---------------------------------------------------------------------------
* Ring top
* ---------------------------------------------------------------------------
* From rest the ring starts after about 28 ns at tt, but it runs up to a
* third faster until ring_ctrl's reference has charged its mirror gates,
* which takes about 100 ns (120 ns at slow). Eight periods are therefore
* read after 136 ns, as in bench gate. The step limit of 6.5 ps gives
* about 35 steps a period at the typical corner.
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
let stage_swing_mv = (stage_high - stage_low) * 1e3
let test_ghz = 1.1 * ring_top_ghz
let edge = (edge80 - edge20) / 0.6
echo "ring_top_ghz = $&ring_top_ghz"
echo "stage_swing_mv = $&stage_swing_mv"
echo "stage_edge_ps = $&stage_edge_ps"
echo "test_ghz = $&test_ghz"
set test_ghz = "$&test_ghz"
set edge = "$&edge"
meas tran supply find v(vring) at=136n
let drop_high = supply - stage_high
let drop_low = supply - stage_low
set high = "$&drop_high"
set low = "$&drop_low"
destroy all

* ---------------------------------------------------------------------------
* Chain at 1.1 times the top, then 1.2 times that
* ---------------------------------------------------------------------------
* The ring is stopped and the chain starts again from zero. Each part lasts
* 287 input periods: the start or the change, a settling period and the
* eight ratios. The source's 0-100 % edge is the stage's 20-80 % edge over
* 0.6, at most 45 % of the period, and the step limit is 1/25 of the first
* part's period. The first part has 12.5 ns more, because the chain's first
* div_clk edge waits some 10 ns for ls_down's replica to settle from zero.
alter Iring dc=0
alter Iringbuf dc=0
alter Iringob dc=0
alter Iringdum dc=0
let start = 0
let first_end = 0
foreach part 1 2
  let period = 1 / ($test_ghz * 1e9 * (1 + 0.2 * ($part - 1)))
  let edge = $edge
  if edge > 0.45 * period
    let edge = 0.45 * period
  end
  let width = period / 2 - edge
  let finish = start + 12.5e-9 * (2 - $part) + 287 * period
  alter @Vsrcp[pulse] = [ $high $low $&start $&edge $&edge $&width $&period ]
  alter @Vsrcn[pulse] = [ $low $high $&start $&edge $&edge $&width $&period ]
  if $part = 1
    let output_step = period / 50
    let max_step = period / 25
    let first_end = finish
    set first_end = "$&first_end"
    stop when time > $&finish
    tran $&output_step 1u 0 $&max_step uic
  else
    delete all
    stop when time > $&finish
    resume
  end
  let start = finish
end
wrdata divider.dat v(ckp)-v(ckn) v(div_clk) v(p3) v(p2) v(p1) v(p0) v(xdiv.out1p)-v(xdiv.out1n) v(xdiv.modp)-v(xdiv.modn) v(xdiv.ck2)

* ---------------------------------------------------------------------------
* ls_down tail
* ---------------------------------------------------------------------------
meas tran tail_chain avg v(xdiv.xdown.ts) from=5n to=$first_end
echo "ls_down_tail_chain_v = $&tail_chain"
.endc
.end
