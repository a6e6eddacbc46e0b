# Pump switch drive took the slow shifter edge

## 1. Failure

In the first cut of cp, the filter switch of the UP branch was driven from the latch node of its level shifter that rises through the weak cross-coupled PMOS, while the DN filter switch was driven from the node that falls through the NMOS pull-down. The UP switch therefore turned on late and off early, and the DN switch did the opposite. With the 550 ps reset pulse of the PFD at the typical corner, the UP gate never fell below mid-supply, and the pump delivered -33 fC per reference cycle at zero phase error with 200 uA.

## 2. Fix

Both switch drivers now start from the latch node that the NMOS pulls down, so both branches switch on the fast edge. The UP branch takes one more inverter to get its active-low gate, which delays both of its edges equally and leaves its on-time unchanged. The latch pull-downs were widened from 4 um to 8 um. Both switches now conduct for 610 to 620 ps of a 550 ps input pulse.
