v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -400 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cinp model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gatep}
T {150 fF coupling, 10x stage-1 gate} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=Rfbp w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=gatep}
T {10 kohm self-bias, high-pass well below 2.8 GHz} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mgainpn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {gain stage, full swing at 4.4 GHz slow} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mgainpp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2x nmos, trip near vdd/2} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Msquarepn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l13 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {squares stage-1 swing} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Msquarepp l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l17 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2x nmos} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mdrivepn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l21 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l22 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {drives TSPC clock, 10 fF} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=Mdrivepp l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l25 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l26 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {2x nmos} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cinn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 230 0 0 {name=l30 sig_type=std_logic lab=gaten}
T {150 fF coupling, 10x stage-1 gate} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=Rfbn w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l31 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 260 230 0 0 {name=l32 sig_type=std_logic lab=gaten}
T {10 kohm self-bias, high-pass well below 2.8 GHz} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Mgainnn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {gain stage, full swing at 4.4 GHz slow} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=Mgainnp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l37 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 800 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {2x nmos, trip near vdd/2} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=Msquarenn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {squares stage-1 swing} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=Msquarenp l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l45 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2x nmos} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=Mdrivenn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l50 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {drives TSPC clock, 10 fF} 1520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=Mdrivenp l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l53 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l54 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {2x nmos} 1780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mlatchpn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l58 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {weak, keeps phases opposite} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=Mlatchpp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 0 {name=l61 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 240 400 0 0 {name=l62 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 280 370 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {weak} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=Mlatchnn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l65 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 500 400 0 0 {name=l66 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 540 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {weak, keeps phases opposite} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=Mlatchnp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 0 {name=l69 sig_type=std_logic lab=secondn}
C {devices/lab_pin.sym} 760 400 0 0 {name=l70 sig_type=std_logic lab=secondp}
C {devices/lab_pin.sym} 800 370 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {weak} 740 445 0 0 0.2 0.2 {}
