model_unit: static pump current at two codes
* ---------------------------------------------------------------------------
* model_unit.sp: UP current into the held output at two pump codes
* ---------------------------------------------------------------------------
.param codea = 16
.param codeb = 48
.param vhold = 1.551

* ---------------------------------------------------------------------------
* Supplies and bias, one bias block for each pump
* ---------------------------------------------------------------------------
vsup33  vdd33  0  {vdd33}
vsup    vdd    0  {vdd}
xbiasa  vdd33 ra1 ra2 ra3 ra4 ra5 ra6 ra7 ra8 ib_cpa ra9 vdd33 0 bias
xbiasb  vdd33 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 ib_cpb rb9 vdd33 0 bias
xla1 ra1 ra1 0 0 sg13_hv_nmos w=4u l=1u ng=1
xla2 ra2 ra2 0 0 sg13_hv_nmos w=4u l=1u ng=1
xla3 ra3 ra3 0 0 sg13_hv_nmos w=4u l=1u ng=1
xla4 ra4 ra4 0 0 sg13_hv_nmos w=4u l=1u ng=1
xla5 ra5 ra5 0 0 sg13_hv_nmos w=4u l=1u ng=1
xla6 ra6 ra6 0 0 sg13_hv_nmos w=4u l=1u ng=1
xla7 ra7 ra7 0 0 sg13_hv_nmos w=4u l=1u ng=1
xla8 ra8 ra8 0 0 sg13_hv_nmos w=4u l=1u ng=1
xla9 ra9 ra9 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb1 rb1 rb1 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb2 rb2 rb2 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb3 rb3 rb3 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb4 rb4 rb4 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb5 rb5 rb5 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb6 rb6 rb6 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb7 rb7 rb7 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb8 rb8 rb8 0 0 sg13_hv_nmos w=4u l=1u ng=1
xlb9 rb9 rb9 0 0 sg13_hv_nmos w=4u l=1u ng=1

* ---------------------------------------------------------------------------
* Codes through ls_static, UP held on and DN off by kit buffers
* ---------------------------------------------------------------------------
.subckt code_bits code5 code4 code3 code2 code1 code0 vdd33 vdd vss code=0
vb5  b5  vss  {vdd*floor(code/32)}
vb4  b4  vss  {vdd*(floor(code/16)-2*floor(code/32))}
vb3  b3  vss  {vdd*(floor(code/8)-2*floor(code/16))}
vb2  b2  vss  {vdd*(floor(code/4)-2*floor(code/8))}
vb1  b1  vss  {vdd*(floor(code/2)-2*floor(code/4))}
vb0  b0  vss  {vdd*(code-2*floor(code/2))}
xl5  b5   code5  nc5  vdd33 vdd vss  ls_static
xl4  b4   code4  nc4  vdd33 vdd vss  ls_static
xl3  b3   code3  nc3  vdd33 vdd vss  ls_static
xl2  b2   code2  nc2  vdd33 vdd vss  ls_static
xl1  b1   code1  nc1  vdd33 vdd vss  ls_static
xl0  b0   code0  nc0  vdd33 vdd vss  ls_static
.ends code_bits

xca  a5 a4 a3 a2 a1 a0 vdd33 vdd 0 code_bits code={codea}
xcb  c5 c4 c3 c2 c1 c0 vdd33 vdd 0 code_bits code={codeb}
xle  vdd  en  nce  vdd33 vdd 0  ls_static
xbup up  vdd  vdd 0  sg13g2_buf_1
xbdn dn  0    vdd 0  sg13g2_buf_1

vholda  cpouta  0  {vhold}
vholdb  cpoutb  0  {vhold}
xpa  up dn en a5 a4 a3 a2 a1 a0 cpouta ib_cpa vdd33 vdd 0  cp
xpb  up dn en c5 c4 c3 c2 c1 c0 cpoutb ib_cpb vdd33 vdd 0  cp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pumpa = i(vholda)
let pumpb = i(vholdb)
wrdata unit.txt pumpa pumpb
.endc
.end
