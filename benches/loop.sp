* loop.sp: roster deck of the closed-loop bench
* ---------------------------------------------------------------------------
* loop.sp: roster deck of the closed-loop bench
* ---------------------------------------------------------------------------
* The runs are written by loop_post.py. This deck only places the top and the
* kit cells that those runs use, so that the run's netlist holds all of them.
* The top's supplies are held at 0 V for its one analysis, an operating point,
* and only the kit buffer runs from the corner's vdd. With the supplies up, the
* top has no free operating point, and a uic transient fails at its first time
* point in cml_div23 at the slow corner.
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/loft_top.sp
vsup33  vdd33  0 0
vsup    vdd    0 0
vkit    vddkit 0 {vdd}
xroster vddkit roster vddkit 0 sg13g2_buf_1
xtop    roster div_clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_out vdd33 vdd 0 loft_top
.control
op
.endc
.end
