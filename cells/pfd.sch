v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 330 -20 0 0 {name=l0 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 330 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 330 20 0 0 {name=l2 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 510 -20 0 1 {name=l3 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 510 0 0 1 {name=l4 sig_type=std_logic lab=upqb}
T {kit flop, D tied high} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 200 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 330 180 0 0 {name=l5 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 330 200 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 330 220 0 0 {name=l7 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 510 180 0 1 {name=l8 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 510 200 0 1 {name=l9 sig_type=std_logic lab=dnqb}
T {same flop as xup for matched delay} 510 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 840 600 0 0 {name=xiu VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 800 600 0 0 {name=l40 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 880 600 0 1 {name=l41 sig_type=std_logic lab=upr}
T {keeps the NAND's Miller load off upq} 930 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 840 800 0 0 {name=xid VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 800 800 0 0 {name=l42 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 880 800 0 1 {name=l43 sig_type=std_logic lab=dnr}
T {same as xiu} 930 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 840 0 0 0 {name=xand VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l10 sig_type=std_logic lab=upr}
C {devices/lab_pin.sym} 780 20 0 0 {name=l11 sig_type=std_logic lab=dnr}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=both}
T {low once both outputs are high} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 840 200 0 0 {name=xdly VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 800 200 0 0 {name=l13 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 880 200 0 1 {name=l14 sig_type=std_logic lab=bothd}
T {sets the reset pulse, 250 ps fast to 1 ns slow} 930 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 840 400 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 780 380 0 0 {name=l15 sig_type=std_logic lab=bothd}
C {devices/lab_pin.sym} 780 420 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 900 400 0 1 {name=l17 sig_type=std_logic lab=rstb}
T {en low holds both flops in reset} 930 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1260 0 0 0 {name=xbu VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l19 sig_type=std_logic lab=up}
T {isolates the reset node from the pump input} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1260 200 0 0 {name=xbd VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l20 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l21 sig_type=std_logic lab=dn}
T {same as xbu} 1350 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l22 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l23 sig_type=std_logic lab=vss}
T {wire estimate} 1770 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 200 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l24 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l25 sig_type=std_logic lab=vss}
T {wire estimate} 1770 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 400 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l26 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l27 sig_type=std_logic lab=vss}
T {wire estimate} 1770 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 600 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l28 sig_type=std_logic lab=bothd}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l29 sig_type=std_logic lab=vss}
T {wire estimate} 1770 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 800 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l30 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1680 830 0 0 {name=l31 sig_type=std_logic lab=vss}
T {wire estimate} 1770 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1000 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 970 0 0 {name=l44 sig_type=std_logic lab=upr}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l45 sig_type=std_logic lab=vss}
T {wire estimate} 1770 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1200 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1680 1170 0 0 {name=l46 sig_type=std_logic lab=dnr}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l47 sig_type=std_logic lab=vss}
T {wire estimate} 1770 1180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=ref}
C {devices/ipin.sym} -300 30 0 0 {name=p1 lab=div}
C {devices/ipin.sym} -300 60 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 90 0 0 {name=p3 lab=up}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -300 150 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p6 lab=vss}
T {------------------------------------------------------------
pfd.sch: tri-state phase-frequency detector
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
T {Flip-flops} 380 -200 0 0 0.35 0.35 {}
T {Reset path} 800 -200 0 0 0.35 0.35 {}
T {Output buffers} 1220 -200 0 0 0.35 0.35 {}
T {Wire loads} 1640 -200 0 0 0.35 0.35 {}
