LOFT divider chain: ratios 16 to 23 at 1.1 times the ring top
* ---------------------------------------------------------------------------
* divider.sp: divider chain at its ring top, ratios 16 to 23
* ---------------------------------------------------------------------------
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp
.include $ROOT/benches/ring_top.sp
.option klu
.param p3_level=0

* ---------------------------------------------------------------------------
* ls_down alone at the ends of the bias range, inputs held apart
* ---------------------------------------------------------------------------
* The pair runs beside the ring from the operating point, so its tails have
* settled when the ring is read.
.if (ring_run == 1)
Vlsd     vdd    0  {vdd}
Vlsd33   vdd33  0  {vdd33}
Ilslo    vdd33  ib_lslo  43u
Ilshi    vdd33  ib_lshi  66u
Rlsp     vdd33  lsp  1k
Vlsn     vdd33  lsn  0.3
xlslo    lsp lsn lslo_out ib_lslo vdd33 vdd 0 ls_down
xlshi    lsp lsn lshi_out ib_lshi vdd33 vdd 0 ls_down
.endif

.control
set periods = 207
meas tran tail_low find v(xlslo.ts) at=10n
meas tran tail_high find v(xlshi.ts) at=10n
set tail_low = "$&tail_low"
set tail_high = "$&tail_high"
.endc

.include $ROOT/benches/divider_chain.sp

.control

* ---------------------------------------------------------------------------
* ls_down tail
* ---------------------------------------------------------------------------
let tail_v = $tail_chain
if $tail_low < tail_v
  let tail_v = $tail_low
end
if $tail_high < tail_v
  let tail_v = $tail_high
end
echo "ls_down_tail_low_bias_v = $tail_low"
echo "ls_down_tail_high_bias_v = $tail_high"
echo "ls_down_tail_v = $&tail_v"
.endc
.end
