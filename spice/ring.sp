* ---------------------------------------------------------------------------
* ring.sp: three-stage CML ring with bands, control and buffers
* ---------------------------------------------------------------------------

.subckt ring vctrl b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ckp ckn obp obn vdd33 vss

* ---------------------------------------------------------------------------
* Stages
* ---------------------------------------------------------------------------
* The last stage feeds the first with its outputs swapped, which gives the
* odd inversion that the ring needs.
xstage1 s3n s3p s1p s1n itune0 ifix0 vdd33 vss ring_stage
xstage2 s1p s1n s2p s2n itune1 ifix1 vdd33 vss ring_stage
xstage3 s2p s2n s3p s3n itune2 ifix2 vdd33 vss ring_stage

* ---------------------------------------------------------------------------
* Tuning
* ---------------------------------------------------------------------------
xctrl vctrl ib_ring itune2 itune1 itune0 ifix2 ifix1 ifix0 vdd33 vss ring_ctrl

* ---------------------------------------------------------------------------
* Band banks, one on every output
* ---------------------------------------------------------------------------
xband1p s1p b3 b2 b1 b0 vss ring_band
xband1n s1n b3 b2 b1 b0 vss ring_band
xband2p s2p b3 b2 b1 b0 vss ring_band
xband2n s2n b3 b2 b1 b0 vss ring_band
xband3p s3p b3 b2 b1 b0 vss ring_band
xband3n s3n b3 b2 b1 b0 vss ring_band

* ---------------------------------------------------------------------------
* Buffers
* ---------------------------------------------------------------------------
* Stage 3 drives a dummy buffer whose outputs go nowhere, so that every
* stage output carries the same load.
xbufdiv s1p s1n ckp ckn ib_buf vdd33 vss cml_buf
xbufout s2p s2n obp obn ib_obuf vdd33 vss cml_buf
xbufdum s3p s3n dump dumn ib_dum vdd33 vss cml_buf

.ends ring
