v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ls_up.sch: CMOS to CML shifter
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -900 -560 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -900 -520 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -900 -480 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -900 -440 0 0 {name=p5 lab=vdd33}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 -360 0 0 {name=p7 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -540 0 0 1 {name=l8 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -460 0 0 0 {name=l9 sig_type=std_logic lab=inb}
T {small load on div_clk} -455 12 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -350 -100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -390 -100 0 1 {name=l10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -310 -100 0 0 {name=l11 sig_type=std_logic lab=drvp}
T {drives the thick-oxide gate} -305 -88 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -350 100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -390 100 0 1 {name=l12 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -310 100 0 0 {name=l13 sig_type=std_logic lab=drvn}
T {drives the thick-oxide gate} -305 112 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 1 {name=l15 sig_type=std_logic lab=drvp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {thick oxide, 1.2 V gate swing steers fully} 45 12 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=M2 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 230 0 0 1 {name=l19 sig_type=std_logic lab=drvn}
C {devices/lab_pin.sym} 270 30 0 0 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 270 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {matches M1} 295 12 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M3 l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 250 0 1 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 280 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=vss}
T {100 uA, 2x mirror} 45 262 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 250 0 0 {name=M4 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 230 250 0 1 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 270 280 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 250 0 0 {name=l29 sig_type=std_logic lab=vss}
T {reference diode, 50 uA} 295 262 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=R1 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l30 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l31 sig_type=std_logic lab=outn}
T {3 kOhm, 300 mV at 100 uA} 45 -238 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 250 -250 0 0 {name=R2 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -280 0 0 {name=l32 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 250 -220 0 0 {name=l33 sig_type=std_logic lab=outp}
T {3 kOhm, 300 mV at 100 uA} 295 -238 0 0 0.16 0.16 {}
C {devices/capa.sym} 500 -150 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l35 sig_type=std_logic lab=vss}
T {wire estimate, to cell 1} 545 -138 0 0 0.16 0.16 {}
C {devices/capa.sym} 600 -150 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l36 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l37 sig_type=std_logic lab=vss}
T {wire estimate, to cell 1} 645 -138 0 0 0.16 0.16 {}
C {devices/capa.sym} 700 -150 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l38 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l39 sig_type=std_logic lab=vss}
T {wire estimate} 745 -138 0 0 0.16 0.16 {}
C {devices/capa.sym} 900 -150 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l40 sig_type=std_logic lab=drvp}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l41 sig_type=std_logic lab=vss}
T {wire estimate} 945 -138 0 0 0.16 0.16 {}
C {devices/capa.sym} 1000 -150 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l42 sig_type=std_logic lab=drvn}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l43 sig_type=std_logic lab=vss}
T {wire estimate} 1045 -138 0 0 0.16 0.16 {}
C {devices/capa.sym} 800 -150 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l45 sig_type=std_logic lab=vss}
T {wire estimate} 845 -138 0 0 0.16 0.16 {}
