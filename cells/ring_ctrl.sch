v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring_ctrl.sch: vctrl to steering currents, clamped
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -400 0 0 {name=p_vctrl lab=vctrl}
C {devices/ipin.sym} -560 -370 0 0 {name=p_ibias lab=ibias}
C {devices/opin.sym} -560 -340 0 0 {name=p_itune2 lab=itune2}
C {devices/opin.sym} -560 -310 0 0 {name=p_itune1 lab=itune1}
C {devices/opin.sym} -560 -280 0 0 {name=p_itune0 lab=itune0}
C {devices/opin.sym} -560 -250 0 0 {name=p_ifix2 lab=ifix2}
C {devices/opin.sym} -560 -220 0 0 {name=p_ifix1 lab=ifix1}
C {devices/opin.sym} -560 -190 0 0 {name=p_ifix0 lab=ifix0}
C {devices/iopin.sym} -560 -160 0 0 {name=p_vdd33 lab=vdd33}
C {devices/iopin.sym} -560 -130 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -360 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 -390 0 0 {name=l_M1_D sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -220 -360 0 1 {name=l_M1_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -360 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {bias input, 50 uA} -140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -360 0 0 {name=M2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 -390 0 0 {name=l_M2_D sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l_M2_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l_M2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {feeds the pmos reference} 180 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -360 0 0 {name=M3
l=1u
w=20u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l_M3_D sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l_M3_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 460 -390 0 0 {name=l_M3_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l_M3_B sig_type=std_logic lab=vdd33}
T {pmos reference, 50 uA} 500 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 760 -360 0 0 {name=R1
w=0.5e-6
l=158e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 760 -390 0 0 {name=l_R1_P sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l_R1_M sig_type=std_logic lab=source}
T {sets the gain, vdd33 referred} 820 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -360 0 0 {name=M4
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l_M4_D sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l_M4_G sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=l_M4_S sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l_M4_B sig_type=std_logic lab=source}
T {converter, own well for linearity} 1140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -360 0 0 {name=M5
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l_M5_D sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1380 -360 0 1 {name=l_M5_G sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l_M5_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
T {converter current} 1460 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=M6
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l_M6_D sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} -220 -100 0 1 {name=l_M6_G sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l_M6_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l_M6_B sig_type=std_logic lab=vss}
T {copy of converter current} -140 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -100 0 0 {name=M7
l=1u
w=20u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l_M7_D sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l_M7_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l_M7_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l_M7_B sig_type=std_logic lab=vdd33}
T {clamp level, 50 uA} 180 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -100 0 0 {name=M8
l=1u
w=10u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l_M8_D sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l_M8_G sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l_M8_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l_M8_B sig_type=std_logic lab=vss}
T {takes the clamp excess} 500 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -100 0 0 {name=M9
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l_M9_D sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l_M9_G sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l_M9_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l_M9_B sig_type=std_logic lab=vss}
T {excess / 5} 820 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -100 0 0 {name=M10
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l_M10_D sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l_M10_G sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l_M10_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l_M10_B sig_type=std_logic lab=vdd33}
T {excess in pmos form} 1140 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M11
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l_M11_D sig_type=std_logic lab=itune2}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l_M11_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l_M11_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l_M11_B sig_type=std_logic lab=vdd33}
T {clamp level / 5} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 160 0 0 {name=M12
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 0 {name=l_M12_D sig_type=std_logic lab=itune2}
C {devices/lab_pin.sym} -220 160 0 1 {name=l_M12_G sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} -180 190 0 0 {name=l_M12_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 160 0 0 {name=l_M12_B sig_type=std_logic lab=vss}
T {less the excess} -140 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 160 0 0 {name=M13
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 190 0 0 {name=l_M13_D sig_type=std_logic lab=ifix2}
C {devices/lab_pin.sym} 100 160 0 1 {name=l_M13_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 130 0 0 {name=l_M13_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 140 160 0 0 {name=l_M13_B sig_type=std_logic lab=vdd33}
T {40 uA fixed part} 180 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 160 0 0 {name=M14
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 190 0 0 {name=l_M14_D sig_type=std_logic lab=ifix2}
C {devices/lab_pin.sym} 420 160 0 1 {name=l_M14_G sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 460 130 0 0 {name=l_M14_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 460 160 0 0 {name=l_M14_B sig_type=std_logic lab=vdd33}
T {plus the excess} 500 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 160 0 0 {name=M15
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 190 0 0 {name=l_M15_D sig_type=std_logic lab=itune1}
C {devices/lab_pin.sym} 740 160 0 1 {name=l_M15_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 780 130 0 0 {name=l_M15_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 780 160 0 0 {name=l_M15_B sig_type=std_logic lab=vdd33}
T {clamp level / 5} 820 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 160 0 0 {name=M16
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l_M16_D sig_type=std_logic lab=itune1}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l_M16_G sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l_M16_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l_M16_B sig_type=std_logic lab=vss}
T {less the excess} 1140 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=M17
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l_M17_D sig_type=std_logic lab=ifix1}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l_M17_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l_M17_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l_M17_B sig_type=std_logic lab=vdd33}
T {40 uA fixed part} 1460 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 420 0 0 {name=M18
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 450 0 0 {name=l_M18_D sig_type=std_logic lab=ifix1}
C {devices/lab_pin.sym} -220 420 0 1 {name=l_M18_G sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} -180 390 0 0 {name=l_M18_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -180 420 0 0 {name=l_M18_B sig_type=std_logic lab=vdd33}
T {plus the excess} -140 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 420 0 0 {name=M19
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 450 0 0 {name=l_M19_D sig_type=std_logic lab=itune0}
C {devices/lab_pin.sym} 100 420 0 1 {name=l_M19_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 390 0 0 {name=l_M19_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 140 420 0 0 {name=l_M19_B sig_type=std_logic lab=vdd33}
T {clamp level / 5} 180 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 420 0 0 {name=M20
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 390 0 0 {name=l_M20_D sig_type=std_logic lab=itune0}
C {devices/lab_pin.sym} 420 420 0 1 {name=l_M20_G sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 460 450 0 0 {name=l_M20_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 420 0 0 {name=l_M20_B sig_type=std_logic lab=vss}
T {less the excess} 500 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 420 0 0 {name=M21
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l_M21_D sig_type=std_logic lab=ifix0}
C {devices/lab_pin.sym} 740 420 0 1 {name=l_M21_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 780 390 0 0 {name=l_M21_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 780 420 0 0 {name=l_M21_B sig_type=std_logic lab=vdd33}
T {40 uA fixed part} 820 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 420 0 0 {name=M22
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l_M22_D sig_type=std_logic lab=ifix0}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l_M22_G sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l_M22_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l_M22_B sig_type=std_logic lab=vdd33}
T {plus the excess} 1140 460 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 420 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 390 0 0 {name=l_Cw1_p sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l_Cw1_m sig_type=std_logic lab=vss}
T {wire estimate} 1460 460 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 680 0 0 {name=Cw2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 650 0 0 {name=l_Cw2_p sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -200 710 0 0 {name=l_Cw2_m sig_type=std_logic lab=vss}
T {wire estimate} -140 720 0 0 0.25 0.25 {}
C {devices/capa.sym} 120 680 0 0 {name=Cw3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 650 0 0 {name=l_Cw3_p sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 120 710 0 0 {name=l_Cw3_m sig_type=std_logic lab=vss}
T {wire estimate} 180 720 0 0 0.25 0.25 {}
C {devices/capa.sym} 440 680 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 650 0 0 {name=l_Cw4_p sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 440 710 0 0 {name=l_Cw4_m sig_type=std_logic lab=vss}
T {wire estimate} 500 720 0 0 0.25 0.25 {}
C {devices/capa.sym} 760 680 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 650 0 0 {name=l_Cw5_p sig_type=std_logic lab=excess}
C {devices/lab_pin.sym} 760 710 0 0 {name=l_Cw5_m sig_type=std_logic lab=vss}
T {wire estimate} 820 720 0 0 0.25 0.25 {}
