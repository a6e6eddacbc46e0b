# ls_down: gate clamp late at the cold slow corner

## 1. Failure

The gate clamp of ls_down (note "ls_down: thin-oxide gates above 1.32 V while the bias is off") was pulled on by M13, an hv NMOS whose gate was the tail node ts. Once the tail stops, ts follows the gates up to 0.60 to 0.72 V, which is below the threshold of the hv NMOS at ss and -40 C. x2 then only fell to 0.39 V, and the sinks, which stop with the bias, left the gates to the followers. At the bias start the tail pulled ts down before the sinks carried their current, so the clamp also let go too early. Bench startup ran ss only at 125 C, where the threshold is lower, so it did not see the failure.

The following table gives the largest pair gate voltage in a scratch deck of the bias cell, the bias_en shifter, cml_buf and ls_down with cell 2 as its load (schematic, supplies held, bias_en stepped low, high and low again at 1 us intervals).

| Corner | Bias stop | Bias start | Gates with the bias off |
|---|---|---|---|
| ss, -40 C, vdd33 3.135 V | 1.574 V | 1.523 V | 1.148 V |
| ss, -40 C, vdd33 3.465 V | 1.587 V | 1.529 V | 1.149 V |

## 2. Fix

The clamp now follows the bias enable as the cell receives it, which is ibias. The bias cell parks its output mirrors within about 2 ns of bias_en falling, and ibias then falls with the diode M6. M20, a copy of M6 at 0.6 of its width, holds the node idle low against the pull-up M21 while the bias runs. Once the bias current falls to 15 to 35 % of its value, idle rises, M22 pulls x2 low and M11 and M12 clamp both gates. The sink limits M17 and M18 and the replica's M19 are now eight times M6, so the sinks keep their 39 uA until the bias has fallen to about a tenth, well after the clamp has closed. While x2 is low, M23 switches R8 in beside M21, so the clamp lets go at the bias start only once the bias current has reached about 40 to 70 % of its value, when the sinks already carry their current. M13 and its connection to ts are removed. M14 and M15 are unchanged.

M19 in deeper triode lowers the replica's drain lr by about 25 mV, so R4 to R6 were raised from 4.7 to 5.5 kOhm to keep gp and ts at their levels of before.

The following table lists the changed devices.

| Device | Size | Connection | Reason |
|---|---|---|---|
| M20 | hv NMOS 6/0.5 um | idle to vss, gate ibias | 22.7 to 24.8 uA at the lowest bias of 43 uA |
| M21 | lv PMOS 0.3/1.5 um | vdd to idle, gate vss | 4.4 to 10.7 uA while the bias runs, so M20 keeps idle low with a margin of at least 2.2 |
| M23, R8 | lv PMOS 0.5/0.13 um, rppd 0.5/147 um (76 kOhm) | vdd to idle, M23 gated by x2 | with M21, 10.2 to 19.5 uA at idle = 0.6 V while the clamp is on |
| M22 | lv NMOS 1/0.13 um | x2 to vss, gate idle | pulls x2 low within about 1 ns |
| M17 to M19 | hv NMOS 80/0.5 um, 16 fingers | gate ibias | 400 uA limit at 50 uA of bias, was 100 uA |
| R4 to R6 | rppd 0.5/10.5 um (5.5 kOhm) | | restore gp and ts with M19 in deeper triode |

The currents in the table are operating points of the single devices at tt (27 C), ss and ff (-40 and 125 C). The pull-up with M23 on is set mostly by R8, because the clamp must still let go at 43 uA at ff and -40 C (19.5 against 23.3 uA, a margin of 1.2) while it holds as long as possible at ss and -40 C. ls_down has no enable pin. A separate pin would change the divider and top subcircuits and every bench that places them, while ibias already carries the enable within a few ns. M21 draws 4.4 to 10.7 uA from vdd while the bias runs. M21 to M23 are thin oxide, because none of their terminals goes above vdd.

## 3. Result

The following table gives the largest pair gate voltage in the scratch deck of section 1 with the fix (schematic). Every run starts from a 100 ns supply ramp, because the deck's operating point is not found at 125 C.

