LOFT bias: output currents, supply sensitivity and start-up
* ---------------------------------------------------------------------------
* bias.sp: bias currents, supply sensitivity and start-up
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------
* Both follow the same ramp, as for an enable tied high at power-up.
vsup  vdd33  0      dc {vdd33} pwl(0 0 10u {vdd33})
ven   en_src 0      dc {vdd33} pwl(0 0 10u {vdd33})
ren   en_src en     10k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut en ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 vdd33 0 bias

* ---------------------------------------------------------------------------
* Consumer diodes, one per output, each behind an ammeter
* ---------------------------------------------------------------------------
vm1   ib1   d1   0
vm2   ib2   d2   0
vm3   ib3   d3   0
vm4   ib4   d4   0
vm5   ib5   d5   0
vm6   ib6   d6   0
vm7   ib7   d7   0
vm8   ib8   d8   0
vm9   ib9   d9   0
vm10  ib10  d10  0
xl1   d1   d1   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl2   d2   d2   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl3   d3   d3   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl4   d4   d4   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl5   d5   d5   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl6   d6   d6   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl7   d7   d7   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl8   d8   d8   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl9   d9   d9   0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xl10  d10  d10  0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1

.control
set num_threads=1

* operating point
op
let ib = vector(10)
let k = 0
foreach name vm1 vm2 vm3 vm4 vm5 vm6 vm7 vm8 vm9 vm10
  let ib[k] = i($name) * 1e6
  let k = k + 1
end
print ib
print v(d1) v(xdut.ngate) v(xdut.pgate) v(xdut.start)
let ib_min_ua = vecmin(ib)
let ib_max_ua = vecmax(ib)
let bias_ma = -i(vsup) * 1e3
let inom = ib[0]
set inom = $&inom
let supply = v(vdd33)
set supply = $&supply
echo ib_min_ua = $&ib_min_ua
echo ib_max_ua = $&ib_max_ua
echo bias_ma = $&bias_ma

* supply sensitivity over vdd33 within 5 %
let vlow  = 0.95 * $supply
let vhigh = 1.05 * $supply
dc vsup $&vlow $&vhigh 0.0165
let last = length(i(vm1)) - 1
let ib_supply_pct = 100 * (i(vm1)[last] - i(vm1)[0]) / ($inom * 1e-6)
echo ib_supply_pct = $&ib_supply_pct

* disabled
alter ven dc = 0
op
let ib_off_na = abs(i(vm1)) * 1e9
echo ib_off_na = $&ib_off_na

* start-up, supply and enable ramp together over 10 us
alter vsup dc = 0
tran 20n 30u
let ok = 1
let last = length(time) - 1
foreach name vm1 vm2 vm3 vm4 vm5 vm6 vm7 vm8 vm9 vm10
  let ifinal = i($name)[last] * 1e6
  if abs(ifinal - $inom) > 0.05 * $inom
    let ok = 0
  end
end
* samples below 90 % count up to the first one above, since start-up is monotonic
let above = i(vm1) gt (0.9e-6 * $inom)
let below = floor(length(time) * (1 - mean(above)) + 0.5)
let startup_slow_us = time[below] * 1e6
echo startup_slow_us = $&startup_slow_us
set okslow = $&ok

* start-up, fast supply ramp, enable 5 us later
alter @vsup[pwl] = [ 0 0 0.1u $supply ]
alter @ven[pwl]  = [ 0 0 5u 0 5.1u $supply ]
tran 5n 15u
let ok = $okslow
let last = length(time) - 1
foreach name vm1 vm2 vm3 vm4 vm5 vm6 vm7 vm8 vm9 vm10
  let ifinal = i($name)[last] * 1e6
  if abs(ifinal - $inom) > 0.05 * $inom
    let ok = 0
  end
end
let above = i(vm1) gt (0.9e-6 * $inom)
let below = floor(length(time) * (1 - mean(above)) + 0.5)
let startup_fast_us = time[below] * 1e6 - 5
echo startup_fast_us = $&startup_fast_us
let startup_ok = ok
echo startup_ok = $&startup_ok

.endc
.end
