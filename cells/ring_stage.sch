v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring_stage.sch: CML delay stage with steered hysteresis
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -400 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -560 -370 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -560 -340 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -560 -310 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -560 -280 0 0 {name=p_itune lab=itune}
C {devices/ipin.sym} -560 -250 0 0 {name=p_ifix lab=ifix}
C {devices/iopin.sym} -560 -220 0 0 {name=p_vdd33 lab=vdd33}
C {devices/iopin.sym} -560 -190 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} -200 -360 0 0 {name=R1
w=2e-6
l=1.98e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 -390 0 0 {name=l_R1_P sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l_R1_M sig_type=std_logic lab=outp}
T {291 ohm: 300 mV at 1.03 mA} -140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 120 -360 0 0 {name=R2
w=2e-6
l=1.98e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l_R2_P sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l_R2_M sig_type=std_logic lab=outn}
T {matches R1} 180 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 440 -360 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 460 -390 0 0 {name=l_Q1_C sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l_Q1_B sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l_Q1_E sig_type=std_logic lab=ein}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l_Q1_S sig_type=std_logic lab=vss}
T {input pair, Nx=1 near peak fT} 500 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 760 -360 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 780 -390 0 0 {name=l_Q2_C sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l_Q2_B sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l_Q2_E sig_type=std_logic lab=ein}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l_Q2_S sig_type=std_logic lab=vss}
T {input pair} 820 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1080 -360 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=l_Q3_C sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l_Q3_B sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l_Q3_E sig_type=std_logic lab=ecc}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l_Q3_S sig_type=std_logic lab=vss}
T {cross pair, sets hysteresis} 1140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1400 -360 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l_Q4_C sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 -360 0 1 {name=l_Q4_B sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l_Q4_E sig_type=std_logic lab=ecc}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l_Q4_S sig_type=std_logic lab=vss}
T {cross pair} 1460 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l_M1_D sig_type=std_logic lab=ifix}
C {devices/lab_pin.sym} -220 -100 0 1 {name=l_M1_G sig_type=std_logic lab=ifix}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {mirror input, 2x min L for flicker} -140 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -100 0 0 {name=M2
l=1u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l_M2_D sig_type=std_logic lab=ein}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l_M2_G sig_type=std_logic lab=ifix}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l_M2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {input tail, 20 x ifix} 180 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -100 0 0 {name=M3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l_M3_D sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l_M3_G sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l_M3_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l_M3_B sig_type=std_logic lab=vss}
T {mirror input, matches M1} 500 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -100 0 0 {name=M4
l=1u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l_M4_D sig_type=std_logic lab=ecc}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l_M4_G sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l_M4_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {cross tail, 20 x itune} 820 -60 0 0 0.25 0.25 {}
C {devices/capa.sym} 1080 -100 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l_Cw1_p sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l_Cw1_m sig_type=std_logic lab=vss}
T {wire estimate} 1140 -60 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 -100 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l_Cw2_p sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l_Cw2_m sig_type=std_logic lab=vss}
T {wire estimate} 1460 -60 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 160 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 130 0 0 {name=l_Cw3_p sig_type=std_logic lab=ein}
C {devices/lab_pin.sym} -200 190 0 0 {name=l_Cw3_m sig_type=std_logic lab=vss}
T {wire estimate} -140 200 0 0 0.25 0.25 {}
C {devices/capa.sym} 120 160 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 130 0 0 {name=l_Cw4_p sig_type=std_logic lab=ecc}
C {devices/lab_pin.sym} 120 190 0 0 {name=l_Cw4_m sig_type=std_logic lab=vss}
T {wire estimate} 180 200 0 0 0.25 0.25 {}