| Corner | Temperature | vdd33 | Running | Bias stop | Bias start | Bias off |
|---|---|---|---|---|---|---|
| ss | -40 C | 3.135 V | 1.090 V | 1.118 V | 1.091 V | 0.819 V |
| ss | -40 C | 3.465 V | 1.154 V | 1.198 V | 1.156 V | 0.847 V |
| ss | 125 C | 3.135 V | 1.090 V | 1.159 V | 1.095 V | 0.792 V |
| tt | -40 C | 3.3 V | 1.077 V | 1.097 V | 1.078 V | 0.787 V |
| tt | 27 C | 3.3 V | 1.083 V | 1.116 V | 1.085 V | 0.780 V |
| tt | 125 C | 3.3 V | 1.085 V | 1.131 V | 1.089 V | 0.756 V |
| ff | -40 C | 3.465 V | 1.065 V | 1.081 V | 1.065 V | 0.755 V |
| ff | 125 C | 3.465 V | 1.079 V | 1.110 V | 1.082 V | 0.720 V |

The following table gives ls_down alone at ss and 125 C, with static inputs and the bias from a current source (scratch runs of 60 to 100 ns from a 1 ns supply ramp, schematic), against the cell of before.

| Figure | Before | Now |
|---|---|---|
| ts at 43 uA | 0.341 V | 0.335 V |
| ts at 66 uA | 0.281 V | 0.282 V |
| gp at 66 uA | 1.088 V | 1.090 V |
| gp settled within 30 mV, 50 uA present from the ramp | 15.1 ns | 6.3 ns |
| gp 10 ns after the ramp | 1.181 V | 1.068 V |

Alone at 43 uA at ff and -40 C idle settles at 0.043 V and ts at 0.376 V (0.388 V before).

The following table gives the figures of `signoff sim signoff/loft.toml startup --corner C` (schematic, Gear integration as in the deck) at both ends of the temperature range. lv_gate_max_v is the figure of the row, and the pair gate columns give gp or gn alone, over all three cases and at the fall of bias_en with the supplies up.

| Corner | Temperature | lv_gate_max_v | Worst device | Pair gate, largest | Pair gate, bias_en falling | filter_hold_mv | bias_start_us |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.201 V | M22, idle at vdd with the bias off | 1.099 V | 1.098 V | 0.108 | 0.343 |
| tt | 125 C | 1.200 V | M22, idle at vdd with the bias off | 1.132 V | 1.132 V | 0.164 | 0.494 |
| slow | -40 C | 1.187 V | M3, vdd33 first, near the end of the vdd ramp | 1.187 V | 1.119 V | 0.107 | 0.384 |
| slow | 125 C | 1.162 V | M3, bias_en falling | 1.162 V | 1.162 V | 0.155 | 0.544 |
| fast | -40 C | 1.261 V | M22, idle at vdd with the bias off | 1.081 V | 1.081 V | 0.119 | 0.311 |
| fast | 125 C | 1.260 V | M22, idle at vdd with the bias off | 1.111 V | 1.111 V | 0.182 | 0.451 |

At tt and fast the figure is vdd itself, across M22 while the clamp is on. At the fall of bias_en the pair gates rise at most 72 mV above their running level (slow, 125 C), against 1.574 V at ss and -40 C before the fix. The bias current and the gates settle within 0.75 us of every bias_en edge. Bench divider at slow (`signoff sim signoff/loft.toml divider --corner slow`, schematic) counts every ratio with this cell (count_errors 0, 9 periods judged, roundtrip_margin_ps 0) and gives ls_down_tail_v = 0.282 V, the first ck2 edge at 7.2 ns against 7.9 ns with the cell of before.

## 4. Attempts

Each attempt below was run in the scratch deck of section 1. The figures are the largest pair gate voltages at ss and -40 C with vdd33 at 3.465 V unless another case is named. Until the last two, the sinks took their gates from ibias through an rppd R7 (node lag), so that they stopped after the clamp had closed.

