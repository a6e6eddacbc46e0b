LOFT divider chain: ratios 24 to 31 at 1.1 times the ring top
* ---------------------------------------------------------------------------
* divider_high.sp: divider chain at its ring top, ratios 24 to 31
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp
.include $ROOT/benches/ring_top.sp
.option klu
.param p3_level=1

.control
set periods = 287
.endc

.include $ROOT/benches/divider_chain.sp
.end
