* power.sp: supply power of the whole top near 3.0 GHz
* ---------------------------------------------------------------------------
* power.sp: supply power of the whole top near 3.0 GHz
* ---------------------------------------------------------------------------
* Band 7 on the vmid preset runs the ring at about 3.0 GHz at the typical
* corner. The divider runs at ratio 24, the output drives 100 fF and the pump
* is enabled with the PFD idle. The run starts from zero with ramped
* supplies, because the top has no operating point that ngspice finds, and
* waits 0.55 us for the bias to start.
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/loft_top.sp

* ---------------------------------------------------------------------------
* Supplies and logic levels
* ---------------------------------------------------------------------------
vsup33 vdd33 0 pwl(0 0 2n {vdd33})
vsup   vdd   0 pwl(0 0 2n {vdd})
vhigh  lhi   0 pwl(0 0 2n {vdd})

* ---------------------------------------------------------------------------
* Top: ratio 24, band 7, pump code 26, preset vmid
* ---------------------------------------------------------------------------
xtop   0 div_clk lhi 0 0 0 0 lhi lhi lhi 0 lhi lhi 0 lhi 0 0 lhi lhi lhi lhi 0 lhi
+      clk_out vdd33 vdd 0 loft_top
cload  clk_out 0 100f

* The ring sits at its balanced point until something disturbs it
ikick  0 xtop.xring.s1p pulse(0 20u 530n 10p 10p 40p 1)

* ---------------------------------------------------------------------------
* Measurements over the last 40 ns
* ---------------------------------------------------------------------------
.meas tran i33 avg i(vsup33) from=580n to=620n
.meas tran i12 avg i(vsup)   from=580n to=620n
.meas tran ilo avg i(vhigh)  from=580n to=620n
.meas tran tfirst when v(xtop.ckp,xtop.ckn)=0 rise=1  td=585n
.meas tran tlast  when v(xtop.ckp,xtop.ckn)=0 rise=61 td=585n
.meas tran ring_ghz param='60/(tlast-tfirst)/1e9'
.meas tran supply33_mw param='-i33*vdd33*1e3'
.meas tran supply12_mw param='-(i12+ilo)*vdd*1e3'
.meas tran total_mw param='supply33_mw+supply12_mw'

.options method=gear
.control
set num_threads=1
tran 100p 620n 0 100p uic
.endc
.end
