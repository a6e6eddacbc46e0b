cp_lock: pump charge per reference cycle against phase error
* ---------------------------------------------------------------------------
* cp_lock.sp: PFD and pump charge law over a phase-error sweep
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* The div edge trails the ref edge by err_start + k err_step in cycle k, after
* twelve warm-up cycles. Each cycle appends "code error_ps charge_fc" to
* cp_law.txt, charge positive into the filter.

.param code      = 8
.param vctrl     = 1.55
.param err_start = -1.5n
.param err_step  = 20p
.param err_count = 151

.param period = 8n
.param warm   = 12
.param first  = 4n

.csparam code      = {code}
.csparam err_start = {err_start}
.csparam err_step  = {err_step}
.csparam err_count = {err_count}
.csparam period    = {period}
.csparam warm      = {warm}
.csparam first     = {first}

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
vsup33  vdd33  0  {vdd33}
vsup    vdd    0  {vdd}

* Stand-in for the bias block's 50 uA output
ibias   vdd33  ibias  50u

* Static code levels straight from sources: ls_static adds nothing to a DC
* gate level, and dropping its 42 devices saves a fifth of the run.
.param bit5 = {floor(code / 32)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit0 = {code             - 2 * floor(code / 2)}
vc5  code5  0  {vdd33 * bit5}
vc4  code4  0  {vdd33 * bit4}
vc3  code3  0  {vdd33 * bit3}
vc2  code2  0  {vdd33 * bit2}
vc1  code1  0  {vdd33 * bit1}
vc0  code0  0  {vdd33 * bit0}
ven  en     0  {vdd33}

* ---------------------------------------------------------------------------
* Reference and divider edges, the divider period one error step longer
* ---------------------------------------------------------------------------
vref   refsrc  0  pulse(0 {vdd} {first}                             60p 60p {period/2-60p} {period})
vdiv   divsrc  0  pulse(0 {vdd} {first + err_start - warm * err_step} 60p 60p {period/2-60p} {period + err_step})
xbref  ref  refsrc  vdd 0  sg13g2_buf_1
xbdiv  div  divsrc  vdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* PFD and pump, output held at vctrl
* ---------------------------------------------------------------------------
xpfd   ref div vdd up dn vdd 0  pfd
vhold  cpout  0  {vctrl}
xdut   up dn en code5 code4 code3 code2 code1 code0 cpout ibias vdd33 vdd 0  cp

* The free operating point of the flops and the shifter latches fails at
* some corners (PSP103 has no step limiting), so their rest state is held
* for the operating point and released for the transient.
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.rstb)={vdd} v(xpfd.both)={vdd} v(xpfd.bothd)={vdd}
.ic v(xdut.ux)=0 v(xdut.uxb)={vdd33} v(xdut.upx)=0 v(xdut.upy)={vdd33} v(xdut.upz)=0
.ic v(xdut.upob)={vdd33} v(xdut.upo)=0
.ic v(xdut.dx)=0 v(xdut.dxb)={vdd33} v(xdut.dnx)=0 v(xdut.dny)={vdd33}
.ic v(xdut.dno)=0 v(xdut.dnob)={vdd33}

.control
set num_threads=1
option method=trap

* A 7 ps step: at 10 ps the charge of successive cycles scatters by up to
* 0.5 fC at the fast corner, which is half a 20 ps step at code 8.
let stop = first + (warm + err_count - 1) * period + 5.5n
tran 7p $&stop

* Charge of each cycle, from 3 ns before its ref edge to 5 ns after. A
* failed measure leaves qcycle at 1 C, which the post rejects.
echo "code error_ps charge_fc" > cp_law.txt
let k = 0
while k < err_count
  let t0 = first + (warm + k) * period - 3n
  let t1 = t0 + period
  let qcycle = 1
  meas tran qcycle integ i(vhold) from=$&t0 to=$&t1
  let error_ps  = (err_start + k * err_step) * 1e12
  let charge_fc = qcycle * 1e15
  echo "$&code $&error_ps $&charge_fc" >> cp_law.txt
  let k = k + 1
end
echo "law_points = $&k"
.endc
.end
