# ls_down: tail in triode at the slow corner

## 1. Failure

The gates of the 1.2 V pair are set by the drop of a 40 uA sink across a 38 kOhm rppd below an emitter follower, so their level is vdd33 minus one VBE minus the drop. All three terms move the wrong way at the slow corner: vdd33 is 5 % low, VBE is low at 125 C, and both the rppd and the bias current are high. The design review measured the gates at 0.58 V and the tail drain (ts) at 13 mV there, so the tail carried 24 uA of 230 uA and the chain stopped counting. At tt ts is about 0.13 V, also in triode.

## 2. Replica stack, tried and withdrawn

Each gate was put on a replica stack to vss in place of the sink: a diode-connected thin-oxide NMOS at the pair's current density (0.7 um against 2 um) above a 7.3 kOhm rppd. The follower current then sets the gate at one VGS of the pair plus about 0.3 V, independent of vdd33, VBE and the bias current. The tail ran at three times ibias, the mirror load was 3 um wide, and the inverter after the mirror was moved to a higher trip point. With the bias off the stack held the gates near 1.05 V, and the clamp pulled them to 0.84 V.

The tail headroom was met. The following table gives ts with static inputs in a scratch run of the cell alone, and whether the output toggled with 300 mV of input and 15 fF of load at the cell 1 output rate of each corner (2.45, 1.95 and 3.0 GHz).

| Corner | ts at 50 uA | ts at 66 uA | Toggles at 50 uA | Toggles at 66 uA |
|---|---|---|---|---|
| tt | 0.316 V | 0.283 V | yes | yes |
| slow | 0.280 V | 0.242 V | reaches 0.98 V | reaches 0.56 V |
| fast | 0.351 V | 0.324 V | yes | yes |

In bench divider the chain counted exactly at tt (4.90 GHz), and ts in the chain was 0.296 V (tt), 0.254 V (slow) and 0.340 V (fast). The stack was withdrawn for two reasons found in the benches:

- The stack's low impedance turns the 38 kOhm and 100 fF into a divider that passes edges at about 90 % but settles to about 20 % within a nanosecond. After the long cell 1 period of a swallow, the next ck2 edge came 50 ps early, which left a low pulse of 58 ps on ck2. Bench divider at the fast corner (6.18 GHz) then miscounted ratios 17, 19 and 21 and missed 16 and 23, where the first-cut cell counts every ratio exactly (scratch run of the same deck).
- Bench startup at the fast corner failed at 4.83 us in the joint supply ramp ("timestep too small" in the follower Q2).

At the slow corner the chain did not count with either cell. With the stack, ck2 reached 0.85 V; with a tail of twice ibias ck2 swung fully but cell 2's modulus output peaked at 0.51 V.

## 3. Next step

The level shift must stay a pure offset, as the current sink makes it, so the sink current has to follow a slow loop that holds the average ts near 0.3 V (for example an amplifier comparing ts with a reference taken from vdd, with a bandwidth far below the divided clock). The cell in the design is the first cut with its gate clamp.
