model_preset: ladder taps and source resistance of the preset
* ---------------------------------------------------------------------------
* model_preset.sp: preset onto the filter, with test currents
* ---------------------------------------------------------------------------
* Each tap is read with no load and with a test current into c1node, whose
* switch alone carries it.
.param sel   = 1
.param itest = 0

vsup33  vdd33  0  {vdd33}
vs1     s1 0 {vdd33*floor(sel/2)}
vs0     s0 0 {vdd33*(sel-2*floor(sel/2))}
ven     en 0 {vdd33}

xdut   s1 s0 en cpout c1node vdd33 0  preset
xlpf   cpout c1node vctrl 0  lpf
xlctrl vdd33 vctrl vdd33 vdd33 sg13_hv_pmos w=10u l=1u ng=1

ic1    0 c1node {itest}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach s 0 1 2
  alterparam sel = $s
  alterparam itest = 0
  reset
  op
  let tap = v(c1node)
  let node = v(cpout)
  wrdata preset_{$s}_open.txt tap node
  destroy all
  alterparam itest = 20u
  reset
  op
  let tap = v(c1node)
  let node = v(cpout)
  wrdata preset_{$s}_one.txt tap node
  destroy all
end
.endc
.end
