# Operating point of the ring runs

## 1. Failure

The first cut of bench ring started every run from `.ic v(xring.s1p)=3.3 v(xring.s1n)=3.0` with gmin stepping switched off. At 125 C ngspice could not solve that held point: gmin stepping and source stepping failed, and the run went on from ngspice's transient operating point, with "trouble with xring.xstage1.xq1" (the first stage's input HBT). One scratch run of band 7 at tt process and 125 C (fixed steering current, x = 0.1) stopped there with "Transient op failed, timestep too small", and bench ring gave no figure at the slow corner.

## 2. Fix

The runs no longer hold any node. Every run of bench ring and bench drift starts from the free operating point, in which the three stages sit balanced, and a 1 V edge through 2 fF on the first stage's positive output (20 to 40 ps into the run) starts the ring. The balanced point is a true solution of the circuit. ngspice finds it at every corner, in some runs after dynamic gmin stepping, and never falls back on its transient operating point.

## 3. Results

The free operating point converged in every run of bench ring at tt, slow and fast and of bench drift at fast. Their batch logs hold no "Transient op" note and no failed stepping. The kick starts the ring within about 4 ns at the slow corner (band 15 at vctrl 0.8 V), which the measurement window of 10 to 20 ns allows for.