| Attempt | Bias stop | Bias start | Why not kept |
|---|---|---|---|
| M20 4/0.5 um, M21 0.3/1 um, M13 on lr, R7 38 kOhm | 1.168 V | 1.224 V | M20 barely exceeds the pull-up at 43 uA at ff and -40 C |
| same with M21 0.3/2 um | 1.183 V | 1.431 V | the clamp let go on M13 alone, whose hv threshold is again too high for lr when cold |
| M20 5/0.5 um, M21 0.3/1 um | 1.170 V | 1.279 V | bias start close to the limit |
| M20 6/0.5 um, M21 0.45/1 um | 1.167 V | 1.194 V | idle sits at 0.36 V alone at 43 uA at ff and -40 C, so M22 is partly on |
| as above, M21 0.3/2 um, M23 0.3/1 um gated by x2, no M13 | 1.196 V | 1.195 V | bias stop 1.221 V at ss and 125 C |
| same with R7 76 kOhm | 1.176 V | 1.214 V | the clamp lets go at 43 uA at ff and -40 C with a margin of 5 % |
| same with M23 0.3/1.3 um | 1.176 V | 1.283 V | bias start too close to the limit |
| M23 as a switch with R8 54 kOhm, R7 76 kOhm | 1.188 V | 1.193 V | bench divider at slow (below) |
| R7 38 kOhm, M21 0.3/1.2 um | 1.185 V | 1.171 V | alone, gp reaches 1.47 V 10 ns after a 1 ns supply ramp with the bias present |
| a thin PMOS across R7, on while x2 is low | | | alone, gp reaches 1.63 V, because x2 never falls when the bias is present from the ramp |
| a second detector device on lag in series with M20, with the PMOS across R7 and M14 0.3/1 um | 1.194 V | 1.277 V | bias stop 1.314 V at ss and 125 C |
| no R7, M17 to M19 eight times M6, R4 to R6 4.7 kOhm | 1.173 V | 1.126 V | ts 0.265 V alone at 66 uA at ss and 125 C |
| same with R4 to R6 5.5 kOhm (the cell) | 1.198 V | 1.156 V | kept |

The attempt with R8 54 kOhm and R7 76 kOhm met every startup figure of section 5 at every corner, with 1.201, 1.164 and 1.261 V. In bench divider at slow (`signoff sim signoff/loft.toml divider --corner slow`, schematic) its chain saw no ck2 edge until 24.4 ns, against 7.9 ns with the cell of before in the same bench. The sinks then follow ibias through R7 (about 14 ns) when the bias is present from the supply ramp, and the chain's first part missed ratios 16, 22 and 23 (count_errors 3, roundtrip_margin_ps -51.6, against 0 errors and 0 ps with the cell of before).

## 5. Bench startup at both ends of the temperature range

The rows startup_lv_gate_max_v and startup_filter_hold_mv now run at -40 and 125 C at every corner. The deck sets no temperature of its own, and the post script takes the run's temperature from SIGNOFF_TEMP only to name it beside the worst device. With the cell of before and with the attempts of section 4, the joint supply ramp at tt and -40 C stopped with "timestep too small" in the replica follower Q3 where the bias starts (5.6 us under trapezoidal integration, 5.75 us under Gear). Damped trapezoidal steps (xmu=0.4) then stopped the vdd33-first ramp at 2.87 us, and with a 10 GOhm shunt they stopped the joint ramp at fast and -40 C at 4.88 us. Gear integration with a 10 GOhm shunt on every node ran every case in scratch decks at tt, slow and fast at -40 C, so the deck uses it. bias_en now rises 1 us after the supplies instead of 2 us, and every case ends 1.2 us after its last bias_en edge.

The following table gives the CPU time (user and system) of `signoff sim signoff/loft.toml startup --corner C` under `/usr/bin/time -v`, while other simulations shared the 8 cores (load average 1 to 13). The run of before covers 27 C only.

| Run | Cell and deck | tt | slow | fast |
|---|---|---|---|---|
| before | clamp on ts, trapezoidal, 27 C, 43.5 us of cases | 215 s | not run | not run |
| after | this cell, Gear, -40 and 125 C, 40.4 us of cases | 450 s | 432 s | 580 s |
