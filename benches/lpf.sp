lpf: transimpedance and loop margin of the loop filter
* ---------------------------------------------------------------------------
* lpf.sp: filter impedance from pump current to vctrl
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Filter and its load
* ---------------------------------------------------------------------------
xdut   cpout c1node vctrl 0  lpf

* Stand-in for the ring_ctrl input, whose gate load is about 50 fF.
cring  vctrl 0  50f

* ---------------------------------------------------------------------------
* Test current and bias point
* ---------------------------------------------------------------------------
* The filter has no DC path, so a 1 TOhm leak sets its bias at mid-range.
vmid   mid    0  1.6
rleak  mid    cpout  1e12
itest  0      cpout  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10k 1g
wrdata lpf_ac.txt v(vctrl) v(cpout)
let count = length(frequency)
echo "points = $&count"
.endc
.end
