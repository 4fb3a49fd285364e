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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 0 0 0 {name=M1 l=0.3u w=0.2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l4 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {gear B half, 0.55 MHz, off with the gear; 0.2 um, because edge capacitance does not scale with width} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 0 0 0 {name=M2 l=0.3u w=0.2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l8 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {gear B half, 0.55 MHz, off with the gear; 0.2 um, because edge capacitance does not scale with width} 1040 45 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 350 0 0 {name=M3 l=0.5u w=1.0u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l27 sig_type=std_logic lab=sgc}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l28 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l29 sig_type=std_logic lab=sgc}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l30 sig_type=std_logic lab=vss}
T {gear C half, 125 kHz through divider, off with the gear} 2040 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 350 0 0 {name=M4 l=0.5u w=1.0u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l31 sig_type=std_logic lab=sgc}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l32 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 2520 380 0 0 {name=l33 sig_type=std_logic lab=sgc}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l34 sig_type=std_logic lab=vss}
T {gear C half, 125 kHz through divider, off with the gear} 2540 395 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 1400 0 0 {name=M7 l=0.25u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l66 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l67 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l68 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l69 sig_type=std_logic lab=vss}
T {1 x half tracking unit, off when unused} 540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1400 0 0 {name=M8 l=0.25u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l70 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l71 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l72 sig_type=std_logic lab=su0}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l73 sig_type=std_logic lab=vss}
T {1 x half tracking unit, off when unused} 1040 1445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 1400 0 0 {name=x4 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 1380 0 0 {name=l74 sig_type=std_logic lab=beta1}
C {devices/lab_pin.sym} 1440 1420 0 0 {name=l75 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1560 1400 0 0 {name=l76 sig_type=std_logic lab=su1}
T {NAND on vdrv, vdd stays off the varactors} 1540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 1400 0 0 {name=M9 l=0.25u w=0.15u ng=1 m=2 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l77 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l78 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l79 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {2 x half tracking unit, off when unused} 2040 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 1400 0 0 {name=M10 l=0.25u w=0.15u ng=1 m=2 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 0 {name=l81 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l82 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 1430 0 0 {name=l83 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 2520 1400 0 0 {name=l84 sig_type=std_logic lab=vss}
T {2 x half tracking unit, off when unused} 2540 1445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1750 0 0 {name=x5 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 1730 0 0 {name=l85 sig_type=std_logic lab=beta2}
C {devices/lab_pin.sym} -60 1770 0 0 {name=l86 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 60 1750 0 0 {name=l87 sig_type=std_logic lab=su2}
T {NAND on vdrv, vdd stays off the varactors} 40 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 1750 0 0 {name=M11 l=0.25u w=0.15u ng=1 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l88 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l89 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l90 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l91 sig_type=std_logic lab=vss}
T {4 x half tracking unit, off when unused} 540 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1750 0 0 {name=M12 l=0.25u w=0.15u ng=1 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l92 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l93 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l94 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l95 sig_type=std_logic lab=vss}
T {4 x half tracking unit, off when unused} 1040 1795 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 1750 0 0 {name=x6 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 1730 0 0 {name=l96 sig_type=std_logic lab=beta3}
C {devices/lab_pin.sym} 1440 1770 0 0 {name=l97 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1560 1750 0 0 {name=l98 sig_type=std_logic lab=su3}
T {NAND on vdrv, vdd stays off the varactors} 1540 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 1750 0 0 {name=M13 l=0.25u w=0.15u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1720 0 0 {name=l99 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=l100 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 1780 0 0 {name=l101 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 2020 1750 0 0 {name=l102 sig_type=std_logic lab=vss}
T {8 x half tracking unit, off when unused} 2040 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 1750 0 0 {name=M14 l=0.25u w=0.15u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1720 0 0 {name=l103 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 2480 1750 0 0 {name=l104 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 1780 0 0 {name=l105 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 2520 1750 0 0 {name=l106 sig_type=std_logic lab=vss}
T {8 x half tracking unit, off when unused} 2540 1795 0 0 0.2 0.2 {}
T {vdd is not used. The gear C and tracking dividers take their bias from vdrv, because their switching kicks would move vctl by several mV a cycle. Only the vfine varactor stays biased from vctl.} -400 -160 0 0 0.3 0.3 {}
T {Every gear varactor and tracking unit is split in two halves. While its enable is low one half is held on and the other off, so it rests at half its capacitance. Once enabled both halves follow early, so each decision steps the DCO by half the full step either side of the frequency held before the gear.} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 2100 0 0 {name=xi7 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -240 2100 0 0 {name=l200 sig_type=std_logic lab=gear0}
C {devices/lab_pin.sym} -160 2100 0 0 {name=l201 sig_type=std_logic lab=gear0_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2100 0 0 {name=x7 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 2080 0 0 {name=l107 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} -60 2120 0 0 {name=l108 sig_type=std_logic lab=gear0_n}
C {devices/lab_pin.sym} 60 2100 0 0 {name=l109 sig_type=std_logic lab=sgbh}
T {NOR on vdrv, low while gear0 is low; nor2b in its place stalled the dco bench's trapezoidal run} 40 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 2100 0 0 {name=M15 l=0.3u w=0.2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l110 sig_type=std_logic lab=sgbh}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l111 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l112 sig_type=std_logic lab=sgbh}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l113 sig_type=std_logic lab=vss}
T {gear B half, held on with the gear off, so each decision steps +-k/2} 540 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 2100 0 0 {name=M16 l=0.3u w=0.2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l114 sig_type=std_logic lab=sgbh}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l115 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l116 sig_type=std_logic lab=sgbh}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l117 sig_type=std_logic lab=vss}
T {gear B half, held on with the gear off, so each decision steps +-k/2} 1040 2145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 2100 0 0 {name=xi8 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1260 2100 0 0 {name=l202 sig_type=std_logic lab=gear1}
C {devices/lab_pin.sym} 1340 2100 0 0 {name=l203 sig_type=std_logic lab=gear1_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 2100 0 0 {name=x8 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 2080 0 0 {name=l118 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1440 2120 0 0 {name=l119 sig_type=std_logic lab=gear1_n}
C {devices/lab_pin.sym} 1560 2100 0 0 {name=l120 sig_type=std_logic lab=sgch}
T {NOR on vdrv, low while gear1 is low; nor2b in its place stalled the dco bench's trapezoidal run} 1540 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 2100 0 0 {name=M17 l=0.5u w=0.7u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l121 sig_type=std_logic lab=sgch}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l122 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l123 sig_type=std_logic lab=sgch}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l124 sig_type=std_logic lab=vss}
T {gear C half, held on with the gear off; narrower, because the divider passes a fall in capacitance more strongly than a rise} 2040 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 2100 0 0 {name=M18 l=0.5u w=0.7u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 2070 0 0 {name=l125 sig_type=std_logic lab=sgch}
C {devices/lab_pin.sym} 2480 2100 0 0 {name=l126 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 2520 2130 0 0 {name=l127 sig_type=std_logic lab=sgch}
C {devices/lab_pin.sym} 2520 2100 0 0 {name=l128 sig_type=std_logic lab=vss}
T {gear C half, held on with the gear off; narrower, because the divider passes a fall in capacitance more strongly than a rise} 2540 2145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 2450 0 0 {name=xi9 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -240 2450 0 0 {name=l204 sig_type=std_logic lab=beta0}
C {devices/lab_pin.sym} -160 2450 0 0 {name=l205 sig_type=std_logic lab=beta0_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2450 0 0 {name=x9 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 2430 0 0 {name=l129 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} -60 2470 0 0 {name=l130 sig_type=std_logic lab=beta0_n}
C {devices/lab_pin.sym} 60 2450 0 0 {name=l131 sig_type=std_logic lab=sh0}
T {NOR on vdrv, low while beta0 is low; nor2b in its place stalled the dco bench's trapezoidal run} 40 2495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 2450 0 0 {name=M19 l=0.25u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2420 0 0 {name=l132 sig_type=std_logic lab=sh0}
C {devices/lab_pin.sym} 480 2450 0 0 {name=l133 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 520 2480 0 0 {name=l134 sig_type=std_logic lab=sh0}
C {devices/lab_pin.sym} 520 2450 0 0 {name=l135 sig_type=std_logic lab=vss}
T {1 x half tracking unit, held on when unused} 540 2495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 2450 0 0 {name=M20 l=0.25u w=0.15u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l136 sig_type=std_logic lab=sh0}
C {devices/lab_pin.sym} 980 2450 0 0 {name=l137 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 2480 0 0 {name=l138 sig_type=std_logic lab=sh0}
C {devices/lab_pin.sym} 1020 2450 0 0 {name=l139 sig_type=std_logic lab=vss}
T {1 x half tracking unit, held on when unused} 1040 2495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 2450 0 0 {name=xi10 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1260 2450 0 0 {name=l206 sig_type=std_logic lab=beta1}
C {devices/lab_pin.sym} 1340 2450 0 0 {name=l207 sig_type=std_logic lab=beta1_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 2450 0 0 {name=x10 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 2430 0 0 {name=l140 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1440 2470 0 0 {name=l141 sig_type=std_logic lab=beta1_n}
C {devices/lab_pin.sym} 1560 2450 0 0 {name=l142 sig_type=std_logic lab=sh1}
T {NOR on vdrv, low while beta1 is low; nor2b in its place stalled the dco bench's trapezoidal run} 1540 2495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 2450 0 0 {name=M21 l=0.25u w=0.15u ng=1 m=2 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2420 0 0 {name=l143 sig_type=std_logic lab=sh1}
C {devices/lab_pin.sym} 1980 2450 0 0 {name=l144 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 2480 0 0 {name=l145 sig_type=std_logic lab=sh1}
C {devices/lab_pin.sym} 2020 2450 0 0 {name=l146 sig_type=std_logic lab=vss}
T {2 x half tracking unit, held on when unused} 2040 2495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 2450 0 0 {name=M22 l=0.25u w=0.15u ng=1 m=2 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 2420 0 0 {name=l147 sig_type=std_logic lab=sh1}
C {devices/lab_pin.sym} 2480 2450 0 0 {name=l148 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 2480 0 0 {name=l149 sig_type=std_logic lab=sh1}
C {devices/lab_pin.sym} 2520 2450 0 0 {name=l150 sig_type=std_logic lab=vss}
T {2 x half tracking unit, held on when unused} 2540 2495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 2800 0 0 {name=xi11 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -240 2800 0 0 {name=l208 sig_type=std_logic lab=beta2}
C {devices/lab_pin.sym} -160 2800 0 0 {name=l209 sig_type=std_logic lab=beta2_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2800 0 0 {name=x11 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 2780 0 0 {name=l151 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} -60 2820 0 0 {name=l152 sig_type=std_logic lab=beta2_n}
C {devices/lab_pin.sym} 60 2800 0 0 {name=l153 sig_type=std_logic lab=sh2}
T {NOR on vdrv, low while beta2 is low; nor2b in its place stalled the dco bench's trapezoidal run} 40 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 2800 0 0 {name=M23 l=0.25u w=0.15u ng=1 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2770 0 0 {name=l154 sig_type=std_logic lab=sh2}
C {devices/lab_pin.sym} 480 2800 0 0 {name=l155 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 520 2830 0 0 {name=l156 sig_type=std_logic lab=sh2}
C {devices/lab_pin.sym} 520 2800 0 0 {name=l157 sig_type=std_logic lab=vss}
T {4 x half tracking unit, held on when unused} 540 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 2800 0 0 {name=M24 l=0.25u w=0.15u ng=1 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 0 {name=l158 sig_type=std_logic lab=sh2}
C {devices/lab_pin.sym} 980 2800 0 0 {name=l159 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 2830 0 0 {name=l160 sig_type=std_logic lab=sh2}
C {devices/lab_pin.sym} 1020 2800 0 0 {name=l161 sig_type=std_logic lab=vss}
T {4 x half tracking unit, held on when unused} 1040 2845 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 2800 0 0 {name=xi12 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1260 2800 0 0 {name=l210 sig_type=std_logic lab=beta3}
C {devices/lab_pin.sym} 1340 2800 0 0 {name=l211 sig_type=std_logic lab=beta3_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 2800 0 0 {name=x12 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 2780 0 0 {name=l162 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1440 2820 0 0 {name=l163 sig_type=std_logic lab=beta3_n}
C {devices/lab_pin.sym} 1560 2800 0 0 {name=l164 sig_type=std_logic lab=sh3}
T {NOR on vdrv, low while beta3 is low; nor2b in its place stalled the dco bench's trapezoidal run} 1540 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 2800 0 0 {name=M25 l=0.25u w=0.15u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2770 0 0 {name=l165 sig_type=std_logic lab=sh3}
C {devices/lab_pin.sym} 1980 2800 0 0 {name=l166 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 2830 0 0 {name=l167 sig_type=std_logic lab=sh3}
C {devices/lab_pin.sym} 2020 2800 0 0 {name=l168 sig_type=std_logic lab=vss}
T {8 x half tracking unit, held on when unused} 2040 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 2800 0 0 {name=M26 l=0.25u w=0.15u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 2770 0 0 {name=l169 sig_type=std_logic lab=sh3}
C {devices/lab_pin.sym} 2480 2800 0 0 {name=l170 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 2830 0 0 {name=l171 sig_type=std_logic lab=sh3}
C {devices/lab_pin.sym} 2520 2800 0 0 {name=l172 sig_type=std_logic lab=vss}
T {8 x half tracking unit, held on when unused} 2540 2845 0 0 0.2 0.2 {}
