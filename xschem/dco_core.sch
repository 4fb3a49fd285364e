v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ct}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {160 um, low ct keeps the tail saturated} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {160 um, low ct keeps the tail saturated} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=0.5u w=4u ng=2 m=50 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l9 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {50 bias units, 5 mA} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=gate}
T {21 kohm, 4 MHz pole with C1} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2 pF to vdd holds the tail Vsg} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=C2 model=cap_cmim w=40u l=40u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 320 0 0 {name=l17 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 0 380 0 0 {name=l18 sig_type=std_logic lab=vss}
T {9.6 pF, keeps pushing low with the coupled coil. Four 40 um units, since one MIM may not exceed 5625 um2} 40 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 350 0 0 {name=C3 model=cap_cmim w=9u l=9u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 500 320 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 380 0 0 {name=l20 sig_type=std_logic lab=outn}
T {0.49 pF differential with C4, sets the top of the range with the drawn wiring} 540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 350 0 0 {name=C4 model=cap_cmim w=9u l=9u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l22 sig_type=std_logic lab=outp}
T {Half of the tank MIM turned round: top plates on outp and outn alike keep the layout symmetric} 1040 395 0 0 0.2 0.2 {}
