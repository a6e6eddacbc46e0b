* loop.sp: kit cells for the closed-loop runs of loop_post.py
* ---------------------------------------------------------------------------
* loop.sp: roster deck of the closed-loop bench
* ---------------------------------------------------------------------------
* The runs are written by the post script. This deck only places the kit
* cells that those runs use, so that they are part of the run's netlist.
vsup   vdd    0 {vdd}
xroster vdd roster vdd 0 sg13g2_buf_1
.control
op
.endc
.end
