# Settle time of the loop model in fractional mode

## 1. Failure

The behavioural model first measured the settle time with the ring frequency averaged over 16 reference cycles. At N = 19.2 with the nested 1-3 modulator this gave 9.2 us against about 2 us at the other ratios, although the loop had settled. The modulator dither alone moves a 16-cycle mean of the ring frequency by 88 to 101 ppm, so the measurement sat on the 100 ppm tolerance and any late excursion reset it.

## 2. Fix

The settle time now uses the 0.5 us window of the lock rule (62 reference cycles), where the dither leaves 19 to 27 ppm. The reported time is the end of the first window after which every later window stays within 100 ppm, so it includes the averaging lag of up to 0.5 us. The 16-cycle average is kept for the phase error, where the rule asks for it.
