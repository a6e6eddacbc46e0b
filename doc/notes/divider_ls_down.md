# Divider: ls_down too slow for the cell 1 output

## 1. Failure

The first ls_down steered a current in an npn pair, mirrored it through hv PMOS devices into a resistor to vss and restored the rail with an inverter. The hv PMOS mirror pole and the resistor load together gave time constants of about 130 ps. At a cell 1 output of 2.3 GHz the output node only moved between 0.19 V and 0.75 V, and cell 2 saw no clock.

## 2. Fix

The clock now leaves the 3.3 V domain through an emitter follower and a 38 kOhm rppd that drops about 1.5 V at 40 uA. A 100 fF cap_cmim across the rppd passes the edge, because the long resistor and its own parasitic would otherwise slow it. A thin-oxide NMOS pair with a PMOS mirror load in the 1.2 V domain then gives a full swing. The delay from the CML input to the CMOS output is about 200 ps at the typical corner, which still dominates the modulus round trip.
