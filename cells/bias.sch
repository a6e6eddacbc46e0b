v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch: beta-multiplier bias with start-up
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -560 0 0 {name=p1 lab=en}
C {devices/opin.sym} 1500 -520 0 0 {name=p2 lab=ib_ring}
C {devices/opin.sym} 1500 -480 0 0 {name=p3 lab=ib_buf}
C {devices/opin.sym} 1500 -440 0 0 {name=p4 lab=ib_obuf}
C {devices/opin.sym} 1500 -400 0 0 {name=p5 lab=ib_dum}
C {devices/opin.sym} 1500 -360 0 0 {name=p6 lab=ib_div}
C {devices/opin.sym} 1500 -320 0 0 {name=p7 lab=ib_lsd}
C {devices/opin.sym} 1500 -280 0 0 {name=p8 lab=ib_lsu}
C {devices/opin.sym} 1500 -240 0 0 {name=p9 lab=ib_lsp}
C {devices/opin.sym} 1500 -200 0 0 {name=p10 lab=ib_cp}
C {devices/opin.sym} 1500 -160 0 0 {name=p11 lab=ib_out}
C {devices/iopin.sym} 1500 -120 0 0 {name=p12 lab=vdd33}
C {devices/iopin.sym} 1500 -80 0 0 {name=p13 lab=vss}
T {core} -380 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -300 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l15 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l17 sig_type=std_logic lab=vss}
T {core diode, L 2u for matching} -260 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -300 0 0 {name=MN2 l=2u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l19 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l20 sig_type=std_logic lab=nres}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
T {K = 4 against MN1} -20 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 -150 0 0 {name=R1 w=1e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -40 -180 0 0 {name=l22 sig_type=std_logic lab=nres}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l23 sig_type=std_logic lab=vss}
T {about 8 kOhm, sets 25 uA in each core branch} 0 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -500 0 0 {name=MP3 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -470 0 0 {name=l24 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -40 -530 0 0 {name=l26 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l27 sig_type=std_logic lab=vdd33}
T {core diode, L 3u as the outputs} -20 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -500 0 0 {name=MP4 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l28 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l29 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l30 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l31 sig_type=std_logic lab=vdd33}
T {1:1 with MP3} -260 -545 0 0 0.2 0.2 {}
T {enable} 260 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=MP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l32 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l34 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l35 sig_type=std_logic lab=vdd33}
T {parks pgate at vdd33 when off} 340 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l36 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l37 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l39 sig_type=std_logic lab=vss}
T {parks ngate at vss when off} 340 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -500 0 0 {name=MP6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -470 0 0 {name=l40 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 560 -530 0 0 {name=l42 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l43 sig_type=std_logic lab=vdd33}
T {enable inverter} 580 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -300 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -330 0 0 {name=l44 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l47 sig_type=std_logic lab=vss}
T {enable inverter} 580 -345 0 0 0.2 0.2 {}
T {start-up} 260 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -50 0 0 {name=MP7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l48 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l49 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l50 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l51 sig_type=std_logic lab=vdd33}
T {weak pull-up, about 1 uA} 340 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l52 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 280 150 0 0 {name=l53 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 180 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l55 sig_type=std_logic lab=vss}
T {copy of MN1, clears start once running} 340 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 150 0 0 {name=MN8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 120 0 0 {name=l56 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 520 150 0 0 {name=l57 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 560 180 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 560 150 0 0 {name=l59 sig_type=std_logic lab=vss}
T {kick from pgate into the diode} 580 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 150 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l60 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 760 150 0 0 {name=l61 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 800 180 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 150 0 0 {name=l63 sig_type=std_logic lab=vss}
T {holds start low when off} 820 105 0 0 0.2 0.2 {}
T {outputs, 50 uA each} 860 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -500 0 0 {name=MP10 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -470 0 0 {name=l64 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 840 -500 0 0 {name=l65 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 880 -530 0 0 {name=l66 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l67 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 900 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -500 0 0 {name=MP11 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l68 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l69 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l70 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1000 -500 0 0 {name=l71 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 1020 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=MP12 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -470 0 0 {name=l72 sig_type=std_logic lab=ib_obuf}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l73 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l74 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l75 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 1140 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -500 0 0 {name=MP13 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -470 0 0 {name=l76 sig_type=std_logic lab=ib_dum}
C {devices/lab_pin.sym} 1200 -500 0 0 {name=l77 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l78 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l79 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 1260 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -500 0 0 {name=MP14 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -470 0 0 {name=l80 sig_type=std_logic lab=ib_div}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=l81 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1360 -530 0 0 {name=l82 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1360 -500 0 0 {name=l83 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 1380 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -300 0 0 {name=MP15 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l84 sig_type=std_logic lab=ib_lsd}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l85 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l86 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l87 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 900 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -300 0 0 {name=MP16 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l88 sig_type=std_logic lab=ib_lsu}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l89 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l90 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l91 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 1020 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MP17 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l92 sig_type=std_logic lab=ib_lsp}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l93 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l94 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l95 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 1140 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -300 0 0 {name=MP18 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=l96 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=l97 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l98 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l99 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 1260 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -300 0 0 {name=MP19 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=l100 sig_type=std_logic lab=ib_out}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l101 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l102 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l103 sig_type=std_logic lab=vdd33}
T {2x MP3 for 50 uA, L 3u for output resistance} 1380 -345 0 0 0.2 0.2 {}
T {wire estimates} -380 300 0 0 0.4 0.4 {}
C {devices/capa.sym} -340 420 0 0 {name=Cw1 m=1 value=10f}
C {devices/lab_pin.sym} -340 390 0 0 {name=l104 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -340 450 0 0 {name=l105 sig_type=std_logic lab=vss}
T {wire estimate} -300 375 0 0 0.2 0.2 {}
C {devices/capa.sym} -220 420 0 0 {name=Cw2 m=1 value=10f}
C {devices/lab_pin.sym} -220 390 0 0 {name=l106 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -220 450 0 0 {name=l107 sig_type=std_logic lab=vss}
T {wire estimate} -180 375 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 420 0 0 {name=Cw3 m=1 value=2f}
C {devices/lab_pin.sym} -100 390 0 0 {name=l108 sig_type=std_logic lab=nres}
C {devices/lab_pin.sym} -100 450 0 0 {name=l109 sig_type=std_logic lab=vss}
T {wire estimate} -60 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 20 420 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 20 390 0 0 {name=l110 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 20 450 0 0 {name=l111 sig_type=std_logic lab=vss}
T {wire estimate} 60 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 140 420 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 140 390 0 0 {name=l112 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 140 450 0 0 {name=l113 sig_type=std_logic lab=vss}
T {wire estimate} 180 375 0 0 0.2 0.2 {}
