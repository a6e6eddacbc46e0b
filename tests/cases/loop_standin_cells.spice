* ---------------------------------------------------------------------------
* loop_standin_cells.spice: bias inputs of the cells fed by the core
* ---------------------------------------------------------------------------

.subckt outbuf inp inn out out_n ibias vdd33 vdd vss
XMN6 ibias ibias vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends outbuf

.subckt ring_ctrl vctrl ibias itune2 itune1 itune0 ifix2 ifix1 ifix0 vdd33 vss
XM1 ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=2 m=1
XM2 pbias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends ring_ctrl

.subckt cml_buf inp inn outp outn ibias vdd33 vss
XM1 ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XM2 tail ibias vss vss sg13_hv_nmos w=16u l=1u ng=8 m=1
.ends cml_buf

.subckt cml_div23 ckp ckn modp modn p0p p0n outp outn modoutp modoutn ibias vdd33 vss
XM0 ibias ibias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=1
XMK0 kp ibias vss vss sg13_hv_nmos w=20u l=0.5u ng=4 m=1
.ends cml_div23

.subckt ls_down inp inn out ibias vdd33 vdd vss
XM6 ibias ibias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=1
XM5 ts ibias vss vss sg13_hv_nmos w=30u l=0.5u ng=6 m=1
.ends ls_down

.subckt ls_up in outp outn ibias vdd33 vdd vss
XM4 ibias ibias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=1
XM3 tail ibias vss vss sg13_hv_nmos w=20u l=0.5u ng=4 m=1
.ends ls_up
