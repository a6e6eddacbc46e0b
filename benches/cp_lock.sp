cp_lock: net pump charge per cycle at zero phase error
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

* Code 38 (237.5 uA), the top of the loop's range, through ls_static
xl5  vdd  code5  nc5  vdd33 vdd 0  ls_static
xl4  0    code4  nc4  vdd33 vdd 0  ls_static
xl3  0    code3  nc3  vdd33 vdd 0  ls_static
xl2  vdd  code2  nc2  vdd33 vdd 0  ls_static
xl1  vdd  code1  nc1  vdd33 vdd 0  ls_static
xl0  0    code0  nc0  vdd33 vdd 0  ls_static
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
tran 10p 26n
wrdata cp_lock.txt i(vhold) v(ref)
.endc
.end
