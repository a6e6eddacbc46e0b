v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cmos_div23.sch: CMOS 2/3 divider cell
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -900 -560 0 0 {name=p2 lab=modin}
C {devices/ipin.sym} -900 -520 0 0 {name=p3 lab=p}
C {devices/opin.sym} -900 -480 0 0 {name=p4 lab=out}
C {devices/opin.sym} -900 -440 0 0 {name=p5 lab=modout}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -460 0 0 {name=Mk1p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l8 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -420 -460 0 1 {name=l9 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -380 -490 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -460 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {local clock, drives the wider toggle flop} -355 -448 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -340 0 0 {name=Mk1n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l12 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -420 -340 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -380 -310 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -340 0 0 {name=l15 sig_type=std_logic lab=vss}
T {local clock, drives the wider toggle flop} -355 -328 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -460 0 0 {name=Mk2p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -230 -430 0 0 {name=l16 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} -270 -460 0 1 {name=l17 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -230 -490 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -230 -460 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {second phase, as strong as ckb} -205 -448 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -340 0 0 {name=Mk2n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 -370 0 0 {name=l20 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} -270 -340 0 1 {name=l21 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -230 -310 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -230 -340 0 0 {name=l23 sig_type=std_logic lab=vss}
T {second phase, as strong as ckb} -205 -328 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -400 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -460 -20 0 1 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -460 20 0 1 {name=l25 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -340 0 0 0 {name=l26 sig_type=std_logic lab=dout}
T {toggle unless swallowing, x2 for the toggle loop} -355 12 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -400 400 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -460 380 0 1 {name=l27 sig_type=std_logic lab=modl}
C {devices/lab_pin.sym} -460 420 0 1 {name=l28 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -340 400 0 0 {name=l29 sig_type=std_logic lab=dm}
T {modulus, held while out high} -355 412 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} -400 800 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -460 760 0 1 {name=l30 sig_type=std_logic lab=modl}
C {devices/lab_pin.sym} -460 800 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -460 840 0 1 {name=l32 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -340 800 0 0 {name=l33 sig_type=std_logic lab=ds}
T {p sampled where modout rises} -355 812 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Ma1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l34 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} -20 60 0 1 {name=l35 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 90 0 0 {name=l36 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 20 60 0 0 {name=l37 sig_type=std_logic lab=vss}
T {master, 1 um for the toggle loop at slow} 45 72 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Ma1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l38 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} -20 -60 0 1 {name=l39 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l40 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {master, 1 um for the toggle loop at slow} 45 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -60 0 0 {name=Ma2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l42 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l43 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} 170 -90 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 -60 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {master store, drives the 1 um slave} 195 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=Ma2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 0 {name=l46 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 130 60 0 1 {name=l47 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} 170 90 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 60 0 0 {name=l49 sig_type=std_logic lab=vss}
T {master store, drives the 1 um slave} 195 72 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=Ma3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l50 sig_type=std_logic lab=a_s1}
C {devices/lab_pin.sym} 280 60 0 1 {name=l51 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 320 90 0 0 {name=l52 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 320 60 0 0 {name=l53 sig_type=std_logic lab=vss}
T {slave, 1 um for the toggle loop at slow} 345 72 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=Ma3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l54 sig_type=std_logic lab=a_s1}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l55 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l56 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {slave, 1 um for the toggle loop at slow} 345 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -60 0 0 {name=Ma4p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l58 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 430 -60 0 1 {name=l59 sig_type=std_logic lab=a_s1}
C {devices/lab_pin.sym} 470 -90 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -60 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {output drive, ck to out at slow} 495 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=Ma4n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 0 {name=l62 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 430 60 0 1 {name=l63 sig_type=std_logic lab=a_s1}
C {devices/lab_pin.sym} 470 90 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 60 0 0 {name=l65 sig_type=std_logic lab=vss}
T {output drive, ck to out at slow} 495 72 0 0 0.16 0.16 {}
C {devices/capa.sym} 600 0 0 0 {name=Cwa0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l66 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l67 sig_type=std_logic lab=vss}
T {wire estimate} 645 12 0 0 0.16 0.16 {}
C {devices/capa.sym} 680 0 0 0 {name=Cwa1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l68 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 680 30 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire estimate} 725 12 0 0 0.16 0.16 {}
C {devices/capa.sym} 760 0 0 0 {name=Cwa2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l70 sig_type=std_logic lab=a_s1}
C {devices/lab_pin.sym} 760 30 0 0 {name=l71 sig_type=std_logic lab=vss}
T {wire estimate} 805 12 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Mb1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l72 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} -20 460 0 1 {name=l73 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 490 0 0 {name=l74 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 20 460 0 0 {name=l75 sig_type=std_logic lab=vss}
T {master, open while ck low} 45 472 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mb1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l76 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} -20 340 0 1 {name=l77 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 20 310 0 0 {name=l78 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 20 340 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {master, open while ck low} 45 352 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 340 0 0 {name=Mb2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 370 0 0 {name=l80 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 130 340 0 1 {name=l81 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} 170 310 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 340 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {master store} 195 352 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 460 0 0 {name=Mb2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 430 0 0 {name=l84 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 130 460 0 1 {name=l85 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} 170 490 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 460 0 0 {name=l87 sig_type=std_logic lab=vss}
T {master store} 195 472 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=Mb3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l88 sig_type=std_logic lab=b_s1}
C {devices/lab_pin.sym} 280 460 0 1 {name=l89 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 320 490 0 0 {name=l90 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 320 460 0 0 {name=l91 sig_type=std_logic lab=vss}
T {slave, open while ck high} 345 472 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=Mb3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l92 sig_type=std_logic lab=b_s1}
C {devices/lab_pin.sym} 280 340 0 1 {name=l93 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 320 310 0 0 {name=l94 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 320 340 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {slave, open while ck high} 345 352 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 340 0 0 {name=Mb4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 370 0 0 {name=l96 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 430 340 0 1 {name=l97 sig_type=std_logic lab=b_s1}
C {devices/lab_pin.sym} 470 310 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 340 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {output drive} 495 352 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 460 0 0 {name=Mb4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 430 0 0 {name=l100 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 430 460 0 1 {name=l101 sig_type=std_logic lab=b_s1}
C {devices/lab_pin.sym} 470 490 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 460 0 0 {name=l103 sig_type=std_logic lab=vss}
T {output drive} 495 472 0 0 0.16 0.16 {}
C {devices/capa.sym} 600 400 0 0 {name=Cwb0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l104 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} 600 430 0 0 {name=l105 sig_type=std_logic lab=vss}
T {wire estimate} 645 412 0 0 0.16 0.16 {}
C {devices/capa.sym} 680 400 0 0 {name=Cwb1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 370 0 0 {name=l106 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 680 430 0 0 {name=l107 sig_type=std_logic lab=vss}
T {wire estimate} 725 412 0 0 0.16 0.16 {}
C {devices/capa.sym} 760 400 0 0 {name=Cwb2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 370 0 0 {name=l108 sig_type=std_logic lab=b_s1}
C {devices/lab_pin.sym} 760 430 0 0 {name=l109 sig_type=std_logic lab=vss}
T {wire estimate} 805 412 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=Mc1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l110 sig_type=std_logic lab=c_m1}
C {devices/lab_pin.sym} -20 860 0 1 {name=l111 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 890 0 0 {name=l112 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 20 860 0 0 {name=l113 sig_type=std_logic lab=vss}
T {master, open while ck low} 45 872 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=Mc1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l114 sig_type=std_logic lab=c_m1}
C {devices/lab_pin.sym} -20 740 0 1 {name=l115 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 20 710 0 0 {name=l116 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 20 740 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {master, open while ck low} 45 752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 740 0 0 {name=Mc2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 770 0 0 {name=l118 sig_type=std_logic lab=c_m2}
C {devices/lab_pin.sym} 130 740 0 1 {name=l119 sig_type=std_logic lab=c_m1}
C {devices/lab_pin.sym} 170 710 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 740 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {master store} 195 752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 860 0 0 {name=Mc2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 830 0 0 {name=l122 sig_type=std_logic lab=c_m2}
C {devices/lab_pin.sym} 130 860 0 1 {name=l123 sig_type=std_logic lab=c_m1}
C {devices/lab_pin.sym} 170 890 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 860 0 0 {name=l125 sig_type=std_logic lab=vss}
T {master store} 195 872 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=Mc3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l126 sig_type=std_logic lab=c_s1}
C {devices/lab_pin.sym} 280 860 0 1 {name=l127 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 320 890 0 0 {name=l128 sig_type=std_logic lab=c_m2}
C {devices/lab_pin.sym} 320 860 0 0 {name=l129 sig_type=std_logic lab=vss}
T {slave, open while ck high} 345 872 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 740 0 0 {name=Mc3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l130 sig_type=std_logic lab=c_s1}
C {devices/lab_pin.sym} 280 740 0 1 {name=l131 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 320 710 0 0 {name=l132 sig_type=std_logic lab=c_m2}
C {devices/lab_pin.sym} 320 740 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {slave, open while ck high} 345 752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 740 0 0 {name=Mc4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 770 0 0 {name=l134 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 430 740 0 1 {name=l135 sig_type=std_logic lab=c_s1}
C {devices/lab_pin.sym} 470 710 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 740 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {output drive} 495 752 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 860 0 0 {name=Mc4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 830 0 0 {name=l138 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 430 860 0 1 {name=l139 sig_type=std_logic lab=c_s1}
C {devices/lab_pin.sym} 470 890 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 860 0 0 {name=l141 sig_type=std_logic lab=vss}
T {output drive} 495 872 0 0 0.16 0.16 {}
C {devices/capa.sym} 600 800 0 0 {name=Cwc0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 770 0 0 {name=l142 sig_type=std_logic lab=c_m1}
C {devices/lab_pin.sym} 600 830 0 0 {name=l143 sig_type=std_logic lab=vss}
T {wire estimate} 645 812 0 0 0.16 0.16 {}
C {devices/capa.sym} 680 800 0 0 {name=Cwc1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 770 0 0 {name=l144 sig_type=std_logic lab=c_m2}
C {devices/lab_pin.sym} 680 830 0 0 {name=l145 sig_type=std_logic lab=vss}
T {wire estimate} 725 812 0 0 0.16 0.16 {}
C {devices/capa.sym} 760 800 0 0 {name=Cwc2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 770 0 0 {name=l146 sig_type=std_logic lab=c_s1}
C {devices/lab_pin.sym} 760 830 0 0 {name=l147 sig_type=std_logic lab=vss}
T {wire estimate} 805 812 0 0 0.16 0.16 {}
C {devices/capa.sym} -400 1100 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -400 1070 0 0 {name=l148 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -400 1130 0 0 {name=l149 sig_type=std_logic lab=vss}
T {wire estimate} -355 1112 0 0 0.16 0.16 {}
C {devices/capa.sym} -300 1100 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -300 1070 0 0 {name=l150 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} -300 1130 0 0 {name=l151 sig_type=std_logic lab=vss}
T {wire estimate} -255 1112 0 0 0.16 0.16 {}
C {devices/capa.sym} -200 1100 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 1070 0 0 {name=l152 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} -200 1130 0 0 {name=l153 sig_type=std_logic lab=vss}
T {wire estimate} -155 1112 0 0 0.16 0.16 {}
C {devices/capa.sym} -100 1100 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -100 1070 0 0 {name=l154 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} -100 1130 0 0 {name=l155 sig_type=std_logic lab=vss}
T {wire estimate} -55 1112 0 0 0.16 0.16 {}
C {devices/capa.sym} 0 1100 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l156 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l157 sig_type=std_logic lab=vss}
T {wire estimate} 45 1112 0 0 0.16 0.16 {}
C {devices/capa.sym} 100 1100 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l158 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l159 sig_type=std_logic lab=vss}
T {wire estimate} 145 1112 0 0 0.16 0.16 {}
C {devices/capa.sym} 200 1100 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l160 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l161 sig_type=std_logic lab=vss}
T {wire estimate, to the next cell} 245 1112 0 0 0.16 0.16 {}
C {devices/capa.sym} 300 1100 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l162 sig_type=std_logic lab=modout}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l163 sig_type=std_logic lab=vss}
T {wire estimate, to the previous cell} 345 1112 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=Md1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l201 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l202 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {latch phase, light load on out} 1045 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=Md1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l205 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 980 60 0 1 {name=l206 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l208 sig_type=std_logic lab=vss}
T {latch phase, light load on out} 1045 72 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 60 0 0 {name=Md2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 30 0 0 {name=l209 sig_type=std_logic lab=l_m1}
C {devices/lab_pin.sym} 1130 60 0 1 {name=l210 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1170 90 0 0 {name=l211 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 1170 60 0 0 {name=l212 sig_type=std_logic lab=vss}
T {modin latch, open while out low} 1195 72 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -60 0 0 {name=Md2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 -30 0 0 {name=l213 sig_type=std_logic lab=l_m1}
C {devices/lab_pin.sym} 1130 -60 0 1 {name=l214 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1170 -90 0 0 {name=l215 sig_type=std_logic lab=modin}
C {devices/lab_pin.sym} 1170 -60 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {modin latch, open while out low} 1195 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=Md3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l217 sig_type=std_logic lab=l_m2}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l218 sig_type=std_logic lab=l_m1}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {latch store} 1345 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=Md3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l221 sig_type=std_logic lab=l_m2}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l222 sig_type=std_logic lab=l_m1}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l224 sig_type=std_logic lab=vss}
T {latch store} 1345 72 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -60 0 0 {name=Md4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -30 0 0 {name=l225 sig_type=std_logic lab=modl}
C {devices/lab_pin.sym} 1430 -60 0 1 {name=l226 sig_type=std_logic lab=l_m2}
C {devices/lab_pin.sym} 1470 -90 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1470 -60 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {drives the two AND inputs} 1495 -48 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 60 0 0 {name=Md4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 30 0 0 {name=l229 sig_type=std_logic lab=modl}
C {devices/lab_pin.sym} 1430 60 0 1 {name=l230 sig_type=std_logic lab=l_m2}
C {devices/lab_pin.sym} 1470 90 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 60 0 0 {name=l232 sig_type=std_logic lab=vss}
T {drives the two AND inputs} 1495 72 0 0 0.16 0.16 {}
C {devices/capa.sym} 1000 300 0 0 {name=Cwd0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l233 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l234 sig_type=std_logic lab=vss}
T {wire estimate} 1045 312 0 0 0.16 0.16 {}
C {devices/capa.sym} 1100 300 0 0 {name=Cwd1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l235 sig_type=std_logic lab=l_m1}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l236 sig_type=std_logic lab=vss}
T {wire estimate} 1145 312 0 0 0.16 0.16 {}
C {devices/capa.sym} 1200 300 0 0 {name=Cwd2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l237 sig_type=std_logic lab=l_m2}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l238 sig_type=std_logic lab=vss}
T {wire estimate} 1245 312 0 0 0.16 0.16 {}
C {devices/capa.sym} 1300 300 0 0 {name=Cwd3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l239 sig_type=std_logic lab=modl}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l240 sig_type=std_logic lab=vss}
T {wire estimate} 1345 312 0 0 0.16 0.16 {}
