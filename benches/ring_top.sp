* ---------------------------------------------------------------------------
* ring_top.sp: ring top read from its operating point
* ---------------------------------------------------------------------------
* A deck that includes this block must put its own circuit under
* .if (ring_run == 0) and, after the read, set ring_run to 0 and reset, so
* that the ring leaves the circuit. A deck that sets ring_bias_block to 1
* after the include reads the ring on the bias block instead of ideal
* 50 uA sources.
.param ring_run=1
.param ring_bias_block=0

* ---------------------------------------------------------------------------
* Ring at its top: band 0, vctrl at vdd33
* ---------------------------------------------------------------------------
* The ring carries the loads of the ring bench. It starts from its free
* operating point, balanced, and a 1 V edge through 2 fF kicks it 20 ps into
* the run.
.if (ring_run == 1)
vring    vring  0  {vdd33}
.if (ring_bias_block == 1)
xrbias   vring ring_bias rbuf_bias robuf_bias rdum_bias rdiv_bias rlsd_bias rlsu_bias
+        rlsp_bias rcp_bias rout_bias vring 0 bias
xrdiv    rdiv_bias rdiv_bias 0 0 sg13_hv_nmos w=4u l=1u ng=1
xrlsd    rlsd_bias rlsd_bias 0 0 sg13_hv_nmos w=4u l=1u ng=1
xrlsu    rlsu_bias rlsu_bias 0 0 sg13_hv_nmos w=4u l=1u ng=1
xrlsp    rlsp_bias rlsp_bias 0 0 sg13_hv_nmos w=4u l=1u ng=1
xrcp     rcp_bias  rcp_bias  0 0 sg13_hv_nmos w=4u l=1u ng=1
xrout    rout_bias rout_bias 0 0 sg13_hv_nmos w=5u l=1u ng=1
.else
iring    vring  ring_bias   50u
iringbuf vring  rbuf_bias   50u
iringob  vring  robuf_bias  50u
iringdum vring  rdum_bias   50u
.endif
rctrl    vring  vctrl       1k
xring vctrl 0 0 0 0 ring_bias rbuf_bias robuf_bias rdum_bias rckp rckn robp robn vring 0 ring
crckp    rckp   0  38f
crckn    rckn   0  38f
crobp    robp   0  8f
crobn    robn   0  8f
vkick    kick   0  pwl(0 0 20p 0 40p 1)
ckick    kick   xring.s1p  2f
.endif

.control
set num_threads=1
option method=trap noinit

* ---------------------------------------------------------------------------
* Ring top
* ---------------------------------------------------------------------------
* From the operating point the swing has settled after 8 ns at every corner,
* so eight periods are read after 10 ns. Trapezoidal steps make the ring run
* slow by about the square of the step (0.3 % at 6.5 ps), so the step limit
* is 3 ps.
tran 3p 14n 0 3p
let ring_out = v(rckp) - v(rckn)
meas tran ring_start when ring_out=0 rise=1 td=10n
meas tran ring_end when ring_out=0 rise=9 td=10n
meas tran stage_high max v(xring.s1p) from=10n to=14n
meas tran stage_low min v(xring.s1p) from=10n to=14n

* A ring that has not reached 100 mV of swing has no top yet. The check
* measure then finds nothing, which voids the run.
let swing_short = 0.1 - (stage_high - stage_low)
if swing_short > 0
  meas tran ring_swing_check when ring_out=10 rise=1
  let ring_start = ring_swing_check
end

let ring_top_ghz = 8e-9 / (ring_end - ring_start)
let level20 = stage_low + 0.2 * (stage_high - stage_low)
let level80 = stage_low + 0.8 * (stage_high - stage_low)
meas tran edge20 when v(xring.s1p)=$&level20 rise=1 td=10.5n
meas tran edge80 when v(xring.s1p)=$&level80 rise=1 td=$&edge20
let stage_edge_ps = (edge80 - edge20) * 1e12
let stage_swing_mv = (stage_high - stage_low) * 1e3
echo "ring_top_ghz = $&ring_top_ghz"
echo "stage_edge_ps = $&stage_edge_ps"

* Stage levels below the ring supply, and the 0-100 % edge
meas tran supply find v(vring) at=10n
let drop_high = supply - stage_high
let drop_low = supply - stage_low
let edge = (edge80 - edge20) / 0.6
set ring_top = "$&ring_top_ghz"
set swing_mv = "$&stage_swing_mv"
set edge = "$&edge"
set high = "$&drop_high"
set low = "$&drop_low"
.endc
