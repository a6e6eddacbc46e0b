cp_lock: net pump charge per cycle at zero phase error, codes 15 and 38
* ---------------------------------------------------------------------------
* cp_lock.sp: PFD and pump in lock-like steady state
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
vsup33  vdd33  0  {vdd33}
vsup    vdd    0  {vdd}

* Stand-in for the bias block's 50 uA output
ibias   vdd33  ibias  50u

* Pump code through ls_static, code 38 first
.param bit5=1 bit4=0 bit3=0 bit2=1 bit1=1 bit0=0
vb5  b5  0  {vdd*bit5}
vb4  b4  0  {vdd*bit4}
vb3  b3  0  {vdd*bit3}
vb2  b2  0  {vdd*bit2}
vb1  b1  0  {vdd*bit1}
vb0  b0  0  {vdd*bit0}
xl5  b5   code5  nc5  vdd33 vdd 0  ls_static
xl4  b4   code4  nc4  vdd33 vdd 0  ls_static
xl3  b3   code3  nc3  vdd33 vdd 0  ls_static
xl2  b2   code2  nc2  vdd33 vdd 0  ls_static
xl1  b1   code1  nc1  vdd33 vdd 0  ls_static
xl0  b0   code0  nc0  vdd33 vdd 0  ls_static
xle  vdd  en     nce  vdd33 vdd 0  ls_static

* ---------------------------------------------------------------------------
* Reference and divider edges at zero phase error
* ---------------------------------------------------------------------------
vref   refsrc  0  pulse(0 {vdd} 2n 60p 60p 3.94n 8n)
xbref  ref  refsrc  vdd 0  sg13g2_buf_1
xbdiv  div  refsrc  vdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* PFD and pump, output held at vmid
* ---------------------------------------------------------------------------
xpfd   ref div vdd up dn vdd 0  pfd
vhold  cpout  0  1.55
xdut   up dn en code5 code4 code3 code2 code1 code0 cpout ibias vdd33 vdd 0  cp

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* Code 38 (237.5 uA), the top of the loop's range
tran 10p 26n
wrdata cp_lock_38.txt i(vhold) v(ref)

* Code 15 (93.75 uA), the bottom
alterparam bit5=0
alterparam bit3=1
alterparam bit0=1
reset
tran 10p 26n
wrdata cp_lock_15.txt i(vhold) v(ref)
.endc
.end
