pfd: reset pulse, dead zone and gain of the phase detector
* ---------------------------------------------------------------------------
* pfd.sp: phase detector pulse widths across a phase sweep
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and stimulus
* ---------------------------------------------------------------------------
.param phase = 0
.param period = 8n
.param start  = 3n

vsup   vdd     0  {vdd}
vref   refsrc  0  pulse(0 {vdd} {start}                  60p 60p {period/2-60p} {period})
vdiv   divsrc  0  pulse(0 {vdd} {start + phase * 1e-12}  60p 60p {period/2-60p} {period})

* Kit buffers give both clocks a real source impedance and edge.
xbref  ref  refsrc  vdd 0  sg13g2_buf_1
xbdiv  div  divsrc  vdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Phase detector and its load
* ---------------------------------------------------------------------------
xdut   ref div vdd up dn vdd 0  pfd

* The pump's up and dn inputs are kit inv_4 gates inside cp.
xlup   upb  up  vdd 0  sg13g2_inv_4
xldn   dnb  dn  vdd 0  sg13g2_inv_4

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* Two reference cycles a step, the second one measured
let count = 0
foreach step -1000 -200 -100 -50 -20 -10 0 10 20 50 100 200 1000
  alterparam phase = $step
  reset
  tran 10p 14n
  let count = count + 1
  wrdata pfd_step_{$&count}.txt v(ref) v(div) v(up) v(dn)
end
echo "steps = $&count"
.endc
.end
