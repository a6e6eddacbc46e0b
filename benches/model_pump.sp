model_pump: pump charge per reference cycle against phase error
* ---------------------------------------------------------------------------
* model_pump.sp: PFD and pump with a divider edge that slides each cycle
* ---------------------------------------------------------------------------
* The divider period is one slide longer than the reference period, so the
* phase error grows by one slide every cycle from its first value.

.param code   = 38
.param vhold  = 1.551
.param tref   = 8n
.param tfirst = 4n
.param error0 = -300p
.param slide  = 20p
.param cycles = 16
.param tedge  = 60p

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
vsup33  vdd33  0  {vdd33}
vsup    vdd    0  {vdd}
xlbe    vdd bias_en nbe vdd33 vdd 0 ls_static
xbias   bias_en ib_ring ib_buf ib_obuf ib_dum ib_div ib_lsd ib_lsu ib_lsp ib_cp ib_out
+       vdd33 0 bias
xlring  ib_ring ib_ring 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlbuf   ib_buf  ib_buf  0 0 sg13_hv_nmos w=4u l=1u ng=1
xlobuf  ib_obuf ib_obuf 0 0 sg13_hv_nmos w=4u l=1u ng=1
xldum   ib_dum  ib_dum  0 0 sg13_hv_nmos w=4u l=1u ng=1
xldiv   ib_div  ib_div  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsd   ib_lsd  ib_lsd  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsu   ib_lsu  ib_lsu  0 0 sg13_hv_nmos w=4u l=1u ng=1
xllsp   ib_lsp  ib_lsp  0 0 sg13_hv_nmos w=4u l=1u ng=1
xlout   ib_out  ib_out  0 0 sg13_hv_nmos w=4u l=1u ng=1

* Pump code and enable through ls_static, as in the IP
vb5  b5  0  {vdd*floor(code/32)}
vb4  b4  0  {vdd*(floor(code/16)-2*floor(code/32))}
vb3  b3  0  {vdd*(floor(code/8)-2*floor(code/16))}
vb2  b2  0  {vdd*(floor(code/4)-2*floor(code/8))}
vb1  b1  0  {vdd*(floor(code/2)-2*floor(code/4))}
vb0  b0  0  {vdd*(code-2*floor(code/2))}
xl5  b5   code5  nc5  vdd33 vdd 0  ls_static
xl4  b4   code4  nc4  vdd33 vdd 0  ls_static
xl3  b3   code3  nc3  vdd33 vdd 0  ls_static
xl2  b2   code2  nc2  vdd33 vdd 0  ls_static
xl1  b1   code1  nc1  vdd33 vdd 0  ls_static
xl0  b0   code0  nc0  vdd33 vdd 0  ls_static
xle  vdd  en     nce  vdd33 vdd 0  ls_static

* ---------------------------------------------------------------------------
* Reference and divider edges through 50 Ohm and kit buffers
* ---------------------------------------------------------------------------
vref   refsrc  0  pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv   divsrc  0  pulse(0 {vdd} {tfirst+error0} {tedge} {tedge} {tref/2-tedge} {tref+slide})
rref   refsrc  refin  50
rdiv   divsrc  divin  50
xbref  ref  refin  vdd 0  sg13g2_buf_1
xbdiv  div  divin  vdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* PFD and pump, output held at the lock level
* ---------------------------------------------------------------------------
xpfd   ref div vdd up dn vdd 0  pfd
vhold  cpout  0  {vhold}
xdut   up dn en code5 code4 code3 code2 code1 code0 cpout ib_cp vdd33 vdd 0  cp

* The free operating point of the flops and the shifter latches fails at the
* fast corner, so their rest state is held for the operating point only.
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.rstb)={vdd} v(xpfd.both)={vdd} v(xpfd.bothd)={vdd}
.ic v(xdut.ux)=0 v(xdut.uxb)={vdd33} v(xdut.upx)=0 v(xdut.upy)={vdd33} v(xdut.upz)=0
.ic v(xdut.upob)={vdd33} v(xdut.upo)=0
.ic v(xdut.dx)=0 v(xdut.dxb)={vdd33} v(xdut.dnx)=0 v(xdut.dny)={vdd33}
.ic v(xdut.dno)=0 v(xdut.dnob)={vdd33}

* A 20 ps largest step keeps the charge of a cycle within about 1 fC.
.options method=trap rshunt=1e12
.tran 10p {tfirst+cycles*tref+tref/2} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let pumped = i(vhold)
wrdata pump.txt pumped
.endc
.end
