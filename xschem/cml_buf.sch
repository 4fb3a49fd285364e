v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {limits on 0.15 V a side, tail above 0.3 V at slow} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {limits on 0.15 V a side, tail above 0.3 V at slow} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.5u w=2u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1.2 mA tail, 12 vbn units} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=2u l=2.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=outn}
T {330 ohm, keeps the driver tail above 0.3 V} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R2 w=2u l=2.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 30 0 0 {name=l16 sig_type=std_logic lab=outp}
T {330 ohm, keeps the driver tail above 0.3 V} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=gp}
T {150 fF coupling, tank sees about 35 fF} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=gn}
T {150 fF coupling, tank sees about 35 fF} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R3 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 210 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 270 0 0 {name=l22 sig_type=std_logic lab=gp}
T {20 kohm re-bias, 50 MHz high-pass} 360 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=R4 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 210 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 270 0 0 {name=l24 sig_type=std_logic lab=gn}
T {20 kohm re-bias, 50 MHz high-pass} 680 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R5 w=0.5u l=30.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 270 0 0 {name=l26 sig_type=std_logic lab=vcm}
T {divider to 0.85 vdd, 16 kohm top} 1000 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 240 0 0 {name=R6 w=0.5u l=173u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 210 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 270 0 0 {name=l28 sig_type=std_logic lab=vss}
T {90 kohm bottom, 10 uA} 1320 285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1600 270 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1.4 pF, vcm pole 9 MHz} 1640 285 0 0 0.2 0.2 {}
