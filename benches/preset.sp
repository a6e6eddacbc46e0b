preset: tap voltages, settling onto the filter and leakage when off
* ---------------------------------------------------------------------------
* preset.sp: preset ladder onto the loop filter
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and control sequence
* ---------------------------------------------------------------------------
vsup33  vdd33  0  {vdd33}
vsup    vdd    0  {vdd}

* en at 0.1 us onto vmid, then vlo at 1 us, vhi at 1.75 us, vmid at 2.5 us
ven   ensrc  0  pwl(0 0   100n 0   100.06n {vdd})
vs1   s1src  0  pwl(0 0  1750n 0  1750.06n {vdd}  2500n {vdd}  2500.06n 0)
vs0   s0src  0  pwl(0 0   100n 0   100.06n {vdd}  1000n {vdd}  1000.06n 0  2500n 0  2500.06n {vdd})

xben  en12  ensrc  vdd 0  sg13g2_buf_1
xbs1  s112  s1src  vdd 0  sg13g2_buf_1
xbs0  s012  s0src  vdd 0  sg13g2_buf_1
xlen  en12  en  enb  vdd33 vdd 0  ls_static
xls1  s112  s1  s1b  vdd33 vdd 0  ls_static
xls0  s012  s0  s0b  vdd33 vdd 0  ls_static

* ---------------------------------------------------------------------------
* Preset onto the filter
* ---------------------------------------------------------------------------
xdut   s1 s0 en cpout c1node vdd33 0  preset
xlpf   cpout c1node vctrl 0  lpf

* Stand-in for the ring_ctrl input, whose gate load is about 50 fF.
cring  vctrl 0  50f

* ---------------------------------------------------------------------------
* Second preset, switched off, for leakage
* ---------------------------------------------------------------------------
vhold  hold  0  1.6
xoff   vss33 vss33 vss33 hold hold vdd33 0  preset
vtie   vss33 0  0

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* Leakage of the off preset across the usable range
dc vhold 0.8 2.6 0.05
let leak = -i(vhold)
wrdata preset_leak.txt leak

* Preset sequence, filter starting empty
tran 1n 3.2u uic
wrdata preset_tran.txt v(vctrl) v(c1node) v(en) v(s1) v(s0)
.endc
.end
