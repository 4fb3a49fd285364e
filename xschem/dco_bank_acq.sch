v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=acq5}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=acq4}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=acq3}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=acq2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=acq1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=acq0}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vctl}
C {devices/iopin.sym} -400 340 0 0 {name=p11 lab=vdrv}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=acq0}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=acqb0}
T {input stage on vdrv} 40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 0 0 0 {name=x2 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 460 0 0 0 {name=l3 sig_type=std_logic lab=acqb0}
C {devices/lab_pin.sym} 540 0 0 0 {name=l4 sig_type=std_logic lab=ctl0}
T {channel side, vdrv for bit 1} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 0 0 0 {name=M1 l=0.5u w=2.4u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l5 sig_type=std_logic lab=ctl0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l7 sig_type=std_logic lab=ctl0}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 x LSB, 4 fF differential} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 0 0 0 {name=M2 l=0.5u w=2.4u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l9 sig_type=std_logic lab=ctl0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l11 sig_type=std_logic lab=ctl0}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 x LSB, 4 fF differential} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=x3 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l13 sig_type=std_logic lab=acq1}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l14 sig_type=std_logic lab=acqb1}
T {input stage on vdrv} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 0 0 0 {name=x4 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l15 sig_type=std_logic lab=acqb1}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l16 sig_type=std_logic lab=ctl1}
T {channel side, vdrv for bit 1} 2540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 350 0 0 {name=M3 l=0.5u w=2.4u ng=1 m=2 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l17 sig_type=std_logic lab=ctl1}
C {devices/lab_pin.sym} -20 350 0 0 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 380 0 0 {name=l19 sig_type=std_logic lab=ctl1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 x LSB, 4 fF differential} 40 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 350 0 0 {name=M4 l=0.5u w=2.4u ng=1 m=2 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 320 0 0 {name=l21 sig_type=std_logic lab=ctl1}
C {devices/lab_pin.sym} 480 350 0 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 380 0 0 {name=l23 sig_type=std_logic lab=ctl1}
C {devices/lab_pin.sym} 520 350 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 x LSB, 4 fF differential} 540 395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 350 0 0 {name=x5 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 960 350 0 0 {name=l25 sig_type=std_logic lab=acq2}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l26 sig_type=std_logic lab=acqb2}
T {input stage on vdrv} 1040 395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 350 0 0 {name=x6 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l27 sig_type=std_logic lab=acqb2}
C {devices/lab_pin.sym} 1540 350 0 0 {name=l28 sig_type=std_logic lab=ctl2}
T {channel side, vdrv for bit 1} 1540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 350 0 0 {name=M5 l=0.5u w=2.4u ng=1 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l29 sig_type=std_logic lab=ctl2}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l31 sig_type=std_logic lab=ctl2}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l32 sig_type=std_logic lab=vss}
T {4 x LSB, 4 fF differential} 2040 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 350 0 0 {name=M6 l=0.5u w=2.4u ng=1 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l33 sig_type=std_logic lab=ctl2}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2520 380 0 0 {name=l35 sig_type=std_logic lab=ctl2}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l36 sig_type=std_logic lab=vss}
T {4 x LSB, 4 fF differential} 2540 395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 0 700 0 0 {name=x7 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 660 0 0 {name=l37 sig_type=std_logic lab=acq5}
C {devices/lab_pin.sym} -60 700 0 0 {name=l38 sig_type=std_logic lab=acq4}
C {devices/lab_pin.sym} -60 740 0 0 {name=l39 sig_type=std_logic lab=acq3}
C {devices/lab_pin.sym} 60 700 0 0 {name=l40 sig_type=std_logic lab=t1}
T {thermometer line t1, on vdrv} 40 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 500 700 0 0 {name=x8 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 440 680 0 0 {name=l41 sig_type=std_logic lab=acq5}
C {devices/lab_pin.sym} 440 720 0 0 {name=l42 sig_type=std_logic lab=acq4}
C {devices/lab_pin.sym} 560 700 0 0 {name=l43 sig_type=std_logic lab=t2}
T {thermometer line t2, on vdrv} 540 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1000 700 0 0 {name=x9 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 920 660 0 0 {name=l44 sig_type=std_logic lab=acq4}
C {devices/lab_pin.sym} 920 700 0 0 {name=l45 sig_type=std_logic lab=acq3}
C {devices/lab_pin.sym} 920 740 0 0 {name=l46 sig_type=std_logic lab=acq5}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l47 sig_type=std_logic lab=t3}
T {thermometer line t3, on vdrv} 1040 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 700 0 0 {name=x10 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l48 sig_type=std_logic lab=acq5}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l49 sig_type=std_logic lab=t4}
T {thermometer line t4, on vdrv} 1540 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2000 700 0 0 {name=x11 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1920 660 0 0 {name=l50 sig_type=std_logic lab=acq4}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l51 sig_type=std_logic lab=acq3}
C {devices/lab_pin.sym} 1920 740 0 0 {name=l52 sig_type=std_logic lab=acq5}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l53 sig_type=std_logic lab=t5b}
T {thermometer line t5b, on vdrv} 2040 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 700 0 0 {name=x12 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2460 700 0 0 {name=l54 sig_type=std_logic lab=t5b}
C {devices/lab_pin.sym} 2540 700 0 0 {name=l55 sig_type=std_logic lab=t5}
T {thermometer line t5, on vdrv} 2540 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 1050 0 0 {name=x13 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 1030 0 0 {name=l56 sig_type=std_logic lab=acq5}
C {devices/lab_pin.sym} -60 1070 0 0 {name=l57 sig_type=std_logic lab=acq4}
C {devices/lab_pin.sym} 60 1050 0 0 {name=l58 sig_type=std_logic lab=t6}
T {thermometer line t6, on vdrv} 40 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 500 1050 0 0 {name=x14 VDD=vdrv VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l59 sig_type=std_logic lab=acq5}
C {devices/lab_pin.sym} 440 1050 0 0 {name=l60 sig_type=std_logic lab=acq4}
C {devices/lab_pin.sym} 440 1090 0 0 {name=l61 sig_type=std_logic lab=acq3}
C {devices/lab_pin.sym} 560 1050 0 0 {name=l62 sig_type=std_logic lab=t7}
T {thermometer line t7, on vdrv} 540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1050 0 0 {name=M7 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l63 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l64 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l65 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l66 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 1040 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 1050 0 0 {name=M8 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1020 0 0 {name=l67 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l68 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l69 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l70 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 1540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 1050 0 0 {name=M9 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1020 0 0 {name=l71 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=l72 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 1080 0 0 {name=l73 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2020 1050 0 0 {name=l74 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 2040 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 1050 0 0 {name=M10 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1020 0 0 {name=l75 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2480 1050 0 0 {name=l76 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2520 1080 0 0 {name=l77 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2520 1050 0 0 {name=l78 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 2540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1400 0 0 {name=M11 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l79 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l80 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l81 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l82 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 1400 0 0 {name=M12 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l83 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l84 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l85 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l86 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1400 0 0 {name=M13 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l87 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l88 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l89 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l90 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 1040 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 1400 0 0 {name=M14 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l91 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l92 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l93 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l94 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 1540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 1400 0 0 {name=M15 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l95 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l96 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l97 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l98 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 2040 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 1400 0 0 {name=M16 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 0 {name=l99 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l100 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2520 1430 0 0 {name=l101 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 2520 1400 0 0 {name=l102 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 2540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1750 0 0 {name=M17 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l103 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l104 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l105 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l106 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 40 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 1750 0 0 {name=M18 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l107 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l108 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l109 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l110 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 540 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1750 0 0 {name=M19 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l111 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l112 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l113 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l114 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 1040 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 1750 0 0 {name=M20 l=0.5u w=2.4u ng=1 m=8 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1720 0 0 {name=l115 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=l116 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 1780 0 0 {name=l117 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1520 1750 0 0 {name=l118 sig_type=std_logic lab=vss}
T {MSB unit, 8 LSB units} 1540 1795 0 0 0.2 0.2 {}
T {vctl is not used. Every driver here switches in operation, so all of them run from vdrv.} -400 -120 0 0 0.3 0.3 {}
