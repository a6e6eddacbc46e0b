# Dump buffer could not source the DN current

## 1. Failure

The first dump buffer of cp was a five-transistor amplifier driving an NMOS pull-down (MA6) against a fixed 100 uA PMOS load (MA7). While UP drives the filter, the DN sink draws its whole current from the dump node, so above 100 uA the buffer lost control. With UP held on at code 63 and the output held between 0.8 V and 2.5 V, the dump node sat 0.73 to 2.45 V below the output (at about 50 mV) at tt and slow, and the DN sink was in triode. Sinking was never the problem: with DN held on, the node stayed within 4 to 5 mV.

## 2. Fix

MA7 was replaced by a cascoded PMOS copy of the UP source (MR1, MR2, from pgate and vbp) at 1.1 times its width. The pull-up now scales with the code, and MA6 sinks between 0.1 and 2.1 times the pump current, so it never runs out of range. MA6 was widened to 80 um to sink up to 2.1 times full scale. The dump capacitor CD was raised from 0.94 pF to 5 pF, so that a 1.5 ns pulse at full scale moves the node by about 0.1 V before the amplifier responds. The amplifier and its compensation were not changed.

## 3. Results

Bench cp now sweeps the held output with UP alone and DN alone at code 63 and prints the worst dump-node error over the usable range (0.8 V to vdd33 - 0.9 V). The figures from `signoff sim signoff/loft.toml cp --corner CORNER` are listed below.

| Corner | Full-scale current | Sourcing (UP held) | Sinking (DN held) |
|---|---|---|---|
| tt | 394 uA | 2.5 mV | 1.9 mV |
| slow | 330 uA | 3.9 mV | 1.8 mV |
| fast | 467 uA | 1.9 mV | 1.9 mV |

The idle pump now draws 1.1 times its code current more from vdd33 (about 0.86 mW at code 38), which the power budget does not yet carry.
