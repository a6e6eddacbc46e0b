model_lpf: loop filter response for the element fit
* ---------------------------------------------------------------------------
* model_lpf.sp: filter node voltages for a unit pump current
* ---------------------------------------------------------------------------
.param vbias = 1.551

xdut   cpout c1node vctrl 0  lpf

* gate of the ring_ctrl sense device, 10 um / 1 um as in the cell
xlctrl vdd33 vctrl vdd33 vdd33 sg13_hv_pmos w=10u l=1u ng=1
vsup33 vdd33 0 {vdd33}

* The filter has no DC path, so a 1 TOhm leak sets its bias.
vmid   mid    0  {vbias}
rleak  mid    cpout  1e12
itest  0      cpout  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1g
let cp_re = real(v(cpout))
let cp_im = imag(v(cpout))
let c1_re = real(v(c1node))
let c1_im = imag(v(c1node))
let vc_re = real(v(vctrl))
let vc_im = imag(v(vctrl))
wrdata lpf.txt cp_re cp_im c1_re c1_im vc_re vc_im
.endc
.end
