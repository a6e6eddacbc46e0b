v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 0 0 0 {name=xinv VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 380 0 0 0 {name=l0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 460 0 0 1 {name=l1 sig_type=std_logic lab=inb}
T {drives the complementary pull-down} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l2 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 860 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l5 sig_type=std_logic lab=vss}
T {1.2 V gate drive must overpower M3} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 200 0 0 {name=l7 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 860 230 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l9 sig_type=std_logic lab=vss}
T {mirror of M1} 930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 1 {name=l10 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 400 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 860 370 0 1 {name=l12 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 860 400 0 1 {name=l13 sig_type=std_logic lab=vdd33}
T {weak so that the latch flips at 1.2 V drive} 930 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 600 0 0 {name=l15 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 860 570 0 1 {name=l16 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 860 600 0 1 {name=l17 sig_type=std_logic lab=vdd33}
T {mirror of M3} 930 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l19 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {static load only} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l23 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l24 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l25 sig_type=std_logic lab=vdd33}
T {balanced with M5} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l26 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l29 sig_type=std_logic lab=vss}
T {static load only} 1350 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l30 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l32 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l33 sig_type=std_logic lab=vdd33}
T {balanced with M7} 1350 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 0 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l34 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l35 sig_type=std_logic lab=vss}
T {wire estimate} 1770 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 200 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l36 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l37 sig_type=std_logic lab=vss}
T {wire estimate} 1770 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l38 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l39 sig_type=std_logic lab=vss}
T {wire estimate} 1770 380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -300 30 0 0 {name=p1 lab=out}
C {devices/opin.sym} -300 60 0 0 {name=p2 lab=outb}
C {devices/iopin.sym} -300 90 0 0 {name=p3 lab=vdd33}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 150 0 0 {name=p5 lab=vss}
T {------------------------------------------------------------
ls_static.sch: static 1.2 V to 3.3 V level shifter
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
T {Input inverter} 380 -200 0 0 0.35 0.35 {}
T {Latch} 800 -200 0 0 0.35 0.35 {}
T {Output inverters} 1220 -200 0 0 0.35 0.35 {}
T {Wire loads} 1640 -200 0 0 0.35 0.35 {}
