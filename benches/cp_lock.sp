cp_lock: pump charge per reference cycle against phase error
* ---------------------------------------------------------------------------
* cp_lock.sp: PFD and pump charge law over a phase-error sweep
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* The output is held at a share of the usable range, 0.8 V to vdd33 - 0.9 V
* (place 0, 0.5 or 1). The middle runs the whole law, 20 ps steps within
* 0.3 ns of zero and 100 ps steps out to 1.5 ns. The ends run only the
* window around zero that the charge at zero error needs. Each cycle appends
* "code error_ps charge_fc" to cp_law.txt, charge positive into the filter.

.param code   = 8
.param place  = 0.5
.param vctrl  = {0.8 + place * (vdd33 - 0.9 - 0.8)}
.param whole  = {place == 0.5 ? 1 : 0}

.param period = 8n
.param first  = 4n
.param warm   = 6
.param fine   = 20p
.param coarse = 100p
.param count  = {whole ? 55 : 5}

* Error of cycle k, counted from the first measured one. Warm-up cycles
* (k < 0) continue the first step downward, so that every cycle follows a
* cycle one step earlier.
.func lag(k) {whole ? (k < 13 ? -1.5n + k * coarse : (k < 43 ? -0.3n + (k - 12) * fine : 0.3n + (k - 42) * coarse)) : -40p + k * fine}
.func edge(j) {first + j * period + lag(j - warm)}

