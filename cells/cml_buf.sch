v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml_buf.sch: CML buffer between ring and its loads
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -400 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -560 -370 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -560 -340 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -560 -310 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -560 -280 0 0 {name=p_ibias lab=ibias}
C {devices/iopin.sym} -560 -250 0 0 {name=p_vdd33 lab=vdd33}
C {devices/iopin.sym} -560 -220 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} -200 -360 0 0 {name=R1
w=1e-6
l=2.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 -390 0 0 {name=l_R1_P sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l_R1_M sig_type=std_logic lab=outp}
T {742 ohm: 300 mV at 0.4 mA} -140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 120 -360 0 0 {name=R2
w=1e-6
l=2.6e-6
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
C {devices/lab_pin.sym} 460 -330 0 0 {name=l_Q1_E sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l_Q1_S sig_type=std_logic lab=vss}
T {small input load on the ring} 500 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 760 -360 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 780 -390 0 0 {name=l_Q2_C sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l_Q2_B sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l_Q2_E sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l_Q2_S sig_type=std_logic lab=vss}
T {matches Q1} 820 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -360 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=l_M1_D sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l_M1_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {bias input, 50 uA} 1140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -360 0 0 {name=M2
l=1u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l_M2_D sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1380 -360 0 1 {name=l_M2_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l_M2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {8 x ibias} 1460 -320 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 -100 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l_Cw1_p sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l_Cw1_m sig_type=std_logic lab=vss}
T {wire estimate} -140 -60 0 0 0.25 0.25 {}
