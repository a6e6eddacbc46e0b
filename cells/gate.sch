v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gate.sch: glitch-free output clock gate
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -560 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -380 -520 0 0 {name=p2 lab=en}
C {devices/opin.sym} -380 -480 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -380 -440 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -380 -400 0 0 {name=p5 lab=vss}
T {enable synchroniser} -100 -660 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -500 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -520 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -90 -500 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -90 -480 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 90 -520 0 0 {name=l9 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} 90 -500 0 0 {name=l10 sig_type=std_logic lab=sync1_n}
T {cleared at once by en low} 40 -545 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -500 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 210 -520 0 0 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 210 -500 0 0 {name=l12 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} 210 -480 0 0 {name=l13 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 390 -520 0 0 {name=l14 sig_type=std_logic lab=sync2}
C {devices/lab_pin.sym} 390 -500 0 0 {name=l15 sig_type=std_logic lab=sync2_n}
T {second stage, resolves x1} 340 -545 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 -500 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 510 -500 0 0 {name=l16 sig_type=std_logic lab=sync2}
C {devices/lab_pin.sym} 510 -520 0 0 {name=l17 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 510 -480 0 0 {name=l18 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 690 -520 0 0 {name=l19 sig_type=std_logic lab=pass}
T {open while ck is low} 640 -545 0 0 0.2 0.2 {}
T {delayed clear} -100 -300 0 0 0.4 0.4 {}
T {hold_n falls about 2 ns after en and rises with it. By then the synchroniser has
emptied at any clock above 2 GHz, so the clear never cuts a pulse. It keeps sync2
and pass low when the ring runs too fast for the flip-flops to follow en.} -100 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 -120 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 -120 0 0 {name=l21 sig_type=std_logic lab=delay1}
T {about 0.35 ns each} 40 -165 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 160 -120 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l22 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l23 sig_type=std_logic lab=delay2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 320 -120 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l24 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l25 sig_type=std_logic lab=delay3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 480 -120 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l26 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l27 sig_type=std_logic lab=delay4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 640 -120 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l28 sig_type=std_logic lab=delay4}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l29 sig_type=std_logic lab=delay5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 -120 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l30 sig_type=std_logic lab=delay5}
C {devices/lab_pin.sym} 840 -120 0 0 {name=l31 sig_type=std_logic lab=delay6}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1000 -120 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l32 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l33 sig_type=std_logic lab=delay6}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l34 sig_type=std_logic lab=hold_n}
T {clock gate and driver} -100 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l35 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} -20 250 0 0 {name=l36 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 280 0 0 {name=l37 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 250 0 0 {name=l38 sig_type=std_logic lab=vss}
T {ck next to the output for speed} 40 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 340 0 0 {name=l39 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} -20 370 0 0 {name=l40 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 20 400 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 370 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MP1 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 180 0 0 {name=l43 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 180 150 0 0 {name=l44 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 120 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 150 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {sized for equal edges at gated_n} 240 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 150 0 0 {name=MP2 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 180 0 0 {name=l47 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 340 150 0 0 {name=l48 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 380 120 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 150 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MP3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 180 0 0 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 150 0 0 {name=l52 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 620 120 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 150 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {100 fF in 30 ps, P/N set for 50 % duty} 640 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 300 0 0 {name=l56 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 620 330 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire estimates} -380 500 0 0 0.4 0.4 {}
C {devices/capa.sym} -340 620 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} -340 590 0 0 {name=l59 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} -340 650 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} -220 620 0 0 {name=Cw2 m=1 value=2f}
C {devices/lab_pin.sym} -220 590 0 0 {name=l61 sig_type=std_logic lab=sync2}
C {devices/lab_pin.sym} -220 650 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} -100 620 0 0 {name=Cw3 m=1 value=2f}
C {devices/lab_pin.sym} -100 590 0 0 {name=l63 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} -100 650 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 20 620 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 20 590 0 0 {name=l65 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 650 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 620 0 0 {name=Cw5 m=1 value=3f}
C {devices/lab_pin.sym} 140 590 0 0 {name=l67 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 140 650 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 620 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 260 590 0 0 {name=l69 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 260 650 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 380 620 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} 380 590 0 0 {name=l71 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 380 650 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 620 0 0 {name=Cw8 m=1 value=1f}
C {devices/lab_pin.sym} 500 590 0 0 {name=l73 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 500 650 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/capa.sym} 620 620 0 0 {name=Cw9 m=1 value=1f}
C {devices/lab_pin.sym} 620 590 0 0 {name=l75 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 620 650 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 620 0 0 {name=Cw10 m=1 value=1f}
C {devices/lab_pin.sym} 740 590 0 0 {name=l77 sig_type=std_logic lab=delay4}
C {devices/lab_pin.sym} 740 650 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 620 0 0 {name=Cw11 m=1 value=1f}
C {devices/lab_pin.sym} 860 590 0 0 {name=l79 sig_type=std_logic lab=delay5}
C {devices/lab_pin.sym} 860 650 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 620 0 0 {name=Cw12 m=1 value=1f}
C {devices/lab_pin.sym} 980 590 0 0 {name=l81 sig_type=std_logic lab=delay6}
C {devices/lab_pin.sym} 980 650 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire estimate} -360 680 0 0 0.2 0.2 {}
