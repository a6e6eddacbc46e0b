v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring_ctrl.sch: ground-referred steering with compensated reference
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
T {references} -200 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -360 0 0 {name=M1
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 -390 0 0 {name=l_M1_D sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -220 -360 0 1 {name=l_M1_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -360 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {bias input, 50 uA from ib_ring} -140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -360 0 0 {name=M2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 -390 0 0 {name=l_M2_D sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l_M2_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l_M2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {half of ibias} 180 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -360 0 0 {name=M3
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l_M3_D sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l_M3_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 460 -390 0 0 {name=l_M3_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l_M3_B sig_type=std_logic lab=vdd33}
T {beta-multiplier share, rises with T} 500 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -360 0 0 {name=M4
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l_M4_D sig_type=std_logic lab=vbe_collector}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l_M4_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 780 -390 0 0 {name=l_M4_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l_M4_B sig_type=std_logic lab=vdd33}
T {5 uA into Q1} 820 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2v_5t.sym} 1080 -360 0 0 {name=Q1
model=npn13G2v_5t
spiceprefix=X
Nx=1
El=1.15}
C {devices/lab_pin.sym} 1100 -410 0 0 {name=l_Q1_C sig_type=std_logic lab=vbe_collector}
C {devices/lab_pin.sym} 1040 -360 0 1 {name=l_Q1_B sig_type=std_logic lab=vbe_base}
C {devices/lab_pin.sym} 1100 -310 0 0 {name=l_Q1_E sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 -310 0 0 {name=l_Q1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -360 0 0 {name=l_Q1_T sig_type=std_logic lab=vss}
T {sets VBE across R1; npn13G2v for its 2.2 V vce_max at VCE up to 2.07 V,
El 1.15 um keeps the VBE law; thermal node to vss: about 10 uW in Q1,
and with it free model_divider.sp found no operating point at fast} 1180 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -360 0 0 {name=M5
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l_M5_D sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 1380 -360 0 1 {name=l_M5_G sig_type=std_logic lab=vbe_collector}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l_M5_S sig_type=std_logic lab=vbe_base}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
T {follower closes the VBE loop} 1460 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=R1
w=0.5e-6
l=60.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l_R1_P sig_type=std_logic lab=vbe_base}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l_R1_M sig_type=std_logic lab=vss}
T {about 32 kOhm, VBE/R near 22 uA, 1.3 % short for Q1's lower VBE} -140 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -100 0 0 {name=M6
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l_M6_D sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l_M6_G sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l_M6_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l_M6_B sig_type=std_logic lab=vdd33}
T {VBE/R share, falls with T} 180 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -100 0 0 {name=M7
l=2u
w=3.44u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l_M7_D sig_type=std_logic lab=mix}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l_M7_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l_M7_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l_M7_B sig_type=std_logic lab=vdd33}
T {4.3 uA of pbias into mix} 500 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -100 0 0 {name=M8
l=2u
w=4.56u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l_M8_D sig_type=std_logic lab=mix}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l_M8_G sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l_M8_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l_M8_B sig_type=std_logic lab=vdd33}
T {5.7 uA of VBE/R into mix} 820 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -100 0 0 {name=M9
l=2u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l_M9_D sig_type=std_logic lab=mix}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l_M9_G sig_type=std_logic lab=mix}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l_M9_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l_M9_B sig_type=std_logic lab=vss}
T {mix reference, 10 uA, wide for low overdrive} 1140 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=M10
l=2u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l_M10_D sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l_M10_G sig_type=std_logic lab=mix}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l_M10_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l_M10_B sig_type=std_logic lab=vss}
T {mix in pmos form} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 160 0 0 {name=M11
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 190 0 0 {name=l_M11_D sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} -220 160 0 1 {name=l_M11_G sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} -180 130 0 0 {name=l_M11_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -180 160 0 0 {name=l_M11_B sig_type=std_logic lab=vdd33}
T {mix in pmos form} -140 200 0 0 0.25 0.25 {}
T {ground-referred converter} -200 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 420 0 0 {name=M12
l=1u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 390 0 0 {name=l_M12_D sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -220 420 0 1 {name=l_M12_G sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -180 450 0 0 {name=l_M12_S sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} -180 420 0 0 {name=l_M12_B sig_type=std_logic lab=vss}
T {follower from ground, wide so M13 stays saturated at 0.8 V} -140 460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 120 420 0 0 {name=R2
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 120 390 0 0 {name=l_R2_P sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 120 450 0 0 {name=l_R2_M sig_type=std_logic lab=vss}
T {about 78 kOhm, sets the gain} 180 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 420 0 0 {name=M13
l=2u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 390 0 0 {name=l_M13_D sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 420 420 0 1 {name=l_M13_G sig_type=std_logic lab=mix}
C {devices/lab_pin.sym} 460 450 0 0 {name=l_M13_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 420 0 0 {name=l_M13_B sig_type=std_logic lab=vss}
T {5 uA keeps the follower on} 500 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 420 0 0 {name=M14
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l_M14_D sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 740 420 0 1 {name=l_M14_G sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 780 390 0 0 {name=l_M14_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 780 420 0 0 {name=l_M14_B sig_type=std_logic lab=vdd33}
T {sense current} 820 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 420 0 0 {name=M15
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l_M15_D sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l_M15_G sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l_M15_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l_M15_B sig_type=std_logic lab=vdd33}
T {copy into steer} 1140 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 420 0 0 {name=M16
l=2u
w=86.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l_M16_D sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l_M16_G sig_type=std_logic lab=mix}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l_M16_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l_M16_B sig_type=std_logic lab=vss}
T {27 uA reference, from mix} 1460 460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1720 420 0 0 {name=C1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l_C1_P sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l_C1_M sig_type=std_logic lab=vss}
T {about 150 fF across R2, zero near 14 MHz that
cancels the lag of the mirror and tail nodes} 1780 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 680 0 0 {name=M17
l=2u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 710 0 0 {name=l_M17_D sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} -220 680 0 1 {name=l_M17_G sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} -180 650 0 0 {name=l_M17_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -180 680 0 0 {name=l_M17_B sig_type=std_logic lab=vdd33}
T {reference less sense, clamps at 0} -140 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 680 0 0 {name=M18
l=2u
w=3.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 710 0 0 {name=l_M18_D sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 100 680 0 1 {name=l_M18_G sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 140 650 0 0 {name=l_M18_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 140 680 0 0 {name=l_M18_B sig_type=std_logic lab=vdd33}
T {steer / 5.8} 180 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 680 0 0 {name=M19
l=2u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 710 0 0 {name=l_M19_D sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 420 680 0 1 {name=l_M19_G sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 460 650 0 0 {name=l_M19_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 460 680 0 0 {name=l_M19_B sig_type=std_logic lab=vdd33}
T {3 uA floor keeps the cross pair on when hot} 500 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 680 0 0 {name=M20
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 650 0 0 {name=l_M20_D sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 740 680 0 1 {name=l_M20_G sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 780 710 0 0 {name=l_M20_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 680 0 0 {name=l_M20_B sig_type=std_logic lab=vss}
T {itune copy for the ifix outputs} 820 720 0 0 0.25 0.25 {}
T {outputs, one set per stage} -200 840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 940 0 0 {name=M21
l=2u
w=3.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 970 0 0 {name=l_M21_D sig_type=std_logic lab=itune0}
C {devices/lab_pin.sym} 100 940 0 1 {name=l_M21_G sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 140 910 0 0 {name=l_M21_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 140 940 0 0 {name=l_M21_B sig_type=std_logic lab=vdd33}
T {steer / 5.8} 180 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 940 0 0 {name=M22
l=2u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 970 0 0 {name=l_M22_D sig_type=std_logic lab=itune0}
C {devices/lab_pin.sym} 420 940 0 1 {name=l_M22_G sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 460 910 0 0 {name=l_M22_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 460 940 0 0 {name=l_M22_B sig_type=std_logic lab=vdd33}
T {floor} 500 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 940 0 0 {name=M23
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 0 {name=l_M23_D sig_type=std_logic lab=ifix0}
C {devices/lab_pin.sym} 740 940 0 1 {name=l_M23_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 780 910 0 0 {name=l_M23_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 780 940 0 0 {name=l_M23_B sig_type=std_logic lab=vdd33}
T {tail share from pbias} 820 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 940 0 0 {name=M24
l=2u
w=24u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l_M24_D sig_type=std_logic lab=ifix0}
C {devices/lab_pin.sym} 1060 940 0 1 {name=l_M24_G sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l_M24_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1100 940 0 0 {name=l_M24_B sig_type=std_logic lab=vdd33}
T {tail share from VBE/R} 1140 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 940 0 0 {name=M25
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l_M25_D sig_type=std_logic lab=ifix0}
C {devices/lab_pin.sym} 1380 940 0 1 {name=l_M25_G sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l_M25_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 940 0 0 {name=l_M25_B sig_type=std_logic lab=vss}
T {less itune, so the sum stays fixed} 1460 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1200 0 0 {name=M26
l=2u
w=3.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 1230 0 0 {name=l_M26_D sig_type=std_logic lab=itune1}
C {devices/lab_pin.sym} -220 1200 0 1 {name=l_M26_G sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} -180 1170 0 0 {name=l_M26_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -180 1200 0 0 {name=l_M26_B sig_type=std_logic lab=vdd33}
T {steer / 5.8} -140 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1200 0 0 {name=M27
l=2u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 1230 0 0 {name=l_M27_D sig_type=std_logic lab=itune1}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l_M27_G sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 140 1170 0 0 {name=l_M27_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l_M27_B sig_type=std_logic lab=vdd33}
T {floor} 180 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1200 0 0 {name=M28
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 1230 0 0 {name=l_M28_D sig_type=std_logic lab=ifix1}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_M28_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 460 1170 0 0 {name=l_M28_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l_M28_B sig_type=std_logic lab=vdd33}
T {tail share from pbias} 500 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1200 0 0 {name=M29
l=2u
w=24u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l_M29_D sig_type=std_logic lab=ifix1}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l_M29_G sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l_M29_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_M29_B sig_type=std_logic lab=vdd33}
T {tail share from VBE/R} 820 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1200 0 0 {name=M30
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l_M30_D sig_type=std_logic lab=ifix1}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l_M30_G sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l_M30_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l_M30_B sig_type=std_logic lab=vss}
T {less itune, so the sum stays fixed} 1140 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1460 0 0 {name=M31
l=2u
w=3.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 1490 0 0 {name=l_M31_D sig_type=std_logic lab=itune2}
C {devices/lab_pin.sym} -220 1460 0 1 {name=l_M31_G sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} -180 1430 0 0 {name=l_M31_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -180 1460 0 0 {name=l_M31_B sig_type=std_logic lab=vdd33}
T {steer / 5.8} -140 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1460 0 0 {name=M32
l=2u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 140 1490 0 0 {name=l_M32_D sig_type=std_logic lab=itune2}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l_M32_G sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 140 1430 0 0 {name=l_M32_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 140 1460 0 0 {name=l_M32_B sig_type=std_logic lab=vdd33}
T {floor} 180 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1460 0 0 {name=M33
l=2u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 1490 0 0 {name=l_M33_D sig_type=std_logic lab=ifix2}
C {devices/lab_pin.sym} 420 1460 0 1 {name=l_M33_G sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 460 1430 0 0 {name=l_M33_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 460 1460 0 0 {name=l_M33_B sig_type=std_logic lab=vdd33}
T {tail share from pbias} 500 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1460 0 0 {name=M34
l=2u
w=24u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 1490 0 0 {name=l_M34_D sig_type=std_logic lab=ifix2}
C {devices/lab_pin.sym} 740 1460 0 1 {name=l_M34_G sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l_M34_S sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l_M34_B sig_type=std_logic lab=vdd33}
T {tail share from VBE/R} 820 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1460 0 0 {name=M35
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l_M35_D sig_type=std_logic lab=ifix2}
C {devices/lab_pin.sym} 1060 1460 0 1 {name=l_M35_G sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 1100 1490 0 0 {name=l_M35_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1460 0 0 {name=l_M35_B sig_type=std_logic lab=vss}
T {less itune, so the sum stays fixed} 1140 1500 0 0 0.25 0.25 {}
T {wire estimates} -200 1620 0 0 0.4 0.4 {}
C {devices/capa.sym} 120 1720 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 1690 0 0 {name=l_Cw1_p sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l_Cw1_m sig_type=std_logic lab=vss}
T {wire estimate} 180 1760 0 0 0.25 0.25 {}
C {devices/capa.sym} 440 1720 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 1690 0 0 {name=l_Cw2_p sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 440 1750 0 0 {name=l_Cw2_m sig_type=std_logic lab=vss}
T {wire estimate} 500 1760 0 0 0.25 0.25 {}
C {devices/capa.sym} 760 1720 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 1690 0 0 {name=l_Cw3_p sig_type=std_logic lab=mix}
C {devices/lab_pin.sym} 760 1750 0 0 {name=l_Cw3_m sig_type=std_logic lab=vss}
T {wire estimate} 820 1760 0 0 0.25 0.25 {}
C {devices/capa.sym} 1080 1720 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 1690 0 0 {name=l_Cw4_p sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 1080 1750 0 0 {name=l_Cw4_m sig_type=std_logic lab=vss}
T {wire estimate} 1140 1760 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 1720 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1690 0 0 {name=l_Cw5_p sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1400 1750 0 0 {name=l_Cw5_m sig_type=std_logic lab=vss}
T {wire estimate} 1460 1760 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 1980 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 1950 0 0 {name=l_Cw6_p sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} -200 2010 0 0 {name=l_Cw6_m sig_type=std_logic lab=vss}
T {wire estimate} -140 2020 0 0 0.25 0.25 {}
C {devices/capa.sym} 120 1980 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 1950 0 0 {name=l_Cw7_p sig_type=std_logic lab=tune}
C {devices/lab_pin.sym} 120 2010 0 0 {name=l_Cw7_m sig_type=std_logic lab=vss}
T {wire estimate} 180 2020 0 0 0.25 0.25 {}
C {devices/capa.sym} 440 1980 0 0 {name=Cw8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 1950 0 0 {name=l_Cw8_p sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 440 2010 0 0 {name=l_Cw8_m sig_type=std_logic lab=vss}
T {wire estimate} 500 2020 0 0 0.25 0.25 {}
