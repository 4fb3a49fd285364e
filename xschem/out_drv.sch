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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {switches 2.5 mA, tail above 0.3 V at slow} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {switches 2.5 mA, tail above 0.3 V at slow} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.5u w=2u ng=2 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2.5 mA tail, 25 vbn units} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=4u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=outn}
T {200 ohm into 150 fF, 0.5 V swing} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R2 w=4u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 30 0 0 {name=l16 sig_type=std_logic lab=outp}
T {200 ohm into 150 fF, 0.5 V swing} 1320 45 0 0 0.2 0.2 {}
