v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
outbuf.sch: CML to 1.2 V CMOS output buffer
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -560 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -380 -520 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -380 -480 0 0 {name=p3 lab=out}
C {devices/opin.sym} -380 -460 0 0 {name=p8 lab=out_n}
C {devices/ipin.sym} -380 -440 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -380 -400 0 0 {name=p5 lab=vdd33}
C {devices/iopin.sym} -380 -360 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -380 -320 0 0 {name=p7 lab=vss}
T {inverters, AC coupled} -60 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -40 -450 0 0 {name=CP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -480 0 0 {name=l8 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} -40 -420 0 0 {name=l9 sig_type=std_logic lab=ap}
T {96 fF, about 8x the inverter input} 0 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -510 0 0 {name=MP1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l10 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 140 -510 0 0 {name=l11 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 -540 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -510 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {self-biased at its trip point, wide for gain at 4.6 GHz} 200 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -390 0 0 {name=MN1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l14 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 140 -390 0 0 {name=l15 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -390 0 0 {name=l17 sig_type=std_logic lab=vss}
T {P/N 2:1 for a mid-rail trip point} 200 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -250 0 0 {name=RP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 -280 0 0 {name=l18 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 60 -220 0 0 {name=l19 sig_type=std_logic lab=bp}
T {20 kOhm bias feedback, corner below 0.5 GHz} 100 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -510 0 0 {name=MP2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l20 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 340 -510 0 0 {name=l21 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -510 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {as stage 1, full swing into the cross pair at the ring top at ss} 400 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -390 0 0 {name=MN2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l24 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 340 -390 0 0 {name=l25 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -390 0 0 {name=l27 sig_type=std_logic lab=vss}
T {P/N 2:1 as stage 1} 400 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -40 -50 0 0 {name=CN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l28 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l29 sig_type=std_logic lab=an}
T {96 fF, about 8x the inverter input} 0 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -110 0 0 {name=MP1n l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l30 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 140 -110 0 0 {name=l31 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -110 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {self-biased at its trip point, wide for gain at 4.6 GHz} 200 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 10 0 0 {name=MN1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l34 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 140 10 0 0 {name=l35 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 180 40 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 10 0 0 {name=l37 sig_type=std_logic lab=vss}
T {P/N 2:1 for a mid-rail trip point} 200 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 150 0 0 {name=RN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 120 0 0 {name=l38 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 60 180 0 0 {name=l39 sig_type=std_logic lab=bn}
T {20 kOhm bias feedback, corner below 0.5 GHz} 100 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -110 0 0 {name=MP2n l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l40 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l41 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -110 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {same P/N ratio, so the same trip point} 400 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 10 0 0 {name=MN2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l44 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 340 10 0 0 {name=l45 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 380 40 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 10 0 0 {name=l47 sig_type=std_logic lab=vss}
T {P/N 2:1 as stage 1} 400 -35 0 0 0.2 0.2 {}
T {cross-coupled pair} 520 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -510 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l48 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 580 -510 0 0 {name=l49 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {weak, pulls both sides into antiphase} 640 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -390 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l52 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 580 -390 0 0 {name=l53 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l55 sig_type=std_logic lab=vss}
T {weak keeper half} 640 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -110 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l56 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l57 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {mirror of MP3} 640 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 10 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l60 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 580 10 0 0 {name=l61 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 620 40 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 10 0 0 {name=l63 sig_type=std_logic lab=vss}
T {mirror of MN3} 640 -35 0 0 0.2 0.2 {}
T {output driver} 860 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -510 0 0 {name=MP5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l64 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -510 0 0 {name=l65 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {drives the gate clock pins, about 20 fF} 940 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -390 0 0 {name=MN5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l68 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -390 0 0 {name=l69 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -390 0 0 {name=l71 sig_type=std_logic lab=vss}
T {P side, sets clk_out duty near 51 % at 3.2 GHz} 940 -435 0 0 0.2 0.2 {}
T {bias termination} 860 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -50 0 0 {name=MN6 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l72 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l75 sig_type=std_logic lab=vss}
T {sinks the 50 uA share at about 1 V} 940 -95 0 0 0.2 0.2 {}
T {wire estimates} -380 300 0 0 0.4 0.4 {}
C {devices/capa.sym} -340 420 0 0 {name=Cw1 m=1 value=2f}
C {devices/lab_pin.sym} -340 390 0 0 {name=l76 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -340 450 0 0 {name=l77 sig_type=std_logic lab=vss}
T {wire estimate} -300 375 0 0 0.2 0.2 {}
C {devices/capa.sym} -220 420 0 0 {name=Cw2 m=1 value=2f}
C {devices/lab_pin.sym} -220 390 0 0 {name=l78 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -220 450 0 0 {name=l79 sig_type=std_logic lab=vss}
T {wire estimate} -180 375 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 420 0 0 {name=Cw3 m=1 value=2f}
C {devices/lab_pin.sym} -100 390 0 0 {name=l80 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -100 450 0 0 {name=l81 sig_type=std_logic lab=vss}
T {wire estimate} -60 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 20 420 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 20 390 0 0 {name=l82 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 450 0 0 {name=l83 sig_type=std_logic lab=vss}
T {wire estimate} 60 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 140 420 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 140 390 0 0 {name=l84 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 140 450 0 0 {name=l85 sig_type=std_logic lab=vss}
T {wire estimate} 180 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 420 0 0 {name=Cw6 m=1 value=2f}
C {devices/lab_pin.sym} 260 390 0 0 {name=l86 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 260 450 0 0 {name=l87 sig_type=std_logic lab=vss}
T {wire estimate} 300 375 0 0 0.2 0.2 {}
T {driver stage} 1160 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -510 0 0 {name=MP6p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l_MP6p_d sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1180 -510 0 0 {name=l_MP6p_g sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l_MP6p_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l_MP6p_b sig_type=std_logic lab=vdd}
T {equal loads on cp and cn} 1240 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -390 0 0 {name=MN6p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l_MN6p_d sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1180 -390 0 0 {name=l_MN6p_g sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l_MN6p_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l_MN6p_b sig_type=std_logic lab=vss}
T {P/N 2:1} 1240 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -110 0 0 {name=MP6n l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l_MP6n_d sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1180 -110 0 0 {name=l_MP6n_g sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l_MP6n_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l_MP6n_b sig_type=std_logic lab=vdd}
T {same as MP6p} 1240 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 10 0 0 {name=MN6n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l_MN6n_d sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1180 10 0 0 {name=l_MN6n_g sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l_MN6n_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l_MN6n_b sig_type=std_logic lab=vss}
T {same as MN6p} 1240 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -110 0 0 {name=MP7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=l_MP7_d sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l_MP7_g sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1460 -140 0 0 {name=l_MP7_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -110 0 0 {name=l_MP7_b sig_type=std_logic lab=vdd}
T {as MP5: out_n, the complement of out, clocks the gate's latches} 1480 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 10 0 0 {name=MN7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l_MN7_d sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l_MN7_g sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1460 40 0 0 {name=l_MN7_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 10 0 0 {name=l_MN7_b sig_type=std_logic lab=vss}
T {as MN5, so dp and dn match} 1480 -35 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 420 0 0 {name=Cw7 m=1 value=2f}
C {devices/lab_pin.sym} 420 390 0 0 {name=l_Cw7_p sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 420 450 0 0 {name=l_Cw7_m sig_type=std_logic lab=vss}
T {wire estimate} 460 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 420 0 0 {name=Cw8 m=1 value=2f}
C {devices/lab_pin.sym} 540 390 0 0 {name=l_Cw8_p sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 540 450 0 0 {name=l_Cw8_m sig_type=std_logic lab=vss}
T {wire estimate} 580 375 0 0 0.2 0.2 {}
T {input amplifier} -1000 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -900 -390 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -880 -420 0 0 {name=l_QP_C sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} -920 -390 0 1 {name=l_QP_B sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -880 -360 0 0 {name=l_QP_E sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -880 -390 0 0 {name=l_QP_S sig_type=std_logic lab=vss}
T {switched fully by the 0.24 V swing of cml_buf at -40 C} -860 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 -390 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -580 -420 0 0 {name=l_QN_C sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} -620 -390 0 1 {name=l_QN_B sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -580 -360 0 0 {name=l_QN_E sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -580 -390 0 0 {name=l_QN_S sig_type=std_logic lab=vss}
T {matches QP} -560 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -560 0 0 {name=RLP w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -900 -590 0 0 {name=l_RLP_P sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -900 -530 0 0 {name=l_RLP_M sig_type=std_logic lab=qp}
T {0.8 kOhm: 0.45 to 0.57 V swing, on side keeps VCE near 0.3 V at ff and 125 C} -860 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -560 0 0 {name=RLN w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 -590 0 0 {name=l_RLN_P sig_type=std_logic lab=vdd33}
C {devices/lab_pin.sym} -600 -530 0 0 {name=l_RLN_M sig_type=std_logic lab=qn}
T {matches RLP} -560 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -750 -250 0 0 {name=RT w=1e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -750 -280 0 0 {name=l_RT_P sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -750 -220 0 0 {name=l_RT_M sig_type=std_logic lab=vss}
T {3.6 kOhm tail, 0.6 mA; swing set by the rppd ratio, not the bias block's temperature drift} -710 -265 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 420 0 0 {name=Cw9 m=1 value=3f}
C {devices/lab_pin.sym} 660 390 0 0 {name=l_Cw9_p sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 660 450 0 0 {name=l_Cw9_m sig_type=std_logic lab=vss}
T {wire estimate} 700 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 420 0 0 {name=Cw10 m=1 value=3f}
C {devices/lab_pin.sym} 780 390 0 0 {name=l_Cw10_p sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 780 450 0 0 {name=l_Cw10_m sig_type=std_logic lab=vss}
T {wire estimate} 820 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 420 0 0 {name=Cw11 m=1 value=2f}
C {devices/lab_pin.sym} 900 390 0 0 {name=l_Cw11_p sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 450 0 0 {name=l_Cw11_m sig_type=std_logic lab=vss}
T {wire estimate} 940 375 0 0 0.2 0.2 {}
