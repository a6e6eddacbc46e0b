* ---------------------------------------------------------------------------
* loft_top.sp: LOFT analog top, every block as transistors
* ---------------------------------------------------------------------------
* The logic, its synchronisers and the reference pad stay outside. Controls
* arrive as 1.2 V levels and the 3.3 V blocks take them through ls_static.

* ---------------------------------------------------------------------------
* Core: controls, bias, phase detector, pump, filter and preset
* ---------------------------------------------------------------------------
.subckt loft_core ref_clk div_clk vctrl
+ band3 band2 band1 band0 code5 code4 code3 code2 code1 code0
+ preset_sel1 preset_sel0 preset_en bias_en cp_en pfd_en
+ b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_out
+ vdd33 vdd vss

xlsb3   band3       b3     b3_n     vdd33 vdd vss ls_static
xlsb2   band2       b2     b2_n     vdd33 vdd vss ls_static
xlsb1   band1       b1     b1_n     vdd33 vdd vss ls_static
xlsb0   band0       b0     b0_n     vdd33 vdd vss ls_static
xlsc5   code5       c5     c5_n     vdd33 vdd vss ls_static
xlsc4   code4       c4     c4_n     vdd33 vdd vss ls_static
xlsc3   code3       c3     c3_n     vdd33 vdd vss ls_static
xlsc2   code2       c2     c2_n     vdd33 vdd vss ls_static
xlsc1   code1       c1     c1_n     vdd33 vdd vss ls_static
xlsc0   code0       c0     c0_n     vdd33 vdd vss ls_static
xlscp   cp_en       cpen   cpen_n   vdd33 vdd vss ls_static
xlsps1  preset_sel1 psel1  psel1_n  vdd33 vdd vss ls_static
xlsps0  preset_sel0 psel0  psel0_n  vdd33 vdd vss ls_static
xlspe   preset_en   pren   pren_n   vdd33 vdd vss ls_static
xlsbe   bias_en     biasen biasen_n vdd33 vdd vss ls_static

xbias   biasen ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_cp ib_out
+       vdd33 vss bias

xpfd    ref_clk div_clk pfd_en up dn vdd vss pfd
xcp     up dn cpen c5 c4 c3 c2 c1 c0 cpout ib_cp vdd33 vdd vss cp
xlpf    cpout c1node vctrl vss lpf
xpre    psel1 psel0 pren cpout c1node vdd33 vss preset

.ends loft_core

* ---------------------------------------------------------------------------
* Top: core, oscillator, divider and output
* ---------------------------------------------------------------------------
.subckt loft_top ref_clk div_clk p3 p2 p1 p0
+ band3 band2 band1 band0 code5 code4 code3 code2 code1 code0
+ preset_sel1 preset_sel0 preset_en bias_en cp_en pfd_en out_en clk_out
+ vdd33 vdd vss

xcore   ref_clk div_clk vctrl band3 band2 band1 band0 code5 code4 code3 code2 code1 code0
+       preset_sel1 preset_sel0 preset_en bias_en cp_en pfd_en
+       b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_out
+       vdd33 vdd vss loft_core
xring   vctrl b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ckp ckn obp obn vdd33 vss ring
xdiv    ckp ckn p3 p2 p1 p0 div_clk ib_div ib_lsd ib_lsu ib_lsp vdd33 vdd vss divider
xout    obp obn clk_ring clk_ring_n ib_out vdd33 vdd vss outbuf
xgate   clk_ring clk_ring_n out_en clk_out vdd vss gate

.ends loft_top
