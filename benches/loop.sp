* loop.sp: roster deck of the closed-loop bench
* ---------------------------------------------------------------------------
* loop.sp: roster deck of the closed-loop bench
* ---------------------------------------------------------------------------
* The runs are written by loop_post.py. This deck only places the top and the
* kit cells that those runs use, so that the run's netlist holds all of them.
* Its one analysis is two femtoseconds of transient with no operating point.
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/loft_top.sp
vsup33  vdd33  0 {vdd33}
vsup    vdd    0 {vdd}
xroster vdd roster vdd 0 sg13g2_buf_1
xtop    roster div_clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_out vdd33 vdd 0 loft_top
.control
tran 1f 2f uic
.endc
.end
