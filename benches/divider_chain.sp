* ---------------------------------------------------------------------------
* divider_chain.sp: divider chain behind the ring stand-in
* ---------------------------------------------------------------------------
* The deck sets p3_level (the ratio's top bit) in its netlist and periods
* (input periods a part) in a control block ahead of this file.
.if (ring_run == 0)

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The chain starts from zero (uic), because its latches have no operating
* point that ngspice finds.
Vdd      vdd    0  pwl(0 0 1n {vdd})
Vdd33    vdd33  0  pwl(0 0 1n {vdd33})
Ibdiv    vdd33  ib_div  50u
Iblsd    vdd33  ib_lsd  50u
Iblsu    vdd33  ib_lsu  50u
Iblsp    vdd33  ib_lsp  50u
Ibbuf    vdd33  ib_buf  50u

* ---------------------------------------------------------------------------
* Ring stand-in at 1.1 times the top, into cml_buf as in the ring
* ---------------------------------------------------------------------------
* The source hangs from vdd33 like the stage's load and repeats the stage
* output that the ring run measured (levels and 20-80 % edge) at the test
* frequency, behind about the stage's load resistor.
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
* Every div_clk edge loads the next ratio. Reset clears p0 to p2, so the
* first period runs at the lowest ratio of the eight and the following ones
* step through the other seven and back.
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
.if (p3_level == 1)
Vp3      p3   vdd  0
.else
Vp3      p3   0    0
.endif

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
* Cdiv stands for the logic's div_clk input and its route.
xdiv  ckp ckn p3 p2 p1 p0 div_clk ib_div ib_lsd ib_lsu ib_lsp vdd33 vdd 0 divider
Cdiv  div_clk  0  10f
.endif

.control

* Ring out, chain in
let test_ghz = 1.1 * $ring_top
echo "stage_swing_mv = $swing_mv"
echo "test_ghz = $&test_ghz"
set test_ghz = "$&test_ghz"
destroy all
alterparam ring_run=0
reset
option method=trap
* Only what the post and the tail measure read is kept. The save list sits
* among the stops, so delete all clears it too, after the run has set up its
* vectors.
save ckp ckn div_clk p3 p2 p1 p0 xdiv.out1p xdiv.out1n xdiv.modp xdiv.modn xdiv.ck2 xdiv.xdown.ts

* ---------------------------------------------------------------------------
* Chain at 1.1 times the top, then 1.2 times that
* ---------------------------------------------------------------------------
* The chain starts from zero without the ring. Each part lasts the deck's
* number of input periods: the start or the change, a settling period and the
* eight ratios.
* The source's 0-100 % edge is the stage's 20-80 % edge over 0.6, at most
* 45 % of the period, and the step limit is 1/25 of the first part's period.
* The first part has 12.5 ns more, because the chain's first div_clk edge
* waits some 10 ns for ls_down's replica to settle from zero.
let start = 0
let first_end = 0
foreach part 1 2
  let period = 1 / ($test_ghz * 1e9 * (1 + 0.2 * ($part - 1)))
  let edge = $edge
  if edge > 0.45 * period
    let edge = 0.45 * period
  end
  let width = period / 2 - edge
  let finish = start + 12.5e-9 * (2 - $part) + $periods * period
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

* ls_down tail in the chain
meas tran tail_chain avg v(xdiv.xdown.ts) from=5n to=$first_end
echo "ls_down_tail_chain_v = $&tail_chain"
set tail_chain = "$&tail_chain"
.endc
