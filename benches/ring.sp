* ring: tuning curves of the CML ring oscillator
* ---------------------------------------------------------------------------
* ring.sp: tuning curves of every band over the usable control range
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp

.param vc=1.6 band=0

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsupply vdd33 0 {vdd33}
vbiassupply vbias 0 {vdd33}
iring   vbias ring_bias 50u
ibuf    vbias buf_bias  50u
iobuf   vbias obuf_bias 50u
idum    vbias dum_bias  50u

* ---------------------------------------------------------------------------
* Control voltage and band bits
* ---------------------------------------------------------------------------
* vctrl is fed through 1 kOhm and the band bits through 1 kOhm each, like
* the filter and ls_static outputs that drive them.
vcontrol control_source 0 dc {vc} ac 1
rcontrol control_source vctrl 1k
vbit3 bit3_source 0 {vdd33*floor(band/8)}
vbit2 bit2_source 0 {vdd33*(floor(band/4)-2*floor(band/8))}
vbit1 bit1_source 0 {vdd33*(floor(band/2)-2*floor(band/4))}
vbit0 bit0_source 0 {vdd33*(band-2*floor(band/2))}
rbit3 bit3_source b3 1k
rbit2 bit2_source b2 1k
rbit1 bit1_source b1 1k
rbit0 bit0_source b0 1k

* ---------------------------------------------------------------------------
* Ring and its loads
* ---------------------------------------------------------------------------
* The divider-path buffer carries the CML 2/3 cell's input, 30 fF per side,
* plus 8 fF of wire.
xring vctrl b3 b2 b1 b0 ring_bias buf_bias obuf_bias dum_bias ckp ckn obp obn vdd33 0 ring
cckp ckp 0 38f
cckn ckn 0 38f
cobp obp 0 8f
cobn obn 0 8f

* The output-path buffer drives outbuf, as in the top, so the bench also
* carries the 1.2 V supply.
vsup12  vdd 0 {vdd}
ioutbuf vbias out_bias 50u
xoutbuf obp obn clk_ring out_bias vdd33 vdd 0 outbuf
cclk    clk_ring 0 5f

.ic v(xring.s1p)=3.3 v(xring.s1n)=3.0

* Gmin stepping fails against the start-up kick and costs seconds a run
* before source stepping converges, so it is skipped. A kick on the buffer
* output instead starts the ring in a faster small-signal mode that lasts
* for tens of cycles.
.options gminsteps=0

.control
set num_threads=1
set wr_singlescale
option method=trap

* ---------------------------------------------------------------------------
* Supply current, buffers on and off
* ---------------------------------------------------------------------------
op
let v33 = v(vdd33)
let total = -i(vsupply)
set supply = "$&v33"
set total = "$&total"
alter ibuf dc=0
alter iobuf dc=0
alter idum dc=0
op
let ring_ma = -1000*i(vsupply)
let buf_ma = 1000*$total - ring_ma
echo "ring_ma = $&ring_ma"
echo "buf_ma = $&buf_ma"
alter ibuf dc=50u
alter iobuf dc=50u
alter idum dc=50u
destroy all

* ---------------------------------------------------------------------------
* Input capacitance at vctrl, mid range
* ---------------------------------------------------------------------------
ac lin 1 10meg 10meg
let vctrl_cin_ff = 1e15*imag(-i(vcontrol))/(2*pi*10e6*real(v(vctrl)))
echo "vctrl_cin_ff = $&vctrl_cin_ff"
destroy all

* ---------------------------------------------------------------------------
* Tuning curves
* ---------------------------------------------------------------------------
* The time step is 1/50 of the band's shortest expected period and the run
* lasts 16 such periods, of which the post script drops the first third.
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fguess = 4.6e9/(1 + 0.05*$b)
  let tstep = 1/(50*fguess)
  let tstop = 16/fguess
  set tstep = "$&tstep"
  set tstop = "$&tstop"
  foreach k 0 1 2 3 4
    let vcv = 0.8 + $k*($supply - 1.7)/4
    set vcv = "$&vcv"
    alterparam vc = $vcv
    alterparam band = $b
    reset
    tran $tstep $tstop 0 $tstep
    let vdiff = v(ckp) - v(ckn)
    wrdata ring_b{$b}_v{$k}.data vdiff v(vctrl)
    destroy all
  end
end

* ---------------------------------------------------------------------------
* Extremes of vctrl in the fastest and slowest bands
* ---------------------------------------------------------------------------
* These runs last 16 periods because vctrl = 0 slows the ring below its
* usable range.
foreach b 0 15
  let fguess = 4.6e9/(1 + 0.05*$b)
  let tstep = 1/(50*fguess)
  let tstop = 16/fguess
  set tstep = "$&tstep"
  set tstop = "$&tstop"
  foreach k 0 1
    let vcv = $k*$supply
    set vcv = "$&vcv"
    alterparam vc = $vcv
    alterparam band = $b
    reset
    tran $tstep $tstop 0 $tstep
    let vdiff = v(ckp) - v(ckn)
    wrdata ring_full_b{$b}_v{$k}.data vdiff v(vctrl)
    destroy all
  end
end
.endc
.end
