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
C {devices/lab_pin.sym} -90 -480 0 0 {name=l8 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 90 -520 0 0 {name=l9 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} 90 -500 0 0 {name=l10 sig_type=std_logic lab=sync1_n}
T {first stage, may go metastable} 40 -545 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -500 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 210 -520 0 0 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 210 -500 0 0 {name=l12 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} 210 -480 0 0 {name=l13 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 390 -520 0 0 {name=l14 sig_type=std_logic lab=sync2}
C {devices/lab_pin.sym} 390 -500 0 0 {name=l15 sig_type=std_logic lab=sync2_n}
T {second stage, a full cycle to resolve} 340 -545 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 -500 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 510 -500 0 0 {name=l16 sig_type=std_logic lab=sync2}
C {devices/lab_pin.sym} 510 -520 0 0 {name=l17 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 510 -480 0 0 {name=l18 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 690 -520 0 0 {name=l19 sig_type=std_logic lab=pass}
T {open while ck is high} 640 -545 0 0 0.2 0.2 {}
T {The latch opens one inverter after ck rises. Its 200 to 250 ps from gate to pass is longer than
half a period at 3.2 GHz, so pass moves in the low phase of ck and the NAND never sees it change.
Opened by ck itself, the same delay put pass inside the next high phase.} 510 -660 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch clock, as light on ck as the latch was} 840 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l300 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l301 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 -590 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -440 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l304 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l305 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 -410 0 0 {name=l306 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -440 0 0 {name=l307 sig_type=std_logic lab=vss}
T {idle timer} -100 -300 0 0 0.4 0.4 {}
T {hold_n clears the synchroniser only after en has stayed low for about 4 ns, when it
is already empty at any clock above 1 GHz, so the clear never cuts a pulse. It keeps
sync2 and pass low when the ring runs too fast for the flip-flops to follow en.
Any high level on en recharges idle at once and restarts the timer.} -100 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -100 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l21 sig_type=std_logic lab=en_n}
T {drives the timer switches} 40 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l22 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l23 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {recharges idle within 50 ps} 240 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=MN4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l26 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l27 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l29 sig_type=std_logic lab=vss}
T {about 2 uA, long for a slow discharge} 240 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 -40 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -70 0 0 {name=l30 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l31 sig_type=std_logic lab=vss}
T {24 fF timing cap} 400 -85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 600 -100 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l32 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l33 sig_type=std_logic lab=hold_n}
T {squares the slow idle ramp} 640 -145 0 0 0.2 0.2 {}
T {clock gate and driver} -100 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN1 l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l34 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} -20 250 0 0 {name=l35 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 20 280 0 0 {name=l36 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 250 0 0 {name=l37 sig_type=std_logic lab=vss}
T {pass next to the output, so that ck only moves the stack node while the gate is closed} 40 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MN2 l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 340 0 0 {name=l38 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} -20 370 0 0 {name=l39 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 370 0 0 {name=l41 sig_type=std_logic lab=vss}
T {same as MN1, stacked, wide enough for full swing at ss} 40 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MP1 l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 180 0 0 {name=l42 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 180 150 0 0 {name=l43 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 120 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 150 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {sized for equal edges at gated_n} 240 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 150 0 0 {name=MP2 l=0.13u w=3.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 180 0 0 {name=l46 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 340 150 0 0 {name=l47 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 380 120 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 150 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {same as MP1} 400 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MP3 l=0.13u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 180 0 0 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 150 0 0 {name=l51 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 620 120 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 150 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {100 fF at the ring top} 640 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN3 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l54 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 300 0 0 {name=l55 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 620 330 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l57 sig_type=std_logic lab=vss}
T {P/N 3:1, sets the duty cycle with MPA and MNB} 640 255 0 0 0.2 0.2 {}
T {wire estimates} -380 500 0 0 0.4 0.4 {}
C {devices/capa.sym} -340 620 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} -340 590 0 0 {name=l58 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} -340 650 0 0 {name=l59 sig_type=std_logic lab=vss}
T {wire estimate} -300 575 0 0 0.2 0.2 {}
C {devices/capa.sym} -220 620 0 0 {name=Cw2 m=1 value=2f}
C {devices/lab_pin.sym} -220 590 0 0 {name=l60 sig_type=std_logic lab=sync2}
C {devices/lab_pin.sym} -220 650 0 0 {name=l61 sig_type=std_logic lab=vss}
T {wire estimate} -180 575 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 620 0 0 {name=Cw3 m=1 value=2f}
C {devices/lab_pin.sym} -100 590 0 0 {name=l62 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} -100 650 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wire estimate} -60 575 0 0 0.2 0.2 {}
C {devices/capa.sym} 20 620 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 20 590 0 0 {name=l64 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 650 0 0 {name=l65 sig_type=std_logic lab=vss}
T {wire estimate} 60 575 0 0 0.2 0.2 {}
C {devices/capa.sym} 140 620 0 0 {name=Cw5 m=1 value=3f}
C {devices/lab_pin.sym} 140 590 0 0 {name=l66 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 140 650 0 0 {name=l67 sig_type=std_logic lab=vss}
T {wire estimate} 180 575 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 620 0 0 {name=Cw6 m=1 value=1f}
C {devices/lab_pin.sym} 260 590 0 0 {name=l68 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 260 650 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire estimate} 300 575 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 620 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} 380 590 0 0 {name=l70 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 380 650 0 0 {name=l71 sig_type=std_logic lab=vss}
T {wire estimate} 420 575 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 620 0 0 {name=Cw8 m=1 value=1f}
C {devices/lab_pin.sym} 500 590 0 0 {name=l72 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 500 650 0 0 {name=l73 sig_type=std_logic lab=vss}
T {wire estimate} 540 575 0 0 0.2 0.2 {}
T {driver taper} 800 -40 0 0 0.4 0.4 {}
T {The NAND pulls down through two devices in series, so its falling edge is the slow one. MPA and MNB
are sized up against MNA and MPB to win that time back. At 3.2 GHz and ss the duty cycle moves by
about 7 points for 0.5 um of MPA.} 800 0 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPA l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 180 0 0 {name=l120 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 780 150 0 0 {name=l121 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 820 120 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 150 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {strong pull-up} 840 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l124 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 780 300 0 0 {name=l125 sig_type=std_logic lab=gated_n}
C {devices/lab_pin.sym} 820 330 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l127 sig_type=std_logic lab=vss}
T {weak pull-down} 840 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPB l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l128 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 980 150 0 0 {name=l129 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {fan-out of three into MP3 and MN3} 1040 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l132 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 980 300 0 0 {name=l133 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l135 sig_type=std_logic lab=vss}
T {P/N 2.5:1} 1040 255 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 620 0 0 {name=Cw9 m=1 value=1f}
C {devices/lab_pin.sym} 620 590 0 0 {name=l136 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 620 650 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 620 0 0 {name=Cw10 m=1 value=2f}
C {devices/lab_pin.sym} 740 590 0 0 {name=l138 sig_type=std_logic lab=drv_n}
C {devices/lab_pin.sym} 740 650 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 620 0 0 {name=Cw11 m=1 value=1f}
C {devices/lab_pin.sym} 860 590 0 0 {name=l308 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 860 650 0 0 {name=l309 sig_type=std_logic lab=vss}
