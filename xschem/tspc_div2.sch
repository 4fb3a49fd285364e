v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=q}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=qb}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mdatap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {stage 1, feedback from state} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=Mclk1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {stage 1 transparent while clk low} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mdatan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {stage 1 pull-down} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mpre l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge while clk low} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mevaln l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {evaluate, sized for 3.6 GHz at slow} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mfoot2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {foot, same as evaluate} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=Mstatep l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l25 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 240 200 0 0 {name=l26 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 280 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {stage 3 pull-up} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Mclk3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l29 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 540 230 0 0 {name=l31 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 540 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {stage 3, series pair} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=Mstaten l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l33 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 760 200 0 0 {name=l34 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 800 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {series pair} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=Mqn l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l38 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {drives next clock, 10 fF} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mqp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 370 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {2x nmos} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=Mqbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 0 {name=l45 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 240 400 0 0 {name=l46 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 280 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {light load on q} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=Mqbp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 0 {name=l49 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 500 400 0 0 {name=l50 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 540 370 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {light load on q} 480 445 0 0 0.2 0.2 {}
