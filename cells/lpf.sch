v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l0 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 420 30 0 0 {name=l1 sig_type=std_logic lab=c1node}
T {10 kOhm, sets the zero with C1} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=C1A model=cap_cmim w=89.39u l=89.39u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l2 sig_type=std_logic lab=c1node}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 sig_type=std_logic lab=vss}
T {C1 = 4 x 12 pF, integrator} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=C1B model=cap_cmim w=89.39u l=89.39u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l4 sig_type=std_logic lab=c1node}
C {devices/lab_pin.sym} 420 430 0 0 {name=l5 sig_type=std_logic lab=vss}
T {C1 part} 510 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=C1C model=cap_cmim w=89.39u l=89.39u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l6 sig_type=std_logic lab=c1node}
C {devices/lab_pin.sym} 420 630 0 0 {name=l7 sig_type=std_logic lab=vss}
T {C1 part} 510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=C1D model=cap_cmim w=89.39u l=89.39u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l8 sig_type=std_logic lab=c1node}
C {devices/lab_pin.sym} 420 830 0 0 {name=l9 sig_type=std_logic lab=vss}
T {C1 part} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C2 model=cap_cmim w=31.57u l=31.57u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l10 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 840 30 0 0 {name=l11 sig_type=std_logic lab=vss}
T {1.5 pF, C1/C2 = 32 for phase margin} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=R3 w=1u l=77.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 170 0 0 {name=l12 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 840 230 0 0 {name=l13 sig_type=std_logic lab=vctrl}
T {20 kOhm, third pole near 27 MHz} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=C3 model=cap_cmim w=12.73u l=12.73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 840 430 0 0 {name=l15 sig_type=std_logic lab=vss}
T {0.245 pF, 0.3 pF with the ring_ctrl input and wire} 930 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l16 sig_type=std_logic lab=cpout}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l17 sig_type=std_logic lab=vss}
T {wire estimate} 1350 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 200 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l18 sig_type=std_logic lab=c1node}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l19 sig_type=std_logic lab=vss}
T {wire estimate} 1350 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 400 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l20 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l21 sig_type=std_logic lab=vss}
T {wire estimate} 1350 380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=cpout}
C {devices/iopin.sym} -300 30 0 0 {name=p1 lab=c1node}
C {devices/iopin.sym} -300 60 0 0 {name=p2 lab=vctrl}
C {devices/iopin.sym} -300 90 0 0 {name=p3 lab=vss}
T {------------------------------------------------------------
lpf.sch: third-order passive loop filter
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
T {Zero and integrator} 380 -200 0 0 0.35 0.35 {}
T {Ripple and third pole} 800 -200 0 0 0.35 0.35 {}
T {Wire loads} 1220 -200 0 0 0.35 0.35 {}
