LOFT gate: output pulses on enable, disable and reference loss
* ---------------------------------------------------------------------------
* gate.sp: output chain pulses, duty cycle and stuck-low check
* ---------------------------------------------------------------------------

.param fmain=3.0e9 ffast=4.6e9

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* Chain A has its own 1.2 V source so that its power can be read alone.
vsup33  vdd33  0  {vdd33}
vsupa   vdda   0  {vdd}
vsupb   vddb   0  {vdd}
vsupl   vddl   0  {vdd}

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
vbiasen bias_en 0 {vdd33}
xbias bias_en ib1 ib2 ib_bufa ib4 ib_bufb ib6 ib7 ib8 ib_outb ib_outa vdd33 0 bias
xl1 ib1 ib1 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl2 ib2 ib2 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl4 ib4 ib4 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl6 ib6 ib6 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl7 ib7 ib7 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl8 ib8 ib8 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* Ring stand-ins
* ---------------------------------------------------------------------------
* CML levels with 25 ps edges behind 500 Ohm, about a ring stage load.
vringap ringa_p 0 pulse({vdd33} {vdd33-0.3} 0 25p 25p {0.5/fmain-25p} {1/fmain})
vringan ringa_n 0 pulse({vdd33-0.3} {vdd33} 0 25p 25p {0.5/fmain-25p} {1/fmain})
rringap ringa_p ina_p 500
rringan ringa_n ina_n 500
vringbp ringb_p 0 pulse({vdd33} {vdd33-0.3} 0 25p 25p {0.5/ffast-25p} {1/ffast})
vringbn ringb_n 0 pulse({vdd33-0.3} {vdd33} 0 25p 25p {0.5/ffast-25p} {1/ffast})
rringbp ringb_p inb_p 500
rringbn ringb_n inb_n 500

* ---------------------------------------------------------------------------
* Enable from the logic
* ---------------------------------------------------------------------------
* Ten edges at spread phases of the 3 GHz clock. One low time of 9 ns lets
* the idle timer inside the gate clear the synchroniser, the others do not.
venable enable_a 0 pwl(
+ 0 0  1.0000n 0  1.0600n {vdd}  4.1833n {vdd}
+ 4.2433n 0  6.7100n 0  6.7700n {vdd}  8.8967n {vdd}
+ 8.9567n 0  9.7567n 0  9.8167n {vdd}  10.9433n {vdd}
+ 11.0033n 0  19.8033n 0  19.8633n {vdd}  22.6567n {vdd}
+ 22.7167n 0  24.4000n 0  24.4600n {vdd}  26.2533n {vdd}
+ 26.3133n 0)
xena ena enable_a vddl 0 sg13g2_buf_1
venableb enable_b 0 0
xenb enb enable_b vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Chain A, 3.0 GHz, enable toggled
* ---------------------------------------------------------------------------
xcmla ina_p ina_n bufa_p bufa_n ib_bufa vdd33 0 cml_buf
xouta bufa_p bufa_n cka ib_outa vdd33 vdda 0 outbuf
xgatea cka ena clk_outa vdda 0 gate
cwcka cka 0 5f
cloada clk_outa 0 100f

* ---------------------------------------------------------------------------
* Chain B, 4.6 GHz, enable held low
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

* 50 steps per cycle of the faster chain
tran 4p 29n 0 4p
wrdata gate_wave.data v(ringa_p) v(ena) v(cka) v(clk_outa) i(vsupa) v(ckb) v(clk_outb)
.endc
.end
