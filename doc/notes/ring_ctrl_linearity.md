# Ring gain linearity with the ground-referred converter

## 1. Failure

The first ground-referred ring_ctrl had a 4 um follower (M12) and a 4 um current sink (M13) from a 8 um mix diode. Bench ring at tt gave a linearity of 22.0 % in band 0, with the local gain between 0.8 V and 1.2 V at 239 MHz/V against a mean of 196 MHz/V. A DC sweep of ring_ctrl showed why. At vctrl 0.8 V the follower's source sat at 50 mV (-40 C) to 95 mV (125 C), so M13 ran in triode and its current rose as vctrl rose, which added to the converter's slope at the bottom of the usable range. The steering share x fell by 0.038 per volt between 0.8 V and 1.2 V and by 0.027 per volt above.

## 2. Fix

The follower is 16 um wide, so that it needs less gate-source voltage, and the mix diode M9, its copy M10, the sink M13 and the reference M16 are four times wider at the same currents, so that M13 needs less drain voltage. The follower's source now sits at 110 mV (-40 C) to 160 mV (125 C) at 0.8 V, and the four segments of x against vctrl agree within 7 % at -40 C and 3 % at 27 and 125 C. The wider follower raises the input capacitance at vctrl from 6.1 fF to 22 fF, within the 30 fF that keeps C3 with the ring_ctrl input below C2/5.

## 3. Results

Bench ring gives a worst linearity over the 16 bands of 7.15 % at tt and 8.93 % at the slow corner, with the final ring_ctrl and ring_band (`signoff sim signoff/loft.toml ring --corner tt`, `--corner slow`, `--corner fast`). At the fast corner it is 7.05 %.
