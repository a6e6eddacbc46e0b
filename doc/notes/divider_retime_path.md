# Divider: late retimed modulus in cell 1

## 1. Failure

The first cml_div23 retimed the returned modulus in a full flip-flop clocked by its own output, and the ring flip-flops for modout and swallow read the slave of that flip-flop. The slave only moves after out1 rises, and its output then passes a 60 uA latch and two follower stages before it reaches the gate input of the ring latches. At 4.6 GHz this arrived about 160 ps after out1 rose, later than the ring edge that ends the high phase of out1. Cell 1 never produced a swallow pulse, and the chain counted 22 at ratio 23.

## 2. Fix

The slaves were removed. The ring latches now read the master latches of the retiming stage, which are opaque while out1 is high, so they hold the modulus sampled on the rising edge of out1 exactly when the ring edge reads them. The timing window of the returned modulus is unchanged (two ring periods less setup), and two latches and their current are saved. The behavioural chain model reads the same way and still counts exactly at every ratio and start state.
