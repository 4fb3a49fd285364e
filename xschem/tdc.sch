v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC, two delay lines} -400 -720 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=div}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=lead2}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=lead1}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=lead0}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=lag2}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=lag1}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=lag0}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -200 -200 0 0 {name=xbufr VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -240 -200 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l2 sig_type=std_logic lab=refb}
T {ref input, drives lead clocks and ref line} -260 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -200 600 0 0 {name=xbufd VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -240 600 0 0 {name=l3 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} -160 600 0 0 {name=l4 sig_type=std_logic lab=divb}
T {div input, drives lag data and div line} -260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=Md1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l5 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l7 sig_type=std_logic lab=dl1}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=Md1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 80 0 0 {name=l9 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 220 50 0 0 {name=l10 sig_type=std_logic lab=dl1}
C {devices/lab_pin.sym} 220 110 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 80 0 0 {name=l12 sig_type=std_logic lab=vss}
T {offset, no cap:
short by twice
flop setup} 180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=Md2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l13 sig_type=std_logic lab=dl1}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l15 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=Md2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 80 0 0 {name=l17 sig_type=std_logic lab=dl1}
C {devices/lab_pin.sym} 420 50 0 0 {name=l18 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 420 110 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 80 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=Cd2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l21 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 480 30 0 0 {name=l22 sig_type=std_logic lab=vss}
T {offset, 1.14 um
short by twice
flop setup} 380 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=Md3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l23 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l25 sig_type=std_logic lab=dl3}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=Md3n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 80 0 0 {name=l27 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 620 50 0 0 {name=l28 sig_type=std_logic lab=dl3}
C {devices/lab_pin.sym} 620 110 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 80 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=Cd3 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l31 sig_type=std_logic lab=dl3}
C {devices/lab_pin.sym} 680 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {0.25 ns, 2.95 um
13.5 fF, minimum
size, low power} 580 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=Md4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l33 sig_type=std_logic lab=dl3}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l35 sig_type=std_logic lab=dl4}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=Md4n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 80 0 0 {name=l37 sig_type=std_logic lab=dl3}
C {devices/lab_pin.sym} 820 50 0 0 {name=l38 sig_type=std_logic lab=dl4}
C {devices/lab_pin.sym} 820 110 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 80 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=Cd4 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l41 sig_type=std_logic lab=dl4}
C {devices/lab_pin.sym} 880 30 0 0 {name=l42 sig_type=std_logic lab=vss}
T {0.25 ns, 2.95 um
13.5 fF, minimum
size, low power} 780 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=Md5p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l43 sig_type=std_logic lab=dl4}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l45 sig_type=std_logic lab=dl5}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=Md5n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 80 0 0 {name=l47 sig_type=std_logic lab=dl4}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l48 sig_type=std_logic lab=dl5}
C {devices/lab_pin.sym} 1020 110 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=Cd5 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l51 sig_type=std_logic lab=dl5}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l52 sig_type=std_logic lab=vss}
T {0.25 ns, 2.95 um
13.5 fF, minimum
size, low power} 980 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=Md6p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l53 sig_type=std_logic lab=dl5}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l55 sig_type=std_logic lab=dl6}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 80 0 0 {name=Md6n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l57 sig_type=std_logic lab=dl5}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l58 sig_type=std_logic lab=dl6}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=Cd6 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l61 sig_type=std_logic lab=dl6}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l62 sig_type=std_logic lab=vss}
T {0.25 ns, 2.95 um
13.5 fF, minimum
size, low power} 1180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -80 0 0 {name=Md7p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l63 sig_type=std_logic lab=dl6}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l65 sig_type=std_logic lab=dlend}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=Md7n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l67 sig_type=std_logic lab=dl6}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l68 sig_type=std_logic lab=dlend}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l70 sig_type=std_logic lab=vss}
T {dummy, loads
last tap} 1380 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 460 250 0 0 {name=xtapd0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 420 250 0 0 {name=l71 sig_type=std_logic lab=dl2}
C {devices/lab_pin.sym} 500 250 0 0 {name=l72 sig_type=std_logic lab=dt0}
T {tap buffer, sharp
edge at flop pin} 400 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 860 250 0 0 {name=xtapd1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 820 250 0 0 {name=l73 sig_type=std_logic lab=dl4}
C {devices/lab_pin.sym} 900 250 0 0 {name=l74 sig_type=std_logic lab=dt1}
T {tap buffer, sharp
edge at flop pin} 800 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1260 250 0 0 {name=xtapd2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1220 250 0 0 {name=l75 sig_type=std_logic lab=dl6}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l76 sig_type=std_logic lab=dt2}
T {tap buffer, sharp
edge at flop pin} 1200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=Mr1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 720 0 0 {name=l77 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 220 690 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 750 0 0 {name=l79 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 220 720 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=Mr1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 880 0 0 {name=l81 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 220 850 0 0 {name=l82 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 220 910 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 880 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 800 0 0 {name=Cr1 model=cap_cmim w=1.95e-6 l=1.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 0 {name=l85 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 280 830 0 0 {name=l86 sig_type=std_logic lab=vss}
T {offset, 1.95 um
long by twice
flop setup} 180 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=Mr2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 720 0 0 {name=l87 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 420 690 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 750 0 0 {name=l89 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 420 720 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=Mr2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 880 0 0 {name=l91 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 420 850 0 0 {name=l92 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 420 910 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 880 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 800 0 0 {name=Cr2 model=cap_cmim w=1.95e-6 l=1.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 0 {name=l95 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 480 830 0 0 {name=l96 sig_type=std_logic lab=vss}
T {offset, 1.95 um
long by twice
flop setup} 380 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=Mr3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 720 0 0 {name=l97 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 620 690 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 750 0 0 {name=l99 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 620 720 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=Mr3n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 880 0 0 {name=l101 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 620 850 0 0 {name=l102 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 620 910 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 880 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 800 0 0 {name=Cr3 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 770 0 0 {name=l105 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 680 830 0 0 {name=l106 sig_type=std_logic lab=vss}
T {0.25 ns, 2.95 um
13.5 fF, minimum
size, low power} 580 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=Mr4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 720 0 0 {name=l107 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 820 690 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 750 0 0 {name=l109 sig_type=std_logic lab=rl4}
C {devices/lab_pin.sym} 820 720 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=Mr4n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 880 0 0 {name=l111 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 820 850 0 0 {name=l112 sig_type=std_logic lab=rl4}
C {devices/lab_pin.sym} 820 910 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 880 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 800 0 0 {name=Cr4 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 770 0 0 {name=l115 sig_type=std_logic lab=rl4}
C {devices/lab_pin.sym} 880 830 0 0 {name=l116 sig_type=std_logic lab=vss}
T {0.25 ns, 2.95 um
13.5 fF, minimum
size, low power} 780 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 720 0 0 {name=Mr5p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 720 0 0 {name=l117 sig_type=std_logic lab=rl4}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l119 sig_type=std_logic lab=rl5}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 0 {name=Mr5n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 880 0 0 {name=l121 sig_type=std_logic lab=rl4}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l122 sig_type=std_logic lab=rl5}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 800 0 0 {name=Cr5 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l125 sig_type=std_logic lab=rl5}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l126 sig_type=std_logic lab=vss}
T {0.25 ns, 2.95 um
13.5 fF, minimum
size, low power} 980 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=Mr6p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l127 sig_type=std_logic lab=rl5}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l129 sig_type=std_logic lab=rl6}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=Mr6n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l131 sig_type=std_logic lab=rl5}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l132 sig_type=std_logic lab=rl6}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 800 0 0 {name=Cr6 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l135 sig_type=std_logic lab=rl6}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l136 sig_type=std_logic lab=vss}
T {0.25 ns, 2.95 um
13.5 fF, minimum
size, low power} 1180 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=Mr7p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l137 sig_type=std_logic lab=rl6}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l139 sig_type=std_logic lab=rlend}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=Mr7n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l141 sig_type=std_logic lab=rl6}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l142 sig_type=std_logic lab=rlend}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l144 sig_type=std_logic lab=vss}
T {dummy, loads
last tap} 1380 930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 460 1050 0 0 {name=xtapr0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 420 1050 0 0 {name=l145 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l146 sig_type=std_logic lab=rt0}
T {tap buffer, sharp
edge at flop pin} 400 1090 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 860 1050 0 0 {name=xtapr1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 820 1050 0 0 {name=l147 sig_type=std_logic lab=rl4}
C {devices/lab_pin.sym} 900 1050 0 0 {name=l148 sig_type=std_logic lab=rt1}
T {tap buffer, sharp
edge at flop pin} 800 1090 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1260 1050 0 0 {name=xtapr2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l149 sig_type=std_logic lab=rl6}
C {devices/lab_pin.sym} 1300 1050 0 0 {name=l150 sig_type=std_logic lab=rt2}
T {tap buffer, sharp
edge at flop pin} 1200 1090 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 -300 0 0 {name=xlead0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1710 -320 0 0 {name=l151 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 1710 -300 0 0 {name=l152 sig_type=std_logic lab=dt0}
C {devices/lab_pin.sym} 1710 -280 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1890 -320 0 0 {name=l154 sig_type=std_logic lab=lead0}
C {devices/lab_pin.sym} 1890 -300 0 0 {name=l155 sig_type=std_logic lab=leadb0}
T {lead0: div tap 0 already high at ref} 1740 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 -100 0 0 {name=xlead1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1710 -120 0 0 {name=l156 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 1710 -100 0 0 {name=l157 sig_type=std_logic lab=dt1}
C {devices/lab_pin.sym} 1710 -80 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1890 -120 0 0 {name=l159 sig_type=std_logic lab=lead1}
C {devices/lab_pin.sym} 1890 -100 0 0 {name=l160 sig_type=std_logic lab=leadb1}
T {lead1: div tap 1 already high at ref} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 100 0 0 {name=xlead2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1710 80 0 0 {name=l161 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 1710 100 0 0 {name=l162 sig_type=std_logic lab=dt2}
C {devices/lab_pin.sym} 1710 120 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1890 80 0 0 {name=l164 sig_type=std_logic lab=lead2}
C {devices/lab_pin.sym} 1890 100 0 0 {name=l165 sig_type=std_logic lab=leadb2}
T {lead2: div tap 2 already high at ref} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 500 0 0 {name=xlag0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1710 480 0 0 {name=l166 sig_type=std_logic lab=rt0}
C {devices/lab_pin.sym} 1710 500 0 0 {name=l167 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 1710 520 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1890 480 0 0 {name=l169 sig_type=std_logic lab=lagq0}
C {devices/lab_pin.sym} 1890 500 0 0 {name=l170 sig_type=std_logic lab=lag0}
T {lag0: div still low at ref tap 0, from Q_N} 1740 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 700 0 0 {name=xlag1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1710 680 0 0 {name=l171 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} 1710 700 0 0 {name=l172 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 1710 720 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1890 680 0 0 {name=l174 sig_type=std_logic lab=lagq1}
C {devices/lab_pin.sym} 1890 700 0 0 {name=l175 sig_type=std_logic lab=lag1}
T {lag1: div still low at ref tap 1, from Q_N} 1740 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 900 0 0 {name=xlag2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1710 880 0 0 {name=l176 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} 1710 900 0 0 {name=l177 sig_type=std_logic lab=divb}
C {devices/lab_pin.sym} 1710 920 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1890 880 0 0 {name=l179 sig_type=std_logic lab=lagq2}
C {devices/lab_pin.sym} 1890 900 0 0 {name=l180 sig_type=std_logic lab=lag2}
T {lag2: div still low at ref tap 2, from Q_N} 1740 940 0 0 0.2 0.2 {}
