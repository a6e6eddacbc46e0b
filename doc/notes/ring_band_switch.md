# Ring swing at the slow corner and the band switches

## 1. Failure

At the slow corner (ss, wcs passives, 125 C, vdd33 = 3.135 V) the first cut lost its swing in the large-capacitance bands at high vctrl. With the ground-referred ring_ctrl in place, bench ring at slow (`signoff sim signoff/loft.toml ring --corner slow`) showed bands 6 to 15 falling below the 0.4 V full-swing bar at vctrl = vdd33, with band 9 at 98 mV and band 15 at 77 mV on the buffer output after 20 ns. The usable range itself still oscillated, but the swing there fell from 0.67 V at 0.8 V to 0.51 V at vdd33 - 0.9 V, and the tuning curves of the low bands bent upwards (linearity 13.7 %).

The cause was the on-resistance of the band switches, not the tail current that reaches the cross pair. At ss and 125 C the 16 um switch of the 8x capacitor has enough resistance that its capacitor is only partly connected at 2 to 3 GHz. The node then sees a lossy load, and the ring runs faster than its band plan says, with less gain. Band 9 at vdd33 ran at 2.71 GHz with a swing that grew only from 0.18 V to 0.24 V between 12 and 20 ns. Band 0, with every switch off, kept 0.63 V at 3.93 GHz in the same run, which rules out the stage bandwidth.

## 2. Fix

Every switch of ring_band is twice as wide (32, 16, 8 and 4 um at 0.45 um), so that its RC product stays small at ss and 125 C. The extra junction capacitance of the off switches slows the top band. Together with the higher steering floor of ring_ctrl (the drift notes give its reason) it would have put the top band under 3.2 GHz at the slow corner, so the fixed capacitor C0 was reduced from 10.7 um to 9.2 um square (172 fF to 127 fF).

## 3. Results

The scratch runs below used the bench circuit at the slow corner, 20 ns each, with the buffer output swing taken over the last 2.5 ns.

| Band, vctrl 3.135 V | Switches | Frequency | Swing at 12 ns | Swing at 20 ns |
|---|---|---|---|---|
| 9 | first cut | 2.71 GHz | 0.18 V | 0.24 V |
| 9 | twice as wide | 1.98 GHz | 0.67 V | 0.67 V |
| 15 | first cut | 1.85 GHz | 0.34 V | 0.40 V |
| 15 | twice as wide | 1.43 GHz | 0.69 V | 0.69 V |
| 0 | first cut | 3.93 GHz | 0.63 V | 0.63 V |
| 0 | twice as wide | 3.70 GHz | 0.64 V | 0.64 V |

Bench ring now judges every band at vctrl 0, 0.8 V, vdd33 - 0.9 V and vdd33 from a 20 ns run each (figure runs_full_range and swing_min_mv), at every corner.
