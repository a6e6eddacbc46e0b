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
.param warm      = 12

* Cycle timing
.param lead  = 0.15n
.param hold  = 4n
.param rest  = 0.1n
.param edge  = 60p
.param first = 2n

.csparam code      = {code}
.csparam err_start = {err_start}
.csparam err_step  = {err_step}
.csparam err_count = {err_count}
.csparam warm      = {warm}
.csparam lead      = {lead}
.csparam hold      = {hold}
.csparam rest      = {rest}
.csparam edge      = {edge}
.csparam first     = {first}
.csparam high      = {vdd}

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
* Reference and divider edges, written by the control section
* ---------------------------------------------------------------------------
vref   refsrc  0  pwl(0 0 1 0)
vdiv   divsrc  0  pwl(0 0 1 0)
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
save vhold#branch

* Edges of every cycle
* A cycle is shorter than the 8 ns of the reference. The earlier edge comes
* lead after the window starts, both inputs fall hold after the later edge,
* where the later input falls at 125 MHz, and the next window starts rest
* later. The pump relaxes for nanoseconds after each pulse, so the next
* pulse must not come sooner: with the next edge 2.5 ns after the later one
* the charge at zero error moved by 0.3 fC at tt (code 8), with 4.3 ns by
* 0.1 fC. The contiguous windows count the slow switching at slow as well.
* The warm-up stays at twelve cycles, because the pump's state follows the
* number of pulses since the operating point: with two, the first law point
* moves by 2 fC.
let cycles = warm + err_count
let start  = vector(cycles + 1) * 0
let refpwl = vector(8 * cycles + 2) * 0
let divpwl = vector(8 * cycles + 2) * 0
let t = first
let k = 0
while k < cycles
  let start[k] = t
  let error = err_start + (k - warm) * err_step
  let early = t + lead
  let late  = early + abs(error)
  let fall  = late + hold
  let tref  = early
  let tdiv  = early
  if error > 0
    let tdiv = late
  else
    let tref = late
  end
  let n = 8 * k + 2
  let refpwl[n]     = tref
  let refpwl[n + 2] = tref + edge
  let refpwl[n + 3] = high
  let refpwl[n + 4] = fall
  let refpwl[n + 5] = high
  let refpwl[n + 6] = fall + edge
  let divpwl[n]     = tdiv
  let divpwl[n + 2] = tdiv + edge
  let divpwl[n + 3] = high
  let divpwl[n + 4] = fall
  let divpwl[n + 5] = high
  let divpwl[n + 6] = fall + edge
  let t = fall + rest
  let k = k + 1
end
let start[cycles] = t
alter @vref[pwl] = refpwl
alter @vdiv[pwl] = divpwl

* A 7 ps step: at 10 ps the charge of successive cycles scatters by up to
* 0.5 fC at the fast corner, which is half a 20 ps step at code 8.
let stop = t + 0.1n
tran 7p $&stop

* Charge of each cycle over its own window. A failed measure leaves qcycle
* at 1 C, which the post rejects.
echo "code error_ps charge_fc" > cp_law.txt
let k = 0
while k < err_count
  let t0 = start[warm + k]
  let t1 = start[warm + k + 1]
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
