v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=band3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=band0}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vctl}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vctl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=on0}
T {switch gate, low for band bit 1} 40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 0 0 0 {name=x2 VDD=vctl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 460 0 0 0 {name=l3 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 540 0 0 0 {name=l4 sig_type=std_logic lab=off0}
T {bias of off-state nodes} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=7.6u l=7.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l6 sig_type=std_logic lab=p0}
T {1 x 88 fF, 35 fF step with the switch} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=7.6u l=7.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l8 sig_type=std_logic lab=n0}
T {1 x 88 fF, 35 fF step with the switch} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l9 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l10 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l11 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 x 40 um, Q 40 at 0.95 V gate} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l13 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l14 sig_type=std_logic lab=off0}
T {20 kohm over m, 2 ns settling} 2540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l15 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l16 sig_type=std_logic lab=off0}
T {20 kohm over m, 2 ns settling} 3040 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 350 0 0 {name=x3 VDD=vctl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 350 0 0 {name=l17 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 40 350 0 0 {name=l18 sig_type=std_logic lab=on1}
T {switch gate, low for band bit 1} 40 395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 350 0 0 {name=x4 VDD=vctl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 460 350 0 0 {name=l19 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 540 350 0 0 {name=l20 sig_type=std_logic lab=off1}
T {bias of off-state nodes} 540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 350 0 0 {name=C3 model=cap_cmim w=7.6u l=7.6u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l22 sig_type=std_logic lab=p1}
T {2 x 88 fF, 35 fF step with the switch} 1040 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 350 0 0 {name=C4 model=cap_cmim w=7.6u l=7.6u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l24 sig_type=std_logic lab=n1}
T {2 x 88 fF, 35 fF step with the switch} 1540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 350 0 0 {name=M2 l=0.13u w=40u ng=20 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l25 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l26 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 x 40 um, Q 40 at 0.95 V gate} 2040 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 350 0 0 {name=R3 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l29 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2500 380 0 0 {name=l30 sig_type=std_logic lab=off1}
T {20 kohm over m, 2 ns settling} 2540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 350 0 0 {name=R4 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 3000 320 0 0 {name=l31 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3000 380 0 0 {name=l32 sig_type=std_logic lab=off1}
T {20 kohm over m, 2 ns settling} 3040 395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 700 0 0 {name=x5 VDD=vctl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 700 0 0 {name=l33 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 40 700 0 0 {name=l34 sig_type=std_logic lab=on2}
T {switch gate, low for band bit 1} 40 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 700 0 0 {name=x6 VDD=vctl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 460 700 0 0 {name=l35 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 540 700 0 0 {name=l36 sig_type=std_logic lab=off2}
T {bias of off-state nodes} 540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=C5 model=cap_cmim w=7.6u l=7.6u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l38 sig_type=std_logic lab=p2}
T {4 x 88 fF, 35 fF step with the switch} 1040 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=C6 model=cap_cmim w=7.6u l=7.6u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l40 sig_type=std_logic lab=n2}
T {4 x 88 fF, 35 fF step with the switch} 1540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=M3 l=0.13u w=40u ng=20 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l41 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l42 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l43 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l44 sig_type=std_logic lab=vss}
T {4 x 40 um, Q 40 at 0.95 V gate} 2040 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 700 0 0 {name=R5 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l45 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2500 730 0 0 {name=l46 sig_type=std_logic lab=off2}
T {20 kohm over m, 2 ns settling} 2540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 700 0 0 {name=R6 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l47 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l48 sig_type=std_logic lab=off2}
T {20 kohm over m, 2 ns settling} 3040 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1050 0 0 {name=x7 VDD=vctl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 1050 0 0 {name=l49 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 40 1050 0 0 {name=l50 sig_type=std_logic lab=on3}
T {switch gate, low for band bit 1} 40 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 1050 0 0 {name=x8 VDD=vctl VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 460 1050 0 0 {name=l51 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l52 sig_type=std_logic lab=off3}
T {bias of off-state nodes} 540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1050 0 0 {name=C7 model=cap_cmim w=7.6u l=7.6u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1020 0 0 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 1080 0 0 {name=l54 sig_type=std_logic lab=p3}
T {8 x 88 fF, 35 fF step with the switch} 1040 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1050 0 0 {name=C8 model=cap_cmim w=7.6u l=7.6u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1020 0 0 {name=l55 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 1080 0 0 {name=l56 sig_type=std_logic lab=n3}
T {8 x 88 fF, 35 fF step with the switch} 1540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1050 0 0 {name=M4 l=0.13u w=40u ng=20 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1020 0 0 {name=l57 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=l58 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2020 1080 0 0 {name=l59 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2020 1050 0 0 {name=l60 sig_type=std_logic lab=vss}
T {8 x 40 um, Q 40 at 0.95 V gate} 2040 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 1050 0 0 {name=R7 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=8}
C {devices/lab_pin.sym} 2500 1020 0 0 {name=l61 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2500 1080 0 0 {name=l62 sig_type=std_logic lab=off3}
T {20 kohm over m, 2 ns settling} 2540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1050 0 0 {name=R8 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=8}
C {devices/lab_pin.sym} 3000 1020 0 0 {name=l63 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 3000 1080 0 0 {name=l64 sig_type=std_logic lab=off3}
T {20 kohm over m, 2 ns settling} 3040 1095 0 0 0.2 0.2 {}
