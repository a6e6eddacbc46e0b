v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MB1 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l0 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {50 uA diode, 2x long for matching} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MB2 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l4 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 400 200 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l7 sig_type=std_logic lab=vss}
T {25 uA into the PMOS bias diode} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MB3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 430 0 1 {name=l8 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 400 400 0 0 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 370 0 1 {name=l10 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 440 400 0 1 {name=l11 sig_type=std_logic lab=vdd33}
T {PMOS bias diode at 25 uA} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MB4 l=2u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 400 600 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 630 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 600 0 1 {name=l15 sig_type=std_logic lab=vss}
T {12.5 uA for the PMOS cascode gate} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MB5 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 830 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 400 800 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 770 0 1 {name=l18 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 440 800 0 1 {name=l19 sig_type=std_logic lab=vdd33}
T {sets vbp about 1.9 V} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MB6 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 970 0 1 {name=l22 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l23 sig_type=std_logic lab=vdd33}
T {12.5 uA for the NMOS cascode gate} 510 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MB7 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l27 sig_type=std_logic lab=vss}
T {sets vbn about 1.3 V} 510 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1400 0 0 {name=MB8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l28 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l29 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l31 sig_type=std_logic lab=vss}
T {enable inverter} 510 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MB9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l32 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l34 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l35 sig_type=std_logic lab=vdd33}
T {enable inverter} 510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 w=0.5u l=135u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l36 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 840 30 0 0 {name=l37 sig_type=std_logic lab=vx}
T {divider top, vx = 0.3 vdd33} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=R2 w=0.5u l=57.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 170 0 0 {name=l38 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 840 230 0 0 {name=l39 sig_type=std_logic lab=vss}
T {divider bottom} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MV1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 1 {name=l40 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 820 400 0 0 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 370 0 1 {name=l42 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 860 400 0 1 {name=l43 sig_type=std_logic lab=vdd33}
T {10 uA tail} 930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MV2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l44 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 820 600 0 0 {name=l45 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 860 570 0 1 {name=l46 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 860 600 0 1 {name=l47 sig_type=std_logic lab=vdd33}
T {OTA input, PMOS for vx near 1 V} 930 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=MV3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l48 sig_type=std_logic lab=vo}
C {devices/lab_pin.sym} 820 800 0 0 {name=l49 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 860 770 0 1 {name=l50 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 860 800 0 1 {name=l51 sig_type=std_logic lab=vdd33}
T {OTA input, feedback side} 930 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MV4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 1 {name=l52 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l53 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l55 sig_type=std_logic lab=vss}
T {mirror load} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MV5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l56 sig_type=std_logic lab=vo}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l57 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l59 sig_type=std_logic lab=vss}
T {mirror load} 930 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MV6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l60 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l61 sig_type=std_logic lab=vo}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l62 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l63 sig_type=std_logic lab=vss}
T {follower forces vx across R3} 930 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1600 0 0 {name=R3 w=1u l=153.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l64 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l65 sig_type=std_logic lab=vss}
T {39.7 kOhm sets 25 uA at vdd33 = 3.3 V} 930 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1800 0 0 {name=MV7 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l66 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l67 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l68 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l69 sig_type=std_logic lab=vdd33}
T {4 units of 6.25 uA} 930 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2000 0 0 {name=CV1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1970 0 0 {name=l70 sig_type=std_logic lab=vo}
C {devices/lab_pin.sym} 840 2030 0 0 {name=l71 sig_type=std_logic lab=vss}
T {OTA loop compensation} 930 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MD0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l72 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l73 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l74 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l75 sig_type=std_logic lab=vdd33}
T {1 unit, 4 um long for accuracy} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=MD1 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l76 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l77 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l78 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l79 sig_type=std_logic lab=vdd33}
T {2 units} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=MD2 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l80 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l81 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l82 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l83 sig_type=std_logic lab=vdd33}
T {4 units} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MD3 l=4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l84 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l85 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l86 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l87 sig_type=std_logic lab=vdd33}
T {8 units} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=MD4 l=4u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l88 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l89 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l90 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l91 sig_type=std_logic lab=vdd33}
T {16 units} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=MD5 l=4u w=128u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l92 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l93 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l94 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l95 sig_type=std_logic lab=vdd33}
T {32 units} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=MS0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l96 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l97 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l98 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l99 sig_type=std_logic lab=vss}
T {bit switch} 1350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l100 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l101 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l102 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1280 1400 0 1 {name=l103 sig_type=std_logic lab=vss}
T {bit switch} 1350 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l104 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l105 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l106 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l107 sig_type=std_logic lab=vss}
T {bit switch} 1350 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=MS3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l108 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l109 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1280 1830 0 1 {name=l110 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1280 1800 0 1 {name=l111 sig_type=std_logic lab=vss}
T {bit switch} 1350 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2000 0 0 {name=MS4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1970 0 1 {name=l112 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l113 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1280 2030 0 1 {name=l114 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1280 2000 0 1 {name=l115 sig_type=std_logic lab=vss}
T {bit switch} 1350 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=MS5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l116 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l117 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l118 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1280 2200 0 1 {name=l119 sig_type=std_logic lab=vss}
T {bit switch} 1350 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2400 0 0 {name=MS6 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2370 0 1 {name=l120 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1240 2400 0 0 {name=l121 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=l122 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 1280 2400 0 1 {name=l123 sig_type=std_logic lab=vss}
T {pump enable, low drop at 394 uA} 1350 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l124 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l125 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l126 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l127 sig_type=std_logic lab=vss}
T {master cascode} 1770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MN2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l128 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l129 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l131 sig_type=std_logic lab=vss}
T {master, 0.2 V overdrive at 240 uA} 1770 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MN3 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l132 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l133 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l134 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l135 sig_type=std_logic lab=vss}
T {DN cascode, same as MN1} 1770 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MN4 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l136 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l137 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l139 sig_type=std_logic lab=vss}
T {DN sink, same as MN2} 1770 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MN5 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l140 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l141 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l142 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l143 sig_type=std_logic lab=vss}
T {copy for the UP master} 1770 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MN6 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l144 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l145 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l147 sig_type=std_logic lab=vss}
T {same as MN2} 1770 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l148 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l149 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l151 sig_type=std_logic lab=vss}
T {holds the mirror off when disabled} 1770 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l152 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l153 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l154 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l155 sig_type=std_logic lab=vdd33}
T {master cascode} 2190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MP2 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l156 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l157 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l158 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l159 sig_type=std_logic lab=vdd33}
T {master, 0.3 V overdrive at 240 uA} 2190 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MP3 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l160 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l161 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l162 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l163 sig_type=std_logic lab=vdd33}
T {UP cascode, same as MP1} 2190 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MP4 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l164 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l165 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l166 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l167 sig_type=std_logic lab=vdd33}
T {UP source, same as MP2} 2190 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l168 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l169 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l170 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l171 sig_type=std_logic lab=vdd33}
T {holds the mirror off when disabled} 2190 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=MW1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l172 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l173 sig_type=std_logic lab=upob}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l174 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l175 sig_type=std_logic lab=vdd33}
T {UP onto the filter} 2610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 200 0 0 {name=MW2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l176 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l177 sig_type=std_logic lab=upo}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l178 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l179 sig_type=std_logic lab=vdd33}
T {UP onto the dump node} 2610 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 400 0 0 {name=MW3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 370 0 1 {name=l180 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l181 sig_type=std_logic lab=dno}
C {devices/lab_pin.sym} 2540 430 0 1 {name=l182 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 2540 400 0 1 {name=l183 sig_type=std_logic lab=vss}
T {DN onto the filter} 2610 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 600 0 0 {name=MW4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l184 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l185 sig_type=std_logic lab=dnob}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l186 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l187 sig_type=std_logic lab=vss}
T {DN onto the dump node} 2610 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 800 0 0 {name=CD model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l188 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l189 sig_type=std_logic lab=vss}
T {5 pF holds dump within 0.1 V through a 1.5 ns pulse at full scale} 2610 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 0 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l190 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l191 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l192 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l193 sig_type=std_logic lab=vdd33}
T {20 uA tail} 3030 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 200 0 0 {name=MA2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 230 0 1 {name=l194 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l195 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l196 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 2960 200 0 1 {name=l197 sig_type=std_logic lab=vdd33}
T {input pair, PMOS for cpout up to 2.4 V} 3030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 400 0 0 {name=MA3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 430 0 1 {name=l198 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2920 400 0 0 {name=l199 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 2960 370 0 1 {name=l200 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 2960 400 0 1 {name=l201 sig_type=std_logic lab=vdd33}
T {input pair, cpout side} 3030 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 600 0 0 {name=MA4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 570 0 1 {name=l202 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l203 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2960 630 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 600 0 1 {name=l205 sig_type=std_logic lab=vss}
T {mirror load} 3030 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 800 0 0 {name=MA5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 770 0 1 {name=l206 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l207 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2960 830 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 800 0 1 {name=l209 sig_type=std_logic lab=vss}
T {mirror load} 3030 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1000 0 0 {name=MA6 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 970 0 1 {name=l210 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2920 1000 0 0 {name=l211 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2960 1030 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 1000 0 1 {name=l213 sig_type=std_logic lab=vss}
T {sinks 0.1 to 2.1 times the pump current} 3030 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1200 0 0 {name=MR1 l=0.5u w=110u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1230 0 1 {name=l214 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l215 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2960 1170 0 1 {name=l216 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2960 1200 0 1 {name=l217 sig_type=std_logic lab=vdd33}
T {1.1 times the UP source, so MA6 always sinks} 3030 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1800 0 0 {name=MR2 l=0.45u w=110u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1830 0 1 {name=l930 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2920 1800 0 0 {name=l931 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2960 1770 0 1 {name=l932 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 2960 1800 0 1 {name=l933 sig_type=std_logic lab=vdd33}
T {cascode, as MP3} 3030 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 1400 0 0 {name=RA1 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 1370 0 0 {name=l218 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2940 1430 0 0 {name=l219 sig_type=std_logic lab=az}
T {nulling resistor, about 1/gm of MA6} 3030 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 1600 0 0 {name=CA1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 1570 0 0 {name=l220 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 2940 1630 0 0 {name=l221 sig_type=std_logic lab=dump}
T {Miller capacitor 1.4 pF} 3030 1580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3360 0 0 0 {name=XU1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l222 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 3400 0 0 1 {name=l223 sig_type=std_logic lab=upi}
T {1.2 V input stage, inv_4 for the 24 um gates} 3450 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3360 200 0 0 {name=XU2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l224 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 3400 200 0 1 {name=l225 sig_type=std_logic lab=upii}
T {complement for the latch} 3450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 400 0 0 {name=MU1 l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 370 0 1 {name=l226 sig_type=std_logic lab=uxb}
C {devices/lab_pin.sym} 3340 400 0 0 {name=l227 sig_type=std_logic lab=upii}
C {devices/lab_pin.sym} 3380 430 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 400 0 1 {name=l229 sig_type=std_logic lab=vss}
T {3x the PMOS current at 1.2 V drive, latch settles within 0.4 ns} 3450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 600 0 0 {name=MU2 l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 570 0 1 {name=l230 sig_type=std_logic lab=ux}
C {devices/lab_pin.sym} 3340 600 0 0 {name=l231 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 3380 630 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 600 0 1 {name=l233 sig_type=std_logic lab=vss}
T {as MU1} 3450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 800 0 0 {name=MU3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 830 0 1 {name=l234 sig_type=std_logic lab=uxb}
C {devices/lab_pin.sym} 3340 800 0 0 {name=l235 sig_type=std_logic lab=ux}
C {devices/lab_pin.sym} 3380 770 0 1 {name=l236 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3380 800 0 1 {name=l237 sig_type=std_logic lab=vdd33}
T {cross-coupled load, 2 um so ux completes within the reset pulse} 3450 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1000 0 0 {name=MU4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 1030 0 1 {name=l238 sig_type=std_logic lab=ux}
C {devices/lab_pin.sym} 3340 1000 0 0 {name=l239 sig_type=std_logic lab=uxb}
C {devices/lab_pin.sym} 3380 970 0 1 {name=l240 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3380 1000 0 1 {name=l241 sig_type=std_logic lab=vdd33}
T {as MU3} 3450 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1200 0 0 {name=MU5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 1170 0 1 {name=l242 sig_type=std_logic lab=upx}
C {devices/lab_pin.sym} 3340 1200 0 0 {name=l243 sig_type=std_logic lab=uxb}
C {devices/lab_pin.sym} 3380 1230 0 1 {name=l244 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 1200 0 1 {name=l245 sig_type=std_logic lab=vss}
T {switch driver} 3450 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1400 0 0 {name=MU6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 1430 0 1 {name=l246 sig_type=std_logic lab=upx}
C {devices/lab_pin.sym} 3340 1400 0 0 {name=l247 sig_type=std_logic lab=uxb}
C {devices/lab_pin.sym} 3380 1370 0 1 {name=l248 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3380 1400 0 1 {name=l249 sig_type=std_logic lab=vdd33}
T {switch driver} 3450 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1600 0 0 {name=MU7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 1570 0 1 {name=l250 sig_type=std_logic lab=upob}
C {devices/lab_pin.sym} 3340 1600 0 0 {name=l251 sig_type=std_logic lab=upx}
C {devices/lab_pin.sym} 3380 1630 0 1 {name=l252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 1600 0 1 {name=l253 sig_type=std_logic lab=vss}
T {filter switch gate, 2 stages from the fast latch edge} 3450 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1800 0 0 {name=MU8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 1830 0 1 {name=l254 sig_type=std_logic lab=upob}
C {devices/lab_pin.sym} 3340 1800 0 0 {name=l255 sig_type=std_logic lab=upx}
C {devices/lab_pin.sym} 3380 1770 0 1 {name=l256 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3380 1800 0 1 {name=l257 sig_type=std_logic lab=vdd33}
T {switch driver} 3450 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 2000 0 0 {name=MU9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 1970 0 1 {name=l900 sig_type=std_logic lab=upo}
C {devices/lab_pin.sym} 3340 2000 0 0 {name=l901 sig_type=std_logic lab=upob}
C {devices/lab_pin.sym} 3380 2030 0 1 {name=l902 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 2000 0 1 {name=l903 sig_type=std_logic lab=vss}
T {dump switch gate, one stage after the filter gate} 3450 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 2200 0 0 {name=MU10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 2230 0 1 {name=l904 sig_type=std_logic lab=upo}
C {devices/lab_pin.sym} 3340 2200 0 0 {name=l905 sig_type=std_logic lab=upob}
C {devices/lab_pin.sym} 3380 2170 0 1 {name=l906 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3380 2200 0 1 {name=l907 sig_type=std_logic lab=vdd33}
T {switch driver} 3450 2180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3780 0 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 3740 0 0 0 {name=l258 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l259 sig_type=std_logic lab=dni}
T {1.2 V input stage, same as XU1} 3870 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3780 200 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 3740 200 0 0 {name=l260 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l261 sig_type=std_logic lab=dnii}
T {same as XU2} 3870 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 400 0 0 {name=MK1 l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3800 370 0 1 {name=l262 sig_type=std_logic lab=dxb}
C {devices/lab_pin.sym} 3760 400 0 0 {name=l263 sig_type=std_logic lab=dnii}
C {devices/lab_pin.sym} 3800 430 0 1 {name=l264 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 400 0 1 {name=l265 sig_type=std_logic lab=vss}
T {same as MU1} 3870 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 600 0 0 {name=MK2 l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3800 570 0 1 {name=l266 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 3760 600 0 0 {name=l267 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 3800 630 0 1 {name=l268 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 600 0 1 {name=l269 sig_type=std_logic lab=vss}
T {same as MU2} 3870 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 800 0 0 {name=MK3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3800 830 0 1 {name=l270 sig_type=std_logic lab=dxb}
C {devices/lab_pin.sym} 3760 800 0 0 {name=l271 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 3800 770 0 1 {name=l272 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3800 800 0 1 {name=l273 sig_type=std_logic lab=vdd33}
T {same as MU3} 3870 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 1000 0 0 {name=MK4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3800 1030 0 1 {name=l274 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 3760 1000 0 0 {name=l275 sig_type=std_logic lab=dxb}
C {devices/lab_pin.sym} 3800 970 0 1 {name=l276 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3800 1000 0 1 {name=l277 sig_type=std_logic lab=vdd33}
T {same as MU4} 3870 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 1200 0 0 {name=MK5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3800 1170 0 1 {name=l278 sig_type=std_logic lab=dno}
C {devices/lab_pin.sym} 3760 1200 0 0 {name=l279 sig_type=std_logic lab=dxb}
C {devices/lab_pin.sym} 3800 1230 0 1 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 1200 0 1 {name=l281 sig_type=std_logic lab=vss}
T {same as MU5} 3870 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 1400 0 0 {name=MK6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3800 1430 0 1 {name=l282 sig_type=std_logic lab=dno}
C {devices/lab_pin.sym} 3760 1400 0 0 {name=l283 sig_type=std_logic lab=dxb}
C {devices/lab_pin.sym} 3800 1370 0 1 {name=l284 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3800 1400 0 1 {name=l285 sig_type=std_logic lab=vdd33}
T {same as MU6} 3870 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 1600 0 0 {name=MK7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3800 1570 0 1 {name=l286 sig_type=std_logic lab=dnob}
C {devices/lab_pin.sym} 3760 1600 0 0 {name=l287 sig_type=std_logic lab=dno}
C {devices/lab_pin.sym} 3800 1630 0 1 {name=l288 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3800 1600 0 1 {name=l289 sig_type=std_logic lab=vss}
T {same as MU7} 3870 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 1800 0 0 {name=MK8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3800 1830 0 1 {name=l290 sig_type=std_logic lab=dnob}
C {devices/lab_pin.sym} 3760 1800 0 0 {name=l291 sig_type=std_logic lab=dno}
C {devices/lab_pin.sym} 3800 1770 0 1 {name=l292 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 3800 1800 0 1 {name=l293 sig_type=std_logic lab=vdd33}
T {same as MU8} 3870 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l294 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l295 sig_type=std_logic lab=vss}
T {wire estimate} 4290 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 200 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 170 0 0 {name=l296 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 4200 230 0 0 {name=l297 sig_type=std_logic lab=vss}
T {wire estimate} 4290 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 400 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 370 0 0 {name=l298 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4200 430 0 0 {name=l299 sig_type=std_logic lab=vss}
T {wire estimate} 4290 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 600 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 570 0 0 {name=l300 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4200 630 0 0 {name=l301 sig_type=std_logic lab=vss}
T {wire estimate} 4290 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 800 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 770 0 0 {name=l302 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 4200 830 0 0 {name=l303 sig_type=std_logic lab=vss}
T {wire estimate} 4290 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1000 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 970 0 0 {name=l304 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 4200 1030 0 0 {name=l305 sig_type=std_logic lab=vss}
T {wire estimate} 4290 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 1170 0 0 {name=l306 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 4200 1230 0 0 {name=l307 sig_type=std_logic lab=vss}
T {wire estimate} 4290 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1400 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 1370 0 0 {name=l308 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 4200 1430 0 0 {name=l309 sig_type=std_logic lab=vss}
T {wire estimate} 4290 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1600 0 0 {name=Cw9 m=1 value=8f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 1570 0 0 {name=l310 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 4200 1630 0 0 {name=l311 sig_type=std_logic lab=vss}
T {wire estimate} 4290 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1800 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 1770 0 0 {name=l312 sig_type=std_logic lab=upo}
C {devices/lab_pin.sym} 4200 1830 0 0 {name=l313 sig_type=std_logic lab=vss}
T {wire estimate} 4290 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 2000 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 1970 0 0 {name=l314 sig_type=std_logic lab=upob}
C {devices/lab_pin.sym} 4200 2030 0 0 {name=l315 sig_type=std_logic lab=vss}
T {wire estimate} 4290 1980 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 2200 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 2170 0 0 {name=l316 sig_type=std_logic lab=dno}
C {devices/lab_pin.sym} 4200 2230 0 0 {name=l317 sig_type=std_logic lab=vss}
T {wire estimate} 4290 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 2400 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 2370 0 0 {name=l318 sig_type=std_logic lab=dnob}
C {devices/lab_pin.sym} 4200 2430 0 0 {name=l319 sig_type=std_logic lab=vss}
T {wire estimate} 4290 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 2600 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 2570 0 0 {name=l320 sig_type=std_logic lab=ux}
C {devices/lab_pin.sym} 4200 2630 0 0 {name=l321 sig_type=std_logic lab=vss}
T {wire estimate} 4290 2580 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 2800 0 0 {name=Cw15 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 2770 0 0 {name=l322 sig_type=std_logic lab=uxb}
C {devices/lab_pin.sym} 4200 2830 0 0 {name=l323 sig_type=std_logic lab=vss}
T {wire estimate} 4290 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 3000 0 0 {name=Cw16 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 2970 0 0 {name=l324 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 4200 3030 0 0 {name=l325 sig_type=std_logic lab=vss}
T {wire estimate} 4290 2980 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 3200 0 0 {name=Cw17 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 3170 0 0 {name=l326 sig_type=std_logic lab=dxb}
C {devices/lab_pin.sym} 4200 3230 0 0 {name=l327 sig_type=std_logic lab=vss}
T {wire estimate} 4290 3180 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 3400 0 0 {name=Cw18 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 3370 0 0 {name=l328 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 4200 3430 0 0 {name=l329 sig_type=std_logic lab=vss}
T {wire estimate} 4290 3380 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 3600 0 0 {name=Cw19 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 3570 0 0 {name=l330 sig_type=std_logic lab=dsum}
C {devices/lab_pin.sym} 4200 3630 0 0 {name=l331 sig_type=std_logic lab=vss}
T {wire estimate} 4290 3580 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 3800 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 3770 0 0 {name=l332 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 4200 3830 0 0 {name=l333 sig_type=std_logic lab=vss}
T {wire estimate} 4290 3780 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 4000 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 3970 0 0 {name=l334 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 4200 4030 0 0 {name=l335 sig_type=std_logic lab=vss}
T {wire estimate} 4290 3980 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 4200 0 0 {name=Cw22 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 4170 0 0 {name=l908 sig_type=std_logic lab=upx}
C {devices/lab_pin.sym} 4200 4230 0 0 {name=l909 sig_type=std_logic lab=vss}
T {wire estimate} 4290 4180 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 4400 0 0 {name=Cw23 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 4370 0 0 {name=l934 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 4200 4430 0 0 {name=l935 sig_type=std_logic lab=vss}
T {wire estimate} 4290 4380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=up}
C {devices/ipin.sym} -300 30 0 0 {name=p1 lab=dn}
C {devices/ipin.sym} -300 60 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -300 90 0 0 {name=p3 lab=code5}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=code4}
C {devices/ipin.sym} -300 150 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -300 180 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -300 210 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -300 240 0 0 {name=p8 lab=code0}
C {devices/iopin.sym} -300 270 0 0 {name=p9 lab=cpout}
C {devices/ipin.sym} -300 300 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -300 330 0 0 {name=p11 lab=vdd33}
C {devices/iopin.sym} -300 360 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 390 0 0 {name=p13 lab=vss}
T {------------------------------------------------------------
cp.sch: current-steered charge pump with dump buffer
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
T {Bias from ibias} 380 -200 0 0 0.35 0.35 {}
T {Unit current} 800 -200 0 0 0.35 0.35 {}
T {Code DAC} 1220 -200 0 0 0.35 0.35 {}
T {DN mirror} 1640 -200 0 0 0.35 0.35 {}
T {UP mirror} 2060 -200 0 0 0.35 0.35 {}
T {Steering switches} 2480 -200 0 0 0.35 0.35 {}
T {Dump buffer} 2900 -200 0 0 0.35 0.35 {}
T {UP level shifter} 3320 -200 0 0 0.35 0.35 {}
T {Each filter switch is driven before its dump switch and released before it, in both branches.\nA dump switch that opens ahead of its filter switch lets su float up, and that charge lands on cpout.} 3320 2400 0 0 0.25 0.25 {}
T {DN level shifter} 3740 -200 0 0 0.35 0.35 {}
T {Wire loads} 4160 -200 0 0 0.35 0.35 {}
