v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1 w=2u l=16.40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l0 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 420 30 0 0 {name=l1 sig_type=std_logic lab=vhi}
T {2.16 kOhm, vhi = 0.64 vdd33} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=R2 w=2u l=7.60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l2 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 sig_type=std_logic lab=vmid}
T {1.02 kOhm, vmid = 0.47 vdd33} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R3 w=2u l=7.60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l4 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 420 430 0 0 {name=l5 sig_type=std_logic lab=vlo}
T {1.02 kOhm, vlo = 0.30 vdd33} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=R4 w=2u l=13.39u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l6 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 420 630 0 0 {name=l7 sig_type=std_logic lab=lbot}
T {1.8 kOhm less the switch} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=M1 l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l8 sig_type=std_logic lab=lbot}
C {devices/lab_pin.sym} 400 800 0 0 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 830 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 800 0 1 {name=l11 sig_type=std_logic lab=vss}
T {30 Ohm, ladder off outside calibration} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l12 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l13 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {static} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l16 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 820 200 0 0 {name=l17 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 860 170 0 1 {name=l18 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 860 200 0 1 {name=l19 sig_type=std_logic lab=vdd33}
T {static} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 1 {name=l20 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 820 400 0 0 {name=l21 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 860 430 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 400 0 1 {name=l23 sig_type=std_logic lab=vss}
T {static} 930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l24 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 820 600 0 0 {name=l25 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 860 570 0 1 {name=l26 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 860 600 0 1 {name=l27 sig_type=std_logic lab=vdd33}
T {static} 930 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 1 {name=l28 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 800 0 0 {name=l29 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 830 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 800 0 1 {name=l31 sig_type=std_logic lab=vss}
T {static} 930 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1000 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l32 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 970 0 1 {name=l34 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l35 sig_type=std_logic lab=vdd33}
T {static} 930 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M8 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l36 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l37 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l38 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l39 sig_type=std_logic lab=vss}
T {vlo when sel0 low} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=M9 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l40 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l41 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l42 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l43 sig_type=std_logic lab=vdd33}
T {PMOS half of the gate} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=M10 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l44 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l45 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l46 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l47 sig_type=std_logic lab=vss}
T {vmid when sel0 high} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=M11 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l48 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l49 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l50 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l51 sig_type=std_logic lab=vdd33}
T {PMOS half of the gate} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=M12 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l52 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l53 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l54 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l55 sig_type=std_logic lab=vss}
T {lower pair when sel1 low} 1350 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=M13 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l56 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l57 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l58 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l59 sig_type=std_logic lab=vdd33}
T {PMOS half of the gate} 1350 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=M14 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l60 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l61 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l62 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {vhi when sel1 high} 1350 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=M15 l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l64 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l65 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l66 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 1280 1400 0 1 {name=l67 sig_type=std_logic lab=vdd33}
T {PMOS half of the gate} 1350 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M16 l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l68 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l70 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l71 sig_type=std_logic lab=vss}
T {2x the select gates, carries the C1 charge} 1770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=M17 l=0.45u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l72 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l73 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l74 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l75 sig_type=std_logic lab=vdd33}
T {PMOS half of the gate} 1770 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=M18 l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l76 sig_type=std_logic lab=c1node}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l77 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l78 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l79 sig_type=std_logic lab=vss}
T {drives C1 directly, bypassing R1} 1770 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=M19 l=0.45u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l80 sig_type=std_logic lab=c1node}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l81 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l82 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l83 sig_type=std_logic lab=vdd33}
T {PMOS half of the gate} 1770 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l84 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l85 sig_type=std_logic lab=vss}
T {wire estimate} 2190 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 200 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l86 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l87 sig_type=std_logic lab=vss}
T {wire estimate} 2190 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l88 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l89 sig_type=std_logic lab=vss}
T {wire estimate} 2190 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 600 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l90 sig_type=std_logic lab=lbot}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l91 sig_type=std_logic lab=vss}
T {wire estimate} 2190 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 800 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l92 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire estimate} 2190 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1000 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l94 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l95 sig_type=std_logic lab=vss}
T {wire estimate} 2190 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1200 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l96 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l97 sig_type=std_logic lab=vss}
T {wire estimate} 2190 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1400 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l98 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l99 sig_type=std_logic lab=vss}
T {wire estimate} 2190 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1600 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l100 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l101 sig_type=std_logic lab=vss}
T {wire estimate} 2190 1580 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=sel1}
C {devices/ipin.sym} -300 30 0 0 {name=p1 lab=sel0}
C {devices/ipin.sym} -300 60 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -300 90 0 0 {name=p3 lab=cpout}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=c1node}
C {devices/iopin.sym} -300 150 0 0 {name=p5 lab=vdd33}
C {devices/iopin.sym} -300 180 0 0 {name=p6 lab=vss}
T {------------------------------------------------------------
preset.sch: switched preset ladder for the loop filter
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
T {Ladder} 380 -200 0 0 0.35 0.35 {}
T {Control inverters} 800 -200 0 0 0.35 0.35 {}
T {Tap select} 1220 -200 0 0 0.35 0.35 {}
T {Filter switches} 1640 -200 0 0 0.35 0.35 {}
T {Wire loads} 2060 -200 0 0 0.35 0.35 {}
