v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=early}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=gear1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=gear0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=beta3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=beta2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=beta1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=beta0}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=vfine}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vctl}
C {devices/iopin.sym} -400 420 0 0 {name=p14 lab=vdrv}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 0 0 0 {name=x1 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=gear0}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 sig_type=std_logic lab=sgb}
T {NAND on vdrv, vdd stays off the varactors} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 0 0 0 {name=M1 l=0.3u w=0.97u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l4 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {gear B, 1 MHz} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 0 0 0 {name=M2 l=0.3u w=0.97u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l8 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {gear B, 1 MHz} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 0 0 0 {name=x2 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l12 sig_type=std_logic lab=gear1}
C {devices/lab_pin.sym} 1440 20 0 0 {name=l13 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l14 sig_type=std_logic lab=sgc}
T {NAND on vdrv, vdd stays off the varactors} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C7 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l16 sig_type=std_logic lab=yp}
T {9.5 fF divider top, gear C} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=C8 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l18 sig_type=std_logic lab=yn}
T {9.5 fF divider top, gear C} 2540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=C9 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 320 0 0 {name=l19 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 0 380 0 0 {name=l20 sig_type=std_logic lab=vss}
T {30 fF divider bottom} 40 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 350 0 0 {name=C10 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 320 0 0 {name=l21 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 500 380 0 0 {name=l22 sig_type=std_logic lab=vss}
T {30 fF divider bottom} 540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 350 0 0 {name=R5 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l23 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l24 sig_type=std_logic lab=vdrv}
T {20 kohm bias from vdrv, 2 ns settling} 1040 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 350 0 0 {name=R6 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l25 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l26 sig_type=std_logic lab=vdrv}
T {20 kohm bias from vdrv, 2 ns settling} 1540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 350 0 0 {name=M3 l=0.5u w=2.0u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l27 sig_type=std_logic lab=sgc}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l28 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l29 sig_type=std_logic lab=sgc}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l30 sig_type=std_logic lab=vss}
T {gear C, 250 kHz through divider} 2040 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 350 0 0 {name=M4 l=0.5u w=2.0u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l31 sig_type=std_logic lab=sgc}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l32 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 2520 380 0 0 {name=l33 sig_type=std_logic lab=sgc}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l34 sig_type=std_logic lab=vss}
T {gear C, 250 kHz through divider} 2540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C5 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 730 0 0 {name=l36 sig_type=std_logic lab=fp}
T {600 fF coupling to vfine varactor} 40 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 670 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 730 0 0 {name=l38 sig_type=std_logic lab=fn}
T {600 fF coupling to vfine varactor} 540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=R3 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l39 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l40 sig_type=std_logic lab=vctl}
T {5 kohm gate bias, 4 ns settling} 1040 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 700 0 0 {name=R4 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l41 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l42 sig_type=std_logic lab=vctl}
T {5 kohm gate bias, 4 ns settling} 1540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 700 0 0 {name=M5 l=0.5u w=14u ng=7 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l43 sig_type=std_logic lab=vfine}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l44 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l45 sig_type=std_logic lab=vfine}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l46 sig_type=std_logic lab=vss}
T {39 MHz/V over 0.3 to 0.9 V} 2040 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 700 0 0 {name=M6 l=0.5u w=14u ng=7 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l47 sig_type=std_logic lab=vfine}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l48 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2520 730 0 0 {name=l49 sig_type=std_logic lab=vfine}
C {devices/lab_pin.sym} 2520 700 0 0 {name=l50 sig_type=std_logic lab=vss}
T {39 MHz/V over 0.3 to 0.9 V} 2540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=C1 model=cap_cmim w=2.65u l=2.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l51 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l52 sig_type=std_logic lab=xp}
T {11 fF divider top, 10 kHz unit} 40 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1050 0 0 {name=C2 model=cap_cmim w=2.65u l=2.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l54 sig_type=std_logic lab=xn}
T {11 fF divider top, 10 kHz unit} 540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1050 0 0 {name=C3 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1020 0 0 {name=l55 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1000 1080 0 0 {name=l56 sig_type=std_logic lab=vss}
T {60 fF divider bottom} 1040 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1050 0 0 {name=C4 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1020 0 0 {name=l57 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1500 1080 0 0 {name=l58 sig_type=std_logic lab=vss}
T {60 fF divider bottom} 1540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1050 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1020 0 0 {name=l59 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2000 1080 0 0 {name=l60 sig_type=std_logic lab=vdrv}
T {20 kohm bias from vdrv, 2 ns settling} 2040 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 1050 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 1020 0 0 {name=l61 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2500 1080 0 0 {name=l62 sig_type=std_logic lab=vdrv}
T {20 kohm bias from vdrv, 2 ns settling} 2540 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1400 0 0 {name=x3 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 1380 0 0 {name=l63 sig_type=std_logic lab=beta0}
C {devices/lab_pin.sym} -60 1420 0 0 {name=l64 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 60 1400 0 0 {name=l65 sig_type=std_logic lab=su0}
T {NAND on vdrv, vdd stays off the varactors} 40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 1400 0 0 {name=M7 l=0.25u w=0.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l66 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l67 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l68 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l69 sig_type=std_logic lab=vss}
T {1 x tracking unit, 10 kHz} 540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1400 0 0 {name=M8 l=0.25u w=0.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l70 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l71 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l72 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l73 sig_type=std_logic lab=vss}
T {1 x tracking unit, 10 kHz} 1040 1445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 1400 0 0 {name=x4 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 1380 0 0 {name=l74 sig_type=std_logic lab=beta1}
C {devices/lab_pin.sym} 1440 1420 0 0 {name=l75 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1560 1400 0 0 {name=l76 sig_type=std_logic lab=su1}
T {NAND on vdrv, vdd stays off the varactors} 1540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 1400 0 0 {name=M9 l=0.25u w=0.3u ng=1 m=2 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l77 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l78 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l79 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {2 x tracking unit, 10 kHz} 2040 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 1400 0 0 {name=M10 l=0.25u w=0.3u ng=1 m=2 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 0 {name=l81 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l82 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 1430 0 0 {name=l83 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 2520 1400 0 0 {name=l84 sig_type=std_logic lab=vss}
T {2 x tracking unit, 10 kHz} 2540 1445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1750 0 0 {name=x5 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 1730 0 0 {name=l85 sig_type=std_logic lab=beta2}
C {devices/lab_pin.sym} -60 1770 0 0 {name=l86 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 60 1750 0 0 {name=l87 sig_type=std_logic lab=su2}
T {NAND on vdrv, vdd stays off the varactors} 40 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 1750 0 0 {name=M11 l=0.25u w=0.3u ng=1 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l88 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l89 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l90 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l91 sig_type=std_logic lab=vss}
T {4 x tracking unit, 10 kHz} 540 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1750 0 0 {name=M12 l=0.25u w=0.3u ng=1 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l92 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l93 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l94 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l95 sig_type=std_logic lab=vss}
T {4 x tracking unit, 10 kHz} 1040 1795 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 1750 0 0 {name=x6 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 1730 0 0 {name=l96 sig_type=std_logic lab=beta3}
C {devices/lab_pin.sym} 1440 1770 0 0 {name=l97 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1560 1750 0 0 {name=l98 sig_type=std_logic lab=su3}
T {NAND on vdrv, vdd stays off the varactors} 1540 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 1750 0 0 {name=M13 l=0.25u w=0.3u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1720 0 0 {name=l99 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=l100 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 1780 0 0 {name=l101 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 2020 1750 0 0 {name=l102 sig_type=std_logic lab=vss}
T {8 x tracking unit, 10 kHz} 2040 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 1750 0 0 {name=M14 l=0.25u w=0.3u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1720 0 0 {name=l103 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 2480 1750 0 0 {name=l104 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 1780 0 0 {name=l105 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 2520 1750 0 0 {name=l106 sig_type=std_logic lab=vss}
T {8 x tracking unit, 10 kHz} 2540 1795 0 0 0.2 0.2 {}
T {vdd is not used. The gear C and tracking dividers take their bias from vdrv, because their switching kicks would move vctl by several mV a cycle. Only the vfine varactor stays biased from vctl.} -400 -120 0 0 0.3 0.3 {}
