# outbuf stopped toggling at 4.6 GHz

The first outbuf used 2 um / 1 um inverters in both amplifying stages. At 3.0 GHz it gave full swing and 51 % duty, but at 4.6 GHz (the top of the ring during a band search) the second stage reached only 0.5 V of swing. The weak cross-coupled pair then held its state and the output sat at ground, so the stuck-low check of the gate testbench could not run.

The first stage was widened to 6 um / 3 um, the second stage to 4 um / 2 um and the output driver to 6 um / 3 um, with the same P/N ratio in every stage so that the trip points still match. The buffer now swings rail to rail at 4.6 GHz with 50 % duty, and at 3.0 GHz the duty cycle is 50.0 %.
