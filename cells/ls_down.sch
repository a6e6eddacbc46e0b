v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ls_down.sch: CML to CMOS shifter for the clock
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -900 -520 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -900 -480 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -900 -440 0 0 {name=p5 lab=vdd33}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 -250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l8 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -320 -250 0 1 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l10 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l11 sig_type=std_logic lab=vss}
T {follower} -255 -238 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -300 -50 0 0 {name=R1 w=0.5u l=73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l12 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} -300 -20 0 0 {name=l13 sig_type=std_logic lab=gp}
T {38 kOhm, drops 1.5 V at 40 uA} -255 -38 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} -180 -50 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l14 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l15 sig_type=std_logic lab=gp}
T {100 fF, passes the edge across R and its own parasitic} -135 -38 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l16 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -320 200 0 1 {name=l17 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} -280 230 0 0 {name=l18 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -280 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {copies the replica current} -255 212 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -300 350 0 0 {name=R4 w=0.5u l=10.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 320 0 0 {name=l110 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -300 380 0 0 {name=l111 sig_type=std_logic lab=lp}
T {matches R6} -255 362 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} -100 -250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -80 -280 0 0 {name=l20 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -120 -250 0 1 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l23 sig_type=std_logic lab=vss}
T {follower} -55 -238 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -100 -50 0 0 {name=R2 w=0.5u l=73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l24 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l25 sig_type=std_logic lab=gn}
T {38 kOhm, drops 1.5 V at 40 uA} -55 -38 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 20 -50 0 0 {name=C2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l27 sig_type=std_logic lab=gn}
T {100 fF, passes the edge across R and its own parasitic} 65 -38 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 170 0 0 {name=l28 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -120 200 0 1 {name=l29 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} -80 230 0 0 {name=l30 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -80 200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {copies the replica current} -55 212 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -100 350 0 0 {name=R5 w=0.5u l=10.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 320 0 0 {name=l112 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -100 380 0 0 {name=l113 sig_type=std_logic lab=ln}
T {matches R6} -55 362 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l32 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 130 0 0 1 {name=l33 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 170 30 0 0 {name=l34 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 170 0 0 0 {name=l35 sig_type=std_logic lab=vss}
T {thin oxide pair, gates near 1.1 V} 195 12 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l36 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 0 0 1 {name=l37 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l38 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 320 0 0 0 {name=l39 sig_type=std_logic lab=vss}
T {thin oxide pair, gates near 1.1 V} 345 12 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 250 0 0 {name=M5 l=0.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 220 0 0 {name=l40 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 130 250 0 1 {name=l41 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 170 280 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 250 0 0 {name=l43 sig_type=std_logic lab=vss}
T {150 uA, leaves room for the pair at 1.14 V} 195 262 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 250 0 0 {name=M6 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 220 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 430 250 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 470 280 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 250 0 0 {name=l47 sig_type=std_logic lab=vss}
T {reference diode, 50 uA} 495 262 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -170 0 0 {name=l48 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 130 -200 0 1 {name=l49 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 170 -230 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 -200 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {mirror load, wide for headroom at 1.14 V} 195 -188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l52 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l53 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {mirror load, wide for headroom at 1.14 V} 345 -188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l56 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l57 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {trips above the dp floor near ts} 645 -148 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l60 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l61 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l63 sig_type=std_logic lab=vss}
T {restores the rail} 645 -28 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 -100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 -100 0 1 {name=l64 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l65 sig_type=std_logic lab=out}
T {drives three flop clocks} 845 -88 0 0 0.16 0.16 {}
C {devices/capa.sym} 600 150 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 120 0 0 {name=l66 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 600 180 0 0 {name=l67 sig_type=std_logic lab=vss}
T {wire estimate} 645 162 0 0 0.16 0.16 {}
C {devices/capa.sym} 700 150 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 120 0 0 {name=l68 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 180 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire estimate} 745 162 0 0 0.16 0.16 {}
C {devices/capa.sym} 800 150 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 120 0 0 {name=l70 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 800 180 0 0 {name=l71 sig_type=std_logic lab=vss}
T {wire estimate} 845 162 0 0 0.16 0.16 {}
C {devices/capa.sym} 900 150 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 120 0 0 {name=l72 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 900 180 0 0 {name=l73 sig_type=std_logic lab=vss}
T {wire estimate} 945 162 0 0 0.16 0.16 {}
C {devices/capa.sym} 1000 150 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l74 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l75 sig_type=std_logic lab=vss}
T {wire estimate} 1045 162 0 0 0.16 0.16 {}
C {devices/capa.sym} 1100 150 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l76 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l77 sig_type=std_logic lab=vss}
T {wire estimate} 1145 162 0 0 0.16 0.16 {}
C {devices/capa.sym} 1200 150 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l78 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l79 sig_type=std_logic lab=vss}
T {wire estimate} 1245 162 0 0 0.16 0.16 {}
C {devices/capa.sym} 1300 150 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l80 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l81 sig_type=std_logic lab=vss}
T {wire estimate} 1345 162 0 0 0.16 0.16 {}
T {gate clamp} 1500 -460 0 0 0.4 0.4 {}
T {The bias enable reaches the cell as ibias. M20 (0.6 of M6) holds idle low against M21 while the bias runs.
Once the bias current falls to 15 to 35 %, idle rises, M22 pulls x2 low and M11, M12 hold gp and gn near
0.8 V. The sinks are limited by M17 and M18 at eight times the bias, so they keep their 39 uA until the bias
has fallen to about a tenth and the clamp is on first. With x2 low, M23 and R8 add to the pull-up, so the
clamp lets go at the bias start only near half the bias, when the sinks carry their current. M15 keeps x2
low while vdd is down. Thin oxide is safe for M11, M12 and M21 to M23, because no terminal of theirs goes
above gp, gn or vdd.} 1500 -420 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l83 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l84 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l85 sig_type=std_logic lab=gp}
T {own well, 1 um to catch the gates as the bias stops} 1545 -188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l87 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l88 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l89 sig_type=std_logic lab=gn}
T {own well, 1 um to catch the gates as the bias stops} 1945 -188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 50 0 0 {name=M14 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l94 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1880 50 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 50 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {1.4 uA pull-up} 1945 62 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 50 0 0 {name=M15 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 20 0 0 {name=l98 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2280 50 0 1 {name=l99 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} 2320 80 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 50 0 0 {name=l101 sig_type=std_logic lab=vss}
T {keeps the clamps on while vdd is down} 2345 62 0 0 0.16 0.16 {}
C {devices/capa.sym} 2300 300 0 0 {name=Cw9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l108 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l109 sig_type=std_logic lab=vss}
T {wire estimate} 2345 312 0 0 0.16 0.16 {}
T {sink replica} -900 400 0 0 0.4 0.4 {}
T {The sinks copy the current of a replica of one input branch, which runs from vdd33 (the CML high level)
through a matched follower and rppd into the diode M16 and R6. gp and gn then sit at gr, one VGS of M16
plus the drop on R6, whatever vdd33, VBE, the rppd corner or ibias, and R6 sets ts near 0.3 V. Each sink
sees the same VDS as M16, so the copy holds and the gates stay high impedance. M17 to M19 turn all three
legs off with the bias, as the first cut's sinks were. A follower that conducts a few uA while both
supplies ramp together stops ngspice at the fast corner (timestep too small).} -900 440 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} -700 650 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -680 620 0 0 {name=l114 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -720 650 0 1 {name=l115 sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -680 680 0 0 {name=l116 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} -680 650 0 0 {name=l117 sig_type=std_logic lab=vss}
T {matches Q1, Q2} -655 662 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -700 850 0 0 {name=R3 w=0.5u l=73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -700 820 0 0 {name=l118 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} -700 880 0 0 {name=l119 sig_type=std_logic lab=gr}
T {matches R1, R2} -655 862 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1000 0 0 {name=M16 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 970 0 0 {name=l120 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} -520 1000 0 1 {name=l121 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} -480 1030 0 0 {name=l122 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -480 1000 0 0 {name=l123 sig_type=std_logic lab=vss}
T {39 uA at tt} -455 1012 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -500 1150 0 0 {name=R6 w=0.5u l=10.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 1120 0 0 {name=l124 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -500 1180 0 0 {name=l125 sig_type=std_logic lab=lr}
T {5.5 kOhm, sets ts near 0.3 V with M19 in deep triode} -455 1162 0 0 0.16 0.16 {}
C {devices/capa.sym} 1400 150 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l126 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l127 sig_type=std_logic lab=vss}
T {wire estimate} 1445 162 0 0 0.16 0.16 {}
C {devices/capa.sym} 1500 300 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l128 sig_type=std_logic lab=gr}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l129 sig_type=std_logic lab=vss}
T {wire estimate} 1545 312 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 500 0 0 {name=M17 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 0 {name=l130 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} -320 500 0 1 {name=l131 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -280 530 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 500 0 0 {name=l133 sig_type=std_logic lab=vss}
T {400 uA limit, holds 39 uA down to a tenth of the bias} -255 512 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 500 0 0 {name=M18 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 470 0 0 {name=l134 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} -120 500 0 1 {name=l135 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -80 530 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 500 0 0 {name=l137 sig_type=std_logic lab=vss}
T {400 uA limit, holds 39 uA down to a tenth of the bias} -55 512 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1300 0 0 {name=M19 l=0.5u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 1270 0 0 {name=l138 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} -520 1300 0 1 {name=l139 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -480 1330 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 1300 0 0 {name=l141 sig_type=std_logic lab=vss}
T {matches M17, M18} -455 1312 0 0 0.16 0.16 {}
T {bias stop detector} 1500 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M20 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l142 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l143 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l145 sig_type=std_logic lab=vss}
T {0.6 of M6, 23 to 25 uA at the lowest bias of 43 uA} 1545 612 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 600 0 0 {name=M21 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l146 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {4 to 11 uA, M20 keeps twice that at 43 uA} 1945 612 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l150 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2280 600 0 1 {name=l151 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l153 sig_type=std_logic lab=vss}
T {sets the clamp well ahead of the sinks} 2345 612 0 0 0.16 0.16 {}
C {devices/capa.sym} 2600 300 0 0 {name=Cw12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l156 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l157 sig_type=std_logic lab=vss}
T {wire estimate} 2645 312 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l160 sig_type=std_logic lab=assist}
C {devices/lab_pin.sym} 2680 600 0 1 {name=l161 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {switch, on while the clamp is on} 2745 612 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2700 800 0 0 {name=R8 w=0.5u l=147u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 770 0 0 {name=l164 sig_type=std_logic lab=assist}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l165 sig_type=std_logic lab=idle}
T {76 kOhm, sets the release near half the bias} 2745 812 0 0 0.16 0.16 {}
C {devices/capa.sym} 2800 300 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l166 sig_type=std_logic lab=assist}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l167 sig_type=std_logic lab=vss}
T {wire estimate} 2845 312 0 0 0.16 0.16 {}
