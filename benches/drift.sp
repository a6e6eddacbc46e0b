* drift: ring frequency over temperature and supply at fixed band and vctrl
* ---------------------------------------------------------------------------
* drift.sp: ring drift against the tuning span left after band search
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp

.param vc=1.55 band=7 supply={vdd33}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsupply vdd33 0 {supply}
vbiassupply vbias 0 {supply}
iring   vbias ring_bias 50u
ibuf    vbias buf_bias  50u
iobuf   vbias obuf_bias 50u
idum    vbias dum_bias  50u

* ---------------------------------------------------------------------------
* Control voltage and band bits
* ---------------------------------------------------------------------------
vcontrol control_source 0 {vc}
rcontrol control_source vctrl 1k
vbit3 bit3_source 0 {supply*floor(band/8)}
vbit2 bit2_source 0 {supply*(floor(band/4)-2*floor(band/8))}
vbit1 bit1_source 0 {supply*(floor(band/2)-2*floor(band/4))}
vbit0 bit0_source 0 {supply*(band-2*floor(band/2))}
rbit3 bit3_source b3 1k
rbit2 bit2_source b2 1k
rbit1 bit1_source b1 1k
rbit0 bit0_source b0 1k

* ---------------------------------------------------------------------------
* Ring and its loads
* ---------------------------------------------------------------------------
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

* Source stepping alone fails at 125 C with this kick, so the default
* gmin stepping is kept here.
.ic v(xring.s1p)=3.3 v(xring.s1n)=3.0

.control
set num_threads=1
set wr_singlescale
option method=trap

* ---------------------------------------------------------------------------
* Operating point of the calibration
* ---------------------------------------------------------------------------
* The band search runs at the corner's own supply and temperature, at vmid.
op
let v33 = v(vdd33)
let vmid = 0.47*v33
let vlow = 0.8
let vhigh = v33 - 0.9
set nominal = "$&v33"
set vmid = "$&vmid"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
destroy all

* Band 7 sits near 3 GHz. The time step is 1/50 of its shortest period.
let tstep = 1/(50*3.5e9)
let tstop = 12/3.0e9
set tstep = "$&tstep"
set tstop = "$&tstop"

* ---------------------------------------------------------------------------
* Tuning span left after band search
* ---------------------------------------------------------------------------
foreach k 0 1 2
  set point = low
  set vcv = $vlow
  if $k = 1
    set point = mid
    set vcv = $vmid
  end
  if $k = 2
    set point = high
    set vcv = $vhigh
  end
  alterparam vc = $vcv
  alterparam band = 7
  reset
  tran $tstep $tstop 0 $tstep
  let vdiff = v(ckp) - v(ckn)
  wrdata drift_span_{$point}.data vdiff v(vctrl)
  destroy all
end
foreach b 6 8
  alterparam vc = $vmid
  alterparam band = $b
  reset
  tran $tstep $tstop 0 $tstep
  let vdiff = v(ckp) - v(ckn)
  wrdata drift_neighbour_b{$b}.data vdiff v(vctrl)
  destroy all
end

* ---------------------------------------------------------------------------
* Temperature and supply at fixed band and vctrl
* ---------------------------------------------------------------------------
foreach t -40 27 125
  foreach s 0.95 1 1.05
    let volts = $s*$nominal
    set volts = "$&volts"
    alterparam supply = $volts
    alterparam vc = $vmid
    alterparam band = 7
    reset
    option temp = $t
    tran $tstep $tstop 0 $tstep
    let vdiff = v(ckp) - v(ckn)
    wrdata drift_t{$t}_s{$s}.data vdiff v(vctrl)
    destroy all
  end
end
.endc
.end
