v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring_band.sch: binary switched capacitor band bank
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -400 0 0 {name=p_node lab=node}
C {devices/ipin.sym} -560 -370 0 0 {name=p_b3 lab=b3}
C {devices/ipin.sym} -560 -340 0 0 {name=p_b2 lab=b2}
C {devices/ipin.sym} -560 -310 0 0 {name=p_b1 lab=b1}
C {devices/ipin.sym} -560 -280 0 0 {name=p_b0 lab=b0}
C {devices/iopin.sym} -560 -250 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 -360 0 0 {name=C0
model=cap_cmim
w=9.2e-6
l=9.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -200 -390 0 0 {name=l_C0_c0 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l_C0_c1 sig_type=std_logic lab=vss}
T {fixed load, 127 fF, sets the top band} -140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 120 -360 0 0 {name=C1
model=cap_cmim
w=1.15e-05
l=1.15e-05
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l_C1_c0 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l_C1_c1 sig_type=std_logic lab=n3}
T {8 x unit} 180 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -360 0 0 {name=M1
l=0.45u
w=32u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -390 0 0 {name=l_M1_D sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l_M1_G sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {Ron C scaled with the bit, wide enough for ss at 125 C} 500 -320 0 0 0.25 0.25 {}
C {devices/capa.sym} 760 -360 0 0 {name=Cw1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 -390 0 0 {name=l_Cw1_p sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l_Cw1_m sig_type=std_logic lab=vss}
T {wire estimate} 820 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -360 0 0 {name=C2
model=cap_cmim
w=8.1e-06
l=8.1e-06
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -390 0 0 {name=l_C2_c0 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l_C2_c1 sig_type=std_logic lab=n2}
T {4 x unit} 1140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -360 0 0 {name=M2
l=0.45u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l_M2_D sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1380 -360 0 1 {name=l_M2_G sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l_M2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {Ron C scaled with the bit, wide enough for ss at 125 C} 1460 -320 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 -100 0 0 {name=Cw2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l_Cw2_p sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l_Cw2_m sig_type=std_logic lab=vss}
T {wire estimate} -140 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=C3
model=cap_cmim
w=5.73e-06
l=5.73e-06
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l_C3_c0 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l_C3_c1 sig_type=std_logic lab=n1}
T {2 x unit} 180 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -100 0 0 {name=M3
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l_M3_D sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l_M3_G sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l_M3_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l_M3_B sig_type=std_logic lab=vss}
T {Ron C scaled with the bit, wide enough for ss at 125 C} 500 -60 0 0 0.25 0.25 {}
C {devices/capa.sym} 760 -100 0 0 {name=Cw3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l_Cw3_p sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 760 -70 0 0 {name=l_Cw3_m sig_type=std_logic lab=vss}
T {wire estimate} 820 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -100 0 0 {name=C4
model=cap_cmim
w=4.05e-06
l=4.05e-06
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l_C4_c0 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l_C4_c1 sig_type=std_logic lab=n0}
T {1 x unit} 1140 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=M4
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l_M4_D sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l_M4_G sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l_M4_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {Ron C scaled with the bit, wide enough for ss at 125 C} 1460 -60 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 160 0 0 {name=Cw4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 130 0 0 {name=l_Cw4_p sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -200 190 0 0 {name=l_Cw4_m sig_type=std_logic lab=vss}
T {wire estimate} -140 200 0 0 0.25 0.25 {}
T {off-state bleeds} -200 300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -200 400 0 0 {name=R1
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 370 0 0 {name=l_R1_P sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -200 430 0 0 {name=l_R1_M sig_type=std_logic lab=vss}
T {50 kOhm, defines the node when off} -140 440 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 120 400 0 0 {name=R2
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 120 370 0 0 {name=l_R2_P sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 120 430 0 0 {name=l_R2_M sig_type=std_logic lab=vss}
T {same as R1} 180 440 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 440 400 0 0 {name=R3
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 440 370 0 0 {name=l_R3_P sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 430 0 0 {name=l_R3_M sig_type=std_logic lab=vss}
T {same as R1} 500 440 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 760 400 0 0 {name=R4
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 760 370 0 0 {name=l_R4_P sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 760 430 0 0 {name=l_R4_M sig_type=std_logic lab=vss}
T {same as R1} 820 440 0 0 0.25 0.25 {}
