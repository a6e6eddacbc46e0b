LOFT divider chain: ratios 24 to 31 at 4.6 GHz
* ---------------------------------------------------------------------------
* divider_high.sp: divider chain count at 4.6 GHz, high ratios
* ---------------------------------------------------------------------------
.include $ROOT/spice/divider.sp
.option klu

.param fck = 4.6e9
.param tck = {1 / fck}
.param tedge = 25p

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The supplies ramp so that the run can start from zero (uic), because the
* latches have no unique operating point.
Vdd      vdd    0  pwl(0 0 1n {vdd})
Vdd33    vdd33  0  pwl(0 0 1n {vdd33})
Ibdiv    vdd33  ib_div  50u
Iblsd    vdd33  ib_lsd  50u
Iblsu    vdd33  ib_lsu  50u
Iblsp    vdd33  ib_lsp  50u

* ---------------------------------------------------------------------------
* Ring clock: 300 mV CML through 150 Ohm, as a buffer output
* ---------------------------------------------------------------------------
Vckp     ckp_src  0  pulse({vdd33} {vdd33 - 0.3} 0 {tedge} {tedge} {tck / 2 - tedge} {tck})
Vckn     ckn_src  0  pulse({vdd33 - 0.3} {vdd33} 0 {tedge} {tedge} {tck / 2 - tedge} {tck})
Rckp     ckp_src  ckp  150
Rckn     ckn_src  ckn  150

* ---------------------------------------------------------------------------
* Ratio register: 4-bit counter on div_clk, as the logic loads p
* ---------------------------------------------------------------------------
* Every div_clk edge loads the next ratio. Reset leaves code 6, so after
* two settling periods this run visits ratios 24 to 31 and the steps between them.
* A bit reset to 1 is taken from Q_N, and every bit toggles on its carry.
Vrst     rst_src  0  pwl(0 0 2n 0 2.05n {vdd})
xrst     rst_b    rst_src  vdd 0 sg13g2_inv_1
xrstb    rst_n    rst_b    vdd 0 sg13g2_inv_1
xq0     p0      q0      div_clk d0 rst_n vdd 0 sg13g2_dfrbp_1
xd0     d0      p0      vdd     vdd 0 sg13g2_xor2_1
xq1     q1      p1      div_clk d1 rst_n vdd 0 sg13g2_dfrbp_1
xd1     d1      q1      p0      vdd 0 sg13g2_xor2_1
xq2     q2      p2      div_clk d2 rst_n vdd 0 sg13g2_dfrbp_1
xd2     d2      q2      c1      vdd 0 sg13g2_xor2_1
xq3     p3      q3      div_clk d3 rst_n vdd 0 sg13g2_dfrbp_1
xd3     d3      p3      c2      vdd 0 sg13g2_xor2_1
xc1     c1      p1      p0      vdd 0 sg13g2_and2_1
xc2     c2      p2      c1      vdd 0 sg13g2_and2_1

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
* Cdiv stands for the logic's div_clk input and its route.
xdiv  ckp ckn p3 p2 p1 p0 div_clk ib_div ib_lsd ib_lsu ib_lsp vdd33 vdd 0 divider
Cdiv  div_clk  0  10f

.control
set num_threads=1
* Output every 1/50 of a ring period; the largest internal step is twice
* that, which keeps the run inside its CPU budget.
tran 4.348p 80n 0 8.696p uic
wrdata divider.dat v(ckp)-v(ckn) v(div_clk) v(p3) v(p2) v(p1) v(p0) v(xdiv.out1p)-v(xdiv.out1n) v(xdiv.modp)-v(xdiv.modn) v(xdiv.ck2)
meas tran idd33 avg i(Vdd33) from=10n to=80n
* less the four 50 uA bias inputs, which belong to the bias block
let i33_ma = -idd33 * 1e3 - 0.2
echo "supply33_ma = $&i33_ma"
.endc
.end