.csparam code   = {code}
.csparam half   = {vdd / 2}
.csparam period = {period}
.csparam first  = {first}
.csparam warm   = {warm}
.csparam count  = {count}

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
* Reference and divider edges
* ---------------------------------------------------------------------------
* The divider edges are listed one cycle a line, 6 warm-up and 55 measured
* cycles. A window run stops after its 11 cycles.
vref   refsrc  0  pulse(0 {vdd} {first} 60p 60p {period/2-60p} {period})
vdiv   divsrc  0  pwl(0 0
+ {edge(0)}  0 {edge(0)+60p}  {vdd} {edge(0)+period/2}  {vdd} {edge(0)+period/2+60p}  0
+ {edge(1)}  0 {edge(1)+60p}  {vdd} {edge(1)+period/2}  {vdd} {edge(1)+period/2+60p}  0
+ {edge(2)}  0 {edge(2)+60p}  {vdd} {edge(2)+period/2}  {vdd} {edge(2)+period/2+60p}  0
+ {edge(3)}  0 {edge(3)+60p}  {vdd} {edge(3)+period/2}  {vdd} {edge(3)+period/2+60p}  0
+ {edge(4)}  0 {edge(4)+60p}  {vdd} {edge(4)+period/2}  {vdd} {edge(4)+period/2+60p}  0
+ {edge(5)}  0 {edge(5)+60p}  {vdd} {edge(5)+period/2}  {vdd} {edge(5)+period/2+60p}  0
+ {edge(6)}  0 {edge(6)+60p}  {vdd} {edge(6)+period/2}  {vdd} {edge(6)+period/2+60p}  0
+ {edge(7)}  0 {edge(7)+60p}  {vdd} {edge(7)+period/2}  {vdd} {edge(7)+period/2+60p}  0
+ {edge(8)}  0 {edge(8)+60p}  {vdd} {edge(8)+period/2}  {vdd} {edge(8)+period/2+60p}  0
+ {edge(9)}  0 {edge(9)+60p}  {vdd} {edge(9)+period/2}  {vdd} {edge(9)+period/2+60p}  0
+ {edge(10)} 0 {edge(10)+60p} {vdd} {edge(10)+period/2} {vdd} {edge(10)+period/2+60p} 0
+ {edge(11)} 0 {edge(11)+60p} {vdd} {edge(11)+period/2} {vdd} {edge(11)+period/2+60p} 0
+ {edge(12)} 0 {edge(12)+60p} {vdd} {edge(12)+period/2} {vdd} {edge(12)+period/2+60p} 0
+ {edge(13)} 0 {edge(13)+60p} {vdd} {edge(13)+period/2} {vdd} {edge(13)+period/2+60p} 0
+ {edge(14)} 0 {edge(14)+60p} {vdd} {edge(14)+period/2} {vdd} {edge(14)+period/2+60p} 0
+ {edge(15)} 0 {edge(15)+60p} {vdd} {edge(15)+period/2} {vdd} {edge(15)+period/2+60p} 0
+ {edge(16)} 0 {edge(16)+60p} {vdd} {edge(16)+period/2} {vdd} {edge(16)+period/2+60p} 0
+ {edge(17)} 0 {edge(17)+60p} {vdd} {edge(17)+period/2} {vdd} {edge(17)+period/2+60p} 0
+ {edge(18)} 0 {edge(18)+60p} {vdd} {edge(18)+period/2} {vdd} {edge(18)+period/2+60p} 0
+ {edge(19)} 0 {edge(19)+60p} {vdd} {edge(19)+period/2} {vdd} {edge(19)+period/2+60p} 0
+ {edge(20)} 0 {edge(20)+60p} {vdd} {edge(20)+period/2} {vdd} {edge(20)+period/2+60p} 0
+ {edge(21)} 0 {edge(21)+60p} {vdd} {edge(21)+period/2} {vdd} {edge(21)+period/2+60p} 0
+ {edge(22)} 0 {edge(22)+60p} {vdd} {edge(22)+period/2} {vdd} {edge(22)+period/2+60p} 0
+ {edge(23)} 0 {edge(23)+60p} {vdd} {edge(23)+period/2} {vdd} {edge(23)+period/2+60p} 0
+ {edge(24)} 0 {edge(24)+60p} {vdd} {edge(24)+period/2} {vdd} {edge(24)+period/2+60p} 0
+ {edge(25)} 0 {edge(25)+60p} {vdd} {edge(25)+period/2} {vdd} {edge(25)+period/2+60p} 0
+ {edge(26)} 0 {edge(26)+60p} {vdd} {edge(26)+period/2} {vdd} {edge(26)+period/2+60p} 0
+ {edge(27)} 0 {edge(27)+60p} {vdd} {edge(27)+period/2} {vdd} {edge(27)+period/2+60p} 0
+ {edge(28)} 0 {edge(28)+60p} {vdd} {edge(28)+period/2} {vdd} {edge(28)+period/2+60p} 0
+ {edge(29)} 0 {edge(29)+60p} {vdd} {edge(29)+period/2} {vdd} {edge(29)+period/2+60p} 0
+ {edge(30)} 0 {edge(30)+60p} {vdd} {edge(30)+period/2} {vdd} {edge(30)+period/2+60p} 0
+ {edge(31)} 0 {edge(31)+60p} {vdd} {edge(31)+period/2} {vdd} {edge(31)+period/2+60p} 0
+ {edge(32)} 0 {edge(32)+60p} {vdd} {edge(32)+period/2} {vdd} {edge(32)+period/2+60p} 0
+ {edge(33)} 0 {edge(33)+60p} {vdd} {edge(33)+period/2} {vdd} {edge(33)+period/2+60p} 0
+ {edge(34)} 0 {edge(34)+60p} {vdd} {edge(34)+period/2} {vdd} {edge(34)+period/2+60p} 0
+ {edge(35)} 0 {edge(35)+60p} {vdd} {edge(35)+period/2} {vdd} {edge(35)+period/2+60p} 0
+ {edge(36)} 0 {edge(36)+60p} {vdd} {edge(36)+period/2} {vdd} {edge(36)+period/2+60p} 0
+ {edge(37)} 0 {edge(37)+60p} {vdd} {edge(37)+period/2} {vdd} {edge(37)+period/2+60p} 0
+ {edge(38)} 0 {edge(38)+60p} {vdd} {edge(38)+period/2} {vdd} {edge(38)+period/2+60p} 0
+ {edge(39)} 0 {edge(39)+60p} {vdd} {edge(39)+period/2} {vdd} {edge(39)+period/2+60p} 0
+ {edge(40)} 0 {edge(40)+60p} {vdd} {edge(40)+period/2} {vdd} {edge(40)+period/2+60p} 0
+ {edge(41)} 0 {edge(41)+60p} {vdd} {edge(41)+period/2} {vdd} {edge(41)+period/2+60p} 0
+ {edge(42)} 0 {edge(42)+60p} {vdd} {edge(42)+period/2} {vdd} {edge(42)+period/2+60p} 0
+ {edge(43)} 0 {edge(43)+60p} {vdd} {edge(43)+period/2} {vdd} {edge(43)+period/2+60p} 0
+ {edge(44)} 0 {edge(44)+60p} {vdd} {edge(44)+period/2} {vdd} {edge(44)+period/2+60p} 0
+ {edge(45)} 0 {edge(45)+60p} {vdd} {edge(45)+period/2} {vdd} {edge(45)+period/2+60p} 0
+ {edge(46)} 0 {edge(46)+60p} {vdd} {edge(46)+period/2} {vdd} {edge(46)+period/2+60p} 0
+ {edge(47)} 0 {edge(47)+60p} {vdd} {edge(47)+period/2} {vdd} {edge(47)+period/2+60p} 0
+ {edge(48)} 0 {edge(48)+60p} {vdd} {edge(48)+period/2} {vdd} {edge(48)+period/2+60p} 0
+ {edge(49)} 0 {edge(49)+60p} {vdd} {edge(49)+period/2} {vdd} {edge(49)+period/2+60p} 0
+ {edge(50)} 0 {edge(50)+60p} {vdd} {edge(50)+period/2} {vdd} {edge(50)+period/2+60p} 0
+ {edge(51)} 0 {edge(51)+60p} {vdd} {edge(51)+period/2} {vdd} {edge(51)+period/2+60p} 0
+ {edge(52)} 0 {edge(52)+60p} {vdd} {edge(52)+period/2} {vdd} {edge(52)+period/2+60p} 0
+ {edge(53)} 0 {edge(53)+60p} {vdd} {edge(53)+period/2} {vdd} {edge(53)+period/2+60p} 0
+ {edge(54)} 0 {edge(54)+60p} {vdd} {edge(54)+period/2} {vdd} {edge(54)+period/2+60p} 0
+ {edge(55)} 0 {edge(55)+60p} {vdd} {edge(55)+period/2} {vdd} {edge(55)+period/2+60p} 0
+ {edge(56)} 0 {edge(56)+60p} {vdd} {edge(56)+period/2} {vdd} {edge(56)+period/2+60p} 0
+ {edge(57)} 0 {edge(57)+60p} {vdd} {edge(57)+period/2} {vdd} {edge(57)+period/2+60p} 0
+ {edge(58)} 0 {edge(58)+60p} {vdd} {edge(58)+period/2} {vdd} {edge(58)+period/2+60p} 0
+ {edge(59)} 0 {edge(59)+60p} {vdd} {edge(59)+period/2} {vdd} {edge(59)+period/2+60p} 0
+ {edge(60)} 0 {edge(60)+60p} {vdd} {edge(60)+period/2} {vdd} {edge(60)+period/2+60p} 0)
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
option method=gear

* Gear with a 7 ps step. Under trap the charge of successive cycles
* alternated by up to 0.4 fC at the fast corner (0.18 fC a point against
* 0.02 fC with Gear), a third of a 20 ps step at code 8. The bench has no
* oscillator whose amplitude Gear would damp.
let stop = first + (warm + count - 1) * period + 5.5n
tran 7p $&stop

* Charge of each cycle, from 3 ns before its ref edge to 5 ns after, and
* its phase error from the two sources' edges. A failed measure leaves
* qcycle at 1 C or delay at 1 s, which the post rejects.
echo "code error_ps charge_fc" > cp_law.txt
let k = 0
while k < count
  let t0 = first + (warm + k) * period - 3n
  let t1 = t0 + period
  let qcycle = 1
  let delay = 1
  let rise = warm + k + 1
  meas tran qcycle integ i(vhold) from=$&t0 to=$&t1
  meas tran delay trig v(refsrc) val=$&half rise=$&rise targ v(divsrc) val=$&half rise=$&rise
  let error_ps = delay * 1e12
  let charge_fc = qcycle * 1e15
  echo "$&code $&error_ps $&charge_fc" >> cp_law.txt
  let k = k + 1
end
echo "law_points = $&k"
.endc
.end
