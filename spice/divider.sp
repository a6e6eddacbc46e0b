* ---------------------------------------------------------------------------
* divider.sp: 2/3-cell divider chain, ratio 16 to 31
* ---------------------------------------------------------------------------
.subckt divider ckp ckn p3 p2 p1 p0 div_clk ib_div ib_lsd ib_lsu ib_lsp vdd33 vdd vss

* cell 1 at the ring rate
xcell1  ckp ckn modp modn p0p p0n out1p out1n mod1p mod1n ib_div vdd33 vss cml_div23

* crossing to 1.2 V and back
xdown   out1p out1n ck2 ib_lsd vdd33 vdd vss ls_down
xupmod  mod2 modp modn ib_lsu vdd33 vdd vss ls_up
xupp0   p0 p0p p0n ib_lsp vdd33 vdd vss ls_up

* cells 2 to 4; cell 4 sees a constant modulus
xcell2  ck2 mod3 p1 out2 mod2 vdd vss cmos_div23
xcell3  out2 mod4 p2 out3 mod3 vdd vss cmos_div23
xcell4  out3 vdd p3 out4 mod4 vdd vss cmos_div23

* div_clk stretch
* mod2 is one ck2 period wide (two ring periods, about 350 ps at fast), and
* cell 1 needs it that narrow. div_clk ORs it with a delayed copy, which must
* rise before mod2 falls at every corner, or div_clk splits in two.
xstretch mod2    div_clk vdd vss div_stretch

* routing between the cells
Cw1     out1p   vss  8f
Cw2     out1n   vss  8f
Cw3     ck2     vss  5f
Cw4     modp    vss  8f
Cw5     modn    vss  8f
Cw6     div_clk vss  5f
Cw7     mod1p   vss  2f
Cw8     mod1n   vss  2f
Cw9     out4    vss  2f
Cw10    mod2    vss  3f
.ends divider
