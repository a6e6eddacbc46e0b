v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gate.sch: glitch-free output clock gate
------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -760 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -380 -720 0 0 {name=p2 lab=ck_n}
C {devices/ipin.sym} -380 -680 0 0 {name=p3 lab=en}
C {devices/opin.sym} -380 -640 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -380 -600 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -380 -560 0 0 {name=p6 lab=vss}
T {ck and ck_n are outbuf's two outputs, so both clock phases arrive together, without
an inverter's delay. x1 samples en on the rising ck. Lm (open while ck is low) and
Ls (open while ck is high) make the synchroniser's second flip-flop, so sec settles
early in the high phase. Lf, open while ck is low, moves pass within about 80 ps of
the falling ck at every corner and holds it while ck is high, so the NAND never sees
pass move while ck is high, whatever the phase of en. Each latch is a clocked inverter
with its clock devices next to the output and a keeper, one gate delay from clock
to output.} -100 -900 0 0 0.16 0.16 {}
T {enable synchroniser} -100 -780 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -660 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -680 0 0 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -90 -660 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -90 -640 0 0 {name=l3 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 90 -680 0 0 {name=l4 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} 90 -660 0 0 {name=l5 sig_type=std_logic lab=sync1_n}
T {first stage, may go metastable; a full period before Lm closes} 40 -705 0 0 0.2 0.2 {}
T {Lm: clocked inverter, open while ck is low} 300 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -660 0 0 {name=MLM1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -630 0 0 {name=l6 sig_type=std_logic lab=lmpa}
C {devices/lab_pin.sym} 320 -660 0 0 {name=l7 sig_type=std_logic lab=sync1_n}
C {devices/lab_pin.sym} 360 -690 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -660 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {data next to the rail; sync1 settles inside the low phase} 380 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -580 0 0 {name=MLM2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -550 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 360 -610 0 0 {name=l12 sig_type=std_logic lab=lmpa}
C {devices/lab_pin.sym} 360 -580 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {drives mid into Ls within about 60 ps at ss} 380 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -480 0 0 {name=MLM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -510 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l15 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 360 -450 0 0 {name=l16 sig_type=std_logic lab=lmna}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l17 sig_type=std_logic lab=vss}
T {P/N 2:1, same stack} 380 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -400 0 0 {name=MLM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l18 sig_type=std_logic lab=lmna}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l19 sig_type=std_logic lab=sync1_n}
C {devices/lab_pin.sym} 360 -370 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {data next to the rail} 380 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -660 0 0 {name=MLM5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l22 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 580 -660 0 0 {name=l23 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 -690 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -660 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {reads mid for the keeper, light on mid} 640 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -580 0 0 {name=MLM6 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -610 0 0 {name=l26 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l27 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l29 sig_type=std_logic lab=vss}
T {P/N 2:1} 640 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -680 0 0 {name=MLM7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -650 0 0 {name=l30 sig_type=std_logic lab=lmkp}
C {devices/lab_pin.sym} 800 -680 0 0 {name=l31 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 840 -710 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -680 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {keeper, weak against the clocked inverter} 860 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -600 0 0 {name=MLM8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -570 0 0 {name=l34 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l35 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 840 -630 0 0 {name=l36 sig_type=std_logic lab=lmkp}
C {devices/lab_pin.sym} 840 -600 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {keeps mid while ck is high} 860 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -520 0 0 {name=MLM9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -550 0 0 {name=l38 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 -520 0 0 {name=l39 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 840 -490 0 0 {name=l40 sig_type=std_logic lab=lmkn}
C {devices/lab_pin.sym} 840 -520 0 0 {name=l41 sig_type=std_logic lab=vss}
T {keeper, minimum width} 860 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -440 0 0 {name=MLM10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -470 0 0 {name=l42 sig_type=std_logic lab=lmkn}
C {devices/lab_pin.sym} 800 -440 0 0 {name=l43 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 840 -410 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -440 0 0 {name=l45 sig_type=std_logic lab=vss}
T {keeper, minimum width} 860 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -580 0 0 {name=MRM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -610 0 0 {name=l46 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1040 -580 0 0 {name=l47 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -580 0 0 {name=l49 sig_type=std_logic lab=vss}
T {mid low while hold_n is low, beats the keeper} 1100 -625 0 0 0.2 0.2 {}
T {Ls: clocked inverter, open while ck is high} 1300 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -660 0 0 {name=MLS1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -630 0 0 {name=l50 sig_type=std_logic lab=lspa}
C {devices/lab_pin.sym} 1320 -660 0 0 {name=l51 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1360 -690 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -660 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {data next to the rail; mid settled before ck rises} 1380 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -580 0 0 {name=MLS2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -550 0 0 {name=l54 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 1320 -580 0 0 {name=l55 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 1360 -610 0 0 {name=l56 sig_type=std_logic lab=lspa}
C {devices/lab_pin.sym} 1360 -580 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {drives the 6 um data gates of Lf within about 80 ps at ss} 1380 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -480 0 0 {name=MLS3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -510 0 0 {name=l58 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l59 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1360 -450 0 0 {name=l60 sig_type=std_logic lab=lsna}
C {devices/lab_pin.sym} 1360 -480 0 0 {name=l61 sig_type=std_logic lab=vss}
T {P/N 2:1, same stack} 1380 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -400 0 0 {name=MLS4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -430 0 0 {name=l62 sig_type=std_logic lab=lsna}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l63 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1360 -370 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l65 sig_type=std_logic lab=vss}
T {data next to the rail} 1380 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -660 0 0 {name=MLS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l66 sig_type=std_logic lab=sec_b}
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l67 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 1620 -690 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -660 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {reads sec for the keeper, light on sec} 1640 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -580 0 0 {name=MLS6 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -610 0 0 {name=l70 sig_type=std_logic lab=sec_b}
C {devices/lab_pin.sym} 1580 -580 0 0 {name=l71 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 1620 -550 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -580 0 0 {name=l73 sig_type=std_logic lab=vss}
T {P/N 2:1} 1640 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -680 0 0 {name=MLS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -650 0 0 {name=l74 sig_type=std_logic lab=lskp}
C {devices/lab_pin.sym} 1800 -680 0 0 {name=l75 sig_type=std_logic lab=sec_b}
C {devices/lab_pin.sym} 1840 -710 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -680 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {keeper, weak against the clocked inverter} 1860 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -600 0 0 {name=MLS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -570 0 0 {name=l78 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 1800 -600 0 0 {name=l79 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1840 -630 0 0 {name=l80 sig_type=std_logic lab=lskp}
C {devices/lab_pin.sym} 1840 -600 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {keeps sec while ck is low} 1860 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -520 0 0 {name=MLS9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -550 0 0 {name=l82 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 1800 -520 0 0 {name=l83 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 1840 -490 0 0 {name=l84 sig_type=std_logic lab=lskn}
C {devices/lab_pin.sym} 1840 -520 0 0 {name=l85 sig_type=std_logic lab=vss}
T {keeper, minimum width} 1860 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -440 0 0 {name=MLS10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -470 0 0 {name=l86 sig_type=std_logic lab=lskn}
C {devices/lab_pin.sym} 1800 -440 0 0 {name=l87 sig_type=std_logic lab=sec_b}
C {devices/lab_pin.sym} 1840 -410 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 -440 0 0 {name=l89 sig_type=std_logic lab=vss}
T {keeper, minimum width} 1860 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -660 0 0 {name=MRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -630 0 0 {name=l90 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 2040 -660 0 0 {name=l91 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2080 -690 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -660 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {sec high (pass low) while hold_n is low} 2100 -705 0 0 0.2 0.2 {}
T {Lf: clocked inverter, open while ck is low} 300 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -240 0 0 {name=MLF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -210 0 0 {name=l94 sig_type=std_logic lab=lfpa}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l95 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 360 -270 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -240 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {data next to the rail, settled before ck falls} 380 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -160 0 0 {name=MLF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l98 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l99 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 360 -190 0 0 {name=l100 sig_type=std_logic lab=lfpa}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {pass within 70 ps of the falling ck at ss} 380 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -60 0 0 {name=MLF3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l102 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l103 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l104 sig_type=std_logic lab=lfna}
C {devices/lab_pin.sym} 360 -60 0 0 {name=l105 sig_type=std_logic lab=vss}
T {P/N 2:1, same stack} 380 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 20 0 0 {name=MLF4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l106 sig_type=std_logic lab=lfna}
C {devices/lab_pin.sym} 320 20 0 0 {name=l107 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 360 50 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 20 0 0 {name=l109 sig_type=std_logic lab=vss}
T {data next to the rail} 380 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MLF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l110 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l111 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l113 sig_type=std_logic lab=vdd}
T {reads pass for the keeper, light on pass} 640 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MLF6 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l114 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l115 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l117 sig_type=std_logic lab=vss}
T {P/N 2:1} 640 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -260 0 0 {name=MLF7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l118 sig_type=std_logic lab=lfkp}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l119 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 840 -290 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -260 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {keeper, weak against the clocked inverter} 860 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -180 0 0 {name=MLF8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 0 {name=l122 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l123 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 840 -210 0 0 {name=l124 sig_type=std_logic lab=lfkp}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l125 sig_type=std_logic lab=vdd}
T {keeps pass while ck is high} 860 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -100 0 0 {name=MLF9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -130 0 0 {name=l126 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l127 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l128 sig_type=std_logic lab=lfkn}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l129 sig_type=std_logic lab=vss}
T {keeper, minimum width} 860 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -20 0 0 {name=MLF10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l130 sig_type=std_logic lab=lfkn}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l131 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 840 10 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l133 sig_type=std_logic lab=vss}
T {keeper, minimum width} 860 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -160 0 0 {name=MRF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -190 0 0 {name=l134 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=l135 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l137 sig_type=std_logic lab=vss}
T {pass low while hold_n is low} 1100 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 0 {name=MPH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -210 0 0 {name=l138 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l139 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -240 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {hold for the N resets, light on hold_n} 1340 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -190 0 0 {name=l142 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l143 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l145 sig_type=std_logic lab=vss}
T {P/N about 2:1} 1340 -205 0 0 0.2 0.2 {}
T {idle timer} -100 100 0 0 0.4 0.4 {}
T {hold_n clears the synchroniser only after en has stayed low for about 4 ns, when it
is already empty at any clock above 1 GHz, so the clear never cuts a pulse. It keeps
sync1, mid, sec and pass low when the ring runs too fast for the flip-flop to follow en,
and holds them low from power-up. Any high level on en recharges idle at once and
restarts the timer.} -100 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 300 0 0 {name=l146 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 300 0 0 {name=l147 sig_type=std_logic lab=en_n}
T {drives the timer switches} 40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l148 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 180 240 0 0 {name=l149 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 220 210 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 240 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {recharges idle within 50 ps} 240 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MN4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l152 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 180 360 0 0 {name=l153 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 220 390 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 360 0 0 {name=l155 sig_type=std_logic lab=vss}
T {about 2 uA, long for a slow discharge} 240 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 360 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 330 0 0 {name=l156 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 360 390 0 0 {name=l157 sig_type=std_logic lab=vss}
T {24 fF timing cap} 400 315 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 600 300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 560 300 0 0 {name=l158 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 640 300 0 0 {name=l159 sig_type=std_logic lab=hold_n}
T {squares the slow idle ramp} 640 255 0 0 0.2 0.2 {}
T {clock gate and driver} -100 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MN1 l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l160 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} -20 650 0 0 {name=l161 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 20 680 0 0 {name=l162 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 650 0 0 {name=l163 sig_type=std_logic lab=vss}
T {pass next to the output, so that ck only moves the stack node while the gate is closed} 40 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 770 0 0 {name=MN2 l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 740 0 0 {name=l164 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} -20 770 0 0 {name=l165 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 800 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 770 0 0 {name=l167 sig_type=std_logic lab=vss}
T {same as MN1, stacked, wide enough for full swing at ss} 40 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MP1 l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 580 0 0 {name=l168 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 180 550 0 0 {name=l169 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 520 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 550 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {sized for equal edges at gated_n} 240 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 550 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 580 0 0 {name=l172 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 340 550 0 0 {name=l173 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 380 520 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 550 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {holds gated_n while the gate is closed; pass moves only while MP1 is on} 400 505 0 0 0.2 0.2 {}
T {The NAND pulls down through two devices in series, so its falling edge is the slow one. MPA and MNB
are sized up against MNA and MPB to win that time back. At 3.2 GHz and ss the duty cycle moves by
about 7 points for 0.5 um of MPA.} 800 400 0 0 0.16 0.16 {}
T {driver taper} 800 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 550 0 0 {name=MPA l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 580 0 0 {name=l176 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 780 550 0 0 {name=l177 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 820 520 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 550 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {strong pull-up} 840 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l180 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 780 700 0 0 {name=l181 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 820 730 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l183 sig_type=std_logic lab=vss}
T {weak pull-down} 840 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 550 0 0 {name=MPB l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l184 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 980 550 0 0 {name=l185 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {fan-out of three into MP3 and MN3} 1040 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l188 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 980 700 0 0 {name=l189 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l191 sig_type=std_logic lab=vss}
T {P/N 2.5:1} 1040 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 550 0 0 {name=MP3 l=0.13u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l192 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l193 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l195 sig_type=std_logic lab=vdd}
T {100 fF at the ring top} 1240 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MN3 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l196 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l197 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l199 sig_type=std_logic lab=vss}
T {P/N 3:1, sets the duty cycle with MPA and MNB} 1240 655 0 0 0.2 0.2 {}
T {wire estimates} -380 900 0 0 0.4 0.4 {}
C {devices/capa.sym} -340 1020 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} -340 990 0 0 {name=l200 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} -340 1050 0 0 {name=l201 sig_type=std_logic lab=vss}
T {wire estimate} -300 975 0 0 0.2 0.2 {}
C {devices/capa.sym} -220 1020 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} -220 990 0 0 {name=l202 sig_type=std_logic lab=sync1_n}
C {devices/lab_pin.sym} -220 1050 0 0 {name=l203 sig_type=std_logic lab=vss}
T {wire estimate} -180 975 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 1020 0 0 {name=Cw3 m=1 value=1f}
C {devices/lab_pin.sym} -100 990 0 0 {name=l204 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -100 1050 0 0 {name=l205 sig_type=std_logic lab=vss}
T {wire estimate} -60 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 20 1020 0 0 {name=Cw4 m=1 value=1f}
C {devices/lab_pin.sym} 20 990 0 0 {name=l206 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l207 sig_type=std_logic lab=vss}
T {wire estimate} 60 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 140 1020 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 140 990 0 0 {name=l208 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 140 1050 0 0 {name=l209 sig_type=std_logic lab=vss}
T {wire estimate} 180 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1020 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 260 990 0 0 {name=l210 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l211 sig_type=std_logic lab=vss}
T {wire estimate} 300 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 1020 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} 380 990 0 0 {name=l212 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l213 sig_type=std_logic lab=vss}
T {wire estimate} 420 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1020 0 0 {name=Cw8 m=1 value=3f}
C {devices/lab_pin.sym} 500 990 0 0 {name=l214 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l215 sig_type=std_logic lab=vss}
T {wire estimate} 540 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1020 0 0 {name=Cw9 m=1 value=1f}
C {devices/lab_pin.sym} 620 990 0 0 {name=l216 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l217 sig_type=std_logic lab=vss}
T {wire estimate} 660 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 740 1020 0 0 {name=Cw10 m=1 value=1f}
C {devices/lab_pin.sym} 740 990 0 0 {name=l218 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 740 1050 0 0 {name=l219 sig_type=std_logic lab=vss}
T {wire estimate} 780 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 860 1020 0 0 {name=Cw11 m=1 value=1f}
C {devices/lab_pin.sym} 860 990 0 0 {name=l220 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l221 sig_type=std_logic lab=vss}
T {wire estimate} 900 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1020 0 0 {name=Cw12 m=1 value=1f}
C {devices/lab_pin.sym} 980 990 0 0 {name=l222 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l223 sig_type=std_logic lab=vss}
T {wire estimate} 1020 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1020 0 0 {name=Cw13 m=1 value=2f}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l224 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 1100 1050 0 0 {name=l225 sig_type=std_logic lab=vss}
T {wire estimate} 1140 975 0 0 0.2 0.2 {}
