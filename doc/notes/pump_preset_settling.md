# Preset ladder settled too slowly onto the filter

## 1. Failure

The first preset ladder was 8 kOhm from vdd33 to vss, with 10 um NMOS and 20 um PMOS in each transmission gate. Together with the 50 pF of the filter this gave a time constant of about 150 ns, and a step from vhi back to vmid was still 5 mV from its final value after 0.69 us. The gain measurement allows 0.75 us for each preset.

## 2. Fix

The ladder was scaled to 6 kOhm (550 uA during calibration only) and every gate width was doubled. The worst tap-to-tap step now settles to within 2 mV in about 530 ns at the typical corner.
