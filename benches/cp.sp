cp: pump currents, matching, compliance and dump-node error
* ---------------------------------------------------------------------------
* cp.sp: charge pump currents against the held output voltage
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
.param vup = 0
.param vdn = 0
.param b5 = 1
.param b4 = 0
.param b3 = 0
.param b2 = 0
.param b1 = 0
.param b0 = 0

vsup33  vdd33  0  {vdd33}
vsup    vdd    0  {vdd}

* Stand-in for the bias block's 50 uA output
ibias   vdd33  ibias  50u

* Code and enable come through ls_static, as in the IP.
vb5  b5in  0  {b5 * vdd}
vb4  b4in  0  {b4 * vdd}
vb3  b3in  0  {b3 * vdd}
vb2  b2in  0  {b2 * vdd}
vb1  b1in  0  {b1 * vdd}
vb0  b0in  0  {b0 * vdd}
xl5  b5in  code5  nc5  vdd33 vdd 0  ls_static
xl4  b4in  code4  nc4  vdd33 vdd 0  ls_static
xl3  b3in  code3  nc3  vdd33 vdd 0  ls_static
xl2  b2in  code2  nc2  vdd33 vdd 0  ls_static
xl1  b1in  code1  nc1  vdd33 vdd 0  ls_static
xl0  b0in  code0  nc0  vdd33 vdd 0  ls_static
xle  vdd   en     nce  vdd33 vdd 0  ls_static

* ---------------------------------------------------------------------------
* Static pump: up and dn from kit buffers, output held by a source
* ---------------------------------------------------------------------------
vupin  upin  0  {vup * vdd}
vdnin  dnin  0  {vdn * vdd}
xbup   up  upin  vdd 0  sg13g2_buf_1
xbdn   dn  dnin  vdd 0  sg13g2_buf_1
vhold  cpout  0  1.6
xdut   up dn en code5 code4 code3 code2 code1 code0 cpout ibias vdd33 vdd 0  cp

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* UP alone and DN alone, codes 14, 32, 38 and full scale
foreach code 14 32 38 63
  if $code = 14
    alterparam b5 = 0
    alterparam b4 = 0
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 0
  end
  if $code = 32
    alterparam b5 = 1
    alterparam b4 = 0
    alterparam b3 = 0
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
  end
  if $code = 38
    alterparam b5 = 1
    alterparam b4 = 0
    alterparam b3 = 0
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 0
  end
  if $code = 63
    alterparam b5 = 1
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  alterparam vup = 1
  alterparam vdn = 0
  reset
  dc vhold 0.3 3.0 0.05
  let dump_error = v(xdut.dump) - v(cpout)
  wrdata cp_up_{$code}.txt i(vhold) dump_error
  alterparam vup = 0
  alterparam vdn = 1
  reset
  dc vhold 0.3 3.0 0.05
  let dump_error = v(xdut.dump) - v(cpout)
  wrdata cp_dn_{$code}.txt i(vhold) dump_error
end

.endc
.end
