v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=phir}
C {opin.sym} -200 0 0 0 {name=p4 lab=outp}
C {opin.sym} -200 40 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=65.015u l=65.015u m=1 spiceprefix=X}
N 0 -50 0 -30 {}
C {lab_pin.sym} 0 -50 3 1 {name=l1 sig_type=std_logic lab=ap}
N 0 30 0 50 {}
C {lab_pin.sym} 0 50 1 1 {name=l2 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -220 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -270 120 -250 {}
C {lab_pin.sym} 120 -270 3 1 {name=l3 sig_type=std_logic lab=outp}
N 120 -190 120 -170 {}
C {lab_pin.sym} 120 -170 1 1 {name=l4 sig_type=std_logic lab=ap}
N 60 -220 80 -220 {}
C {lab_pin.sym} 60 -220 0 0 {name=l5 sig_type=std_logic lab=phir}
N 120 -220 140 -220 {}
C {lab_pin.sym} 140 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MP1P l=0.25u w=13.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -130 220 -110 {}
C {lab_pin.sym} 220 -130 3 1 {name=l7 sig_type=std_logic lab=vdd}
N 220 -50 220 -30 {}
C {lab_pin.sym} 220 -30 1 1 {name=l8 sig_type=std_logic lab=bp}
N 160 -80 180 -80 {}
C {lab_pin.sym} 160 -80 0 0 {name=l9 sig_type=std_logic lab=ap}
N 220 -80 240 -80 {}
C {lab_pin.sym} 240 -80 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MN1P l=0.25u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 30 220 50 {}
C {lab_pin.sym} 220 30 3 1 {name=l11 sig_type=std_logic lab=bp}
N 220 110 220 130 {}
C {lab_pin.sym} 220 130 1 1 {name=l12 sig_type=std_logic lab=vss}
N 160 80 180 80 {}
C {lab_pin.sym} 160 80 0 0 {name=l13 sig_type=std_logic lab=ap}
N 220 80 240 80 {}
C {lab_pin.sym} 240 80 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -80 0 0 {name=MP2P l=0.35u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -130 380 -110 {}
C {lab_pin.sym} 380 -130 3 1 {name=l15 sig_type=std_logic lab=vdd}
N 380 -50 380 -30 {}
C {lab_pin.sym} 380 -30 1 1 {name=l16 sig_type=std_logic lab=cpp}
N 320 -80 340 -80 {}
C {lab_pin.sym} 320 -80 0 0 {name=l17 sig_type=std_logic lab=bp}
N 380 -80 400 -80 {}
C {lab_pin.sym} 400 -80 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 80 0 0 {name=MN2P l=0.35u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 30 380 50 {}
C {lab_pin.sym} 380 30 3 1 {name=l19 sig_type=std_logic lab=cnp}
N 380 110 380 130 {}
C {lab_pin.sym} 380 130 1 1 {name=l20 sig_type=std_logic lab=vss}
N 320 80 340 80 {}
C {lab_pin.sym} 320 80 0 0 {name=l21 sig_type=std_logic lab=bp}
N 380 80 400 80 {}
C {lab_pin.sym} 400 80 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=ROSP w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 480 -50 480 -30 {}
C {lab_pin.sym} 480 -50 3 1 {name=l_rosp_p sig_type=std_logic lab=cpp}
N 480 30 480 50 {}
C {lab_pin.sym} 480 50 1 1 {name=l_rosp_m sig_type=std_logic lab=cnp}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -80 0 0 {name=MP3P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 -130 600 -110 {}
C {lab_pin.sym} 600 -130 3 1 {name=l25 sig_type=std_logic lab=vdd}
N 600 -50 600 -30 {}
C {lab_pin.sym} 600 -30 1 1 {name=l26 sig_type=std_logic lab=outp}
N 540 -80 560 -80 {}
C {lab_pin.sym} 540 -80 0 0 {name=l27 sig_type=std_logic lab=cpp}
N 600 -80 620 -80 {}
C {lab_pin.sym} 620 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 80 0 0 {name=MN3P l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 30 600 50 {}
C {lab_pin.sym} 600 30 3 1 {name=l29 sig_type=std_logic lab=outp}
N 600 110 600 130 {}
C {lab_pin.sym} 600 130 1 1 {name=l30 sig_type=std_logic lab=vss}
N 540 80 560 80 {}
C {lab_pin.sym} 540 80 0 0 {name=l31 sig_type=std_logic lab=cnp}
N 600 80 620 80 {}
C {lab_pin.sym} 620 80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 -80 0 0 {name=RSP[79:0] w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 720 -130 720 -110 {}
C {lab_pin.sym} 720 -130 3 1 {name=l_rsp_p sig_type=std_logic lab=outp,rsp[78:0]}
N 720 -50 720 -30 {}
C {lab_pin.sym} 720 -30 1 1 {name=l_rsp_m sig_type=std_logic lab=rsp[78:0],cm}
C {sg13g2_pr/rppd.sym} 720 80 0 0 {name=RFP[79:0] w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 720 30 720 50 {}
C {lab_pin.sym} 720 30 3 1 {name=l_rfp_p sig_type=std_logic lab=cm,rfp[78:0]}
N 720 110 720 130 {}
C {lab_pin.sym} 720 130 1 1 {name=l_rfp_m sig_type=std_logic lab=rfp[78:0],inp}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CCN model=cap_cmim w=65.015u l=65.015u m=1 spiceprefix=X}
N 900 -50 900 -30 {}
C {lab_pin.sym} 900 -50 3 1 {name=l37 sig_type=std_logic lab=an}
N 900 30 900 50 {}
C {lab_pin.sym} 900 50 1 1 {name=l38 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -270 1020 -250 {}
C {lab_pin.sym} 1020 -270 3 1 {name=l39 sig_type=std_logic lab=outn}
N 1020 -190 1020 -170 {}
C {lab_pin.sym} 1020 -170 1 1 {name=l40 sig_type=std_logic lab=an}
N 960 -220 980 -220 {}
C {lab_pin.sym} 960 -220 0 0 {name=l41 sig_type=std_logic lab=phir}
N 1020 -220 1040 -220 {}
C {lab_pin.sym} 1040 -220 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=MP1N l=0.25u w=13.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 -130 1120 -110 {}
C {lab_pin.sym} 1120 -130 3 1 {name=l43 sig_type=std_logic lab=vdd}
N 1120 -50 1120 -30 {}
C {lab_pin.sym} 1120 -30 1 1 {name=l44 sig_type=std_logic lab=bn}
N 1060 -80 1080 -80 {}
C {lab_pin.sym} 1060 -80 0 0 {name=l45 sig_type=std_logic lab=an}
N 1120 -80 1140 -80 {}
C {lab_pin.sym} 1140 -80 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=MN1N l=0.25u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 30 1120 50 {}
C {lab_pin.sym} 1120 30 3 1 {name=l47 sig_type=std_logic lab=bn}
N 1120 110 1120 130 {}
C {lab_pin.sym} 1120 130 1 1 {name=l48 sig_type=std_logic lab=vss}
N 1060 80 1080 80 {}
C {lab_pin.sym} 1060 80 0 0 {name=l49 sig_type=std_logic lab=an}
N 1120 80 1140 80 {}
C {lab_pin.sym} 1140 80 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -80 0 0 {name=MP2N l=0.35u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 -130 1280 -110 {}
C {lab_pin.sym} 1280 -130 3 1 {name=l51 sig_type=std_logic lab=vdd}
N 1280 -50 1280 -30 {}
C {lab_pin.sym} 1280 -30 1 1 {name=l52 sig_type=std_logic lab=cpn}
N 1220 -80 1240 -80 {}
C {lab_pin.sym} 1220 -80 0 0 {name=l53 sig_type=std_logic lab=bn}
N 1280 -80 1300 -80 {}
C {lab_pin.sym} 1300 -80 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 80 0 0 {name=MN2N l=0.35u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 30 1280 50 {}
C {lab_pin.sym} 1280 30 3 1 {name=l55 sig_type=std_logic lab=cnn}
N 1280 110 1280 130 {}
C {lab_pin.sym} 1280 130 1 1 {name=l56 sig_type=std_logic lab=vss}
N 1220 80 1240 80 {}
C {lab_pin.sym} 1220 80 0 0 {name=l57 sig_type=std_logic lab=bn}
N 1280 80 1300 80 {}
C {lab_pin.sym} 1300 80 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1380 0 0 0 {name=ROSN w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1380 -50 1380 -30 {}
C {lab_pin.sym} 1380 -50 3 1 {name=l_rosn_p sig_type=std_logic lab=cpn}
N 1380 30 1380 50 {}
C {lab_pin.sym} 1380 50 1 1 {name=l_rosn_m sig_type=std_logic lab=cnn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -80 0 0 {name=MP3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 -130 1500 -110 {}
C {lab_pin.sym} 1500 -130 3 1 {name=l61 sig_type=std_logic lab=vdd}
N 1500 -50 1500 -30 {}
C {lab_pin.sym} 1500 -30 1 1 {name=l62 sig_type=std_logic lab=outn}
N 1440 -80 1460 -80 {}
C {lab_pin.sym} 1440 -80 0 0 {name=l63 sig_type=std_logic lab=cpn}
N 1500 -80 1520 -80 {}
C {lab_pin.sym} 1520 -80 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 80 0 0 {name=MN3N l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 30 1500 50 {}
C {lab_pin.sym} 1500 30 3 1 {name=l65 sig_type=std_logic lab=outn}
N 1500 110 1500 130 {}
C {lab_pin.sym} 1500 130 1 1 {name=l66 sig_type=std_logic lab=vss}
N 1440 80 1460 80 {}
C {lab_pin.sym} 1440 80 0 0 {name=l67 sig_type=std_logic lab=cnn}
N 1500 80 1520 80 {}
C {lab_pin.sym} 1520 80 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1620 -80 0 0 {name=RSN[79:0] w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1620 -130 1620 -110 {}
C {lab_pin.sym} 1620 -130 3 1 {name=l_rsn_p sig_type=std_logic lab=outn,rsn[78:0]}
N 1620 -50 1620 -30 {}
C {lab_pin.sym} 1620 -30 1 1 {name=l_rsn_m sig_type=std_logic lab=rsn[78:0],cm}
C {sg13g2_pr/rppd.sym} 1620 80 0 0 {name=RFN[79:0] w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1620 30 1620 50 {}
C {lab_pin.sym} 1620 30 3 1 {name=l_rfn_p sig_type=std_logic lab=cm,rfn[78:0]}
N 1620 110 1620 130 {}
C {lab_pin.sym} 1620 130 1 1 {name=l_rfn_m sig_type=std_logic lab=rfn[78:0],inn}
T {p half} 300 -320 0 0 0.4 0.4 {}
T {n half} 1200 -320 0 0 0.4 0.4 {}
