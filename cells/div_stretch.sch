v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
div_stretch.sch: div_clk pulse stretch
------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -360 0 0 {name=p1 lab=in}
C {devices/opin.sym} -380 -320 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -380 -280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -380 -240 0 0 {name=p4 lab=vss}
T {delayed copy} -40 -420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 0 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l2 sig_type=std_logic lab=late}
T {sd2 rises before in falls at every corner (213 ps of overlap at fast);
sd1 is too short at fast and sd3 splits the pulse at slow} -40 -380 0 0 0.16 0.16 {}
T {OR of the pulse and its copy} 260 -420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 300 -300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 240 -320 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l4 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l5 sig_type=std_logic lab=out}
