v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=ref_in}
C {devices/opin.sym} -400 -360 0 0 {name=p1 lab=ref_clk}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -400 -280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=g1p}
T {0.29 pF input coupling, threshold at the mean of ref_in} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l2 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 300 30 0 0 {name=l3 sig_type=std_logic lab=vss}
T {passes 70 % of the input so the gate stays near vdd} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=16.6u l=16.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l4 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 600 30 0 0 {name=l5 sig_type=std_logic lab=vss}
T {0.41 pF, equals C1 plus C2 so supply ripple on the taps reaches both gates alike} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l6 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 900 30 0 0 {name=l7 sig_type=std_logic lab=vb1p}
T {40 k, 17 ns with C1 and C2, long against the 5 ns half period} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l8 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l9 sig_type=std_logic lab=vb1n}
T {matches R1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=0.5u l=73.68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l11 sig_type=std_logic lab=vb1n}
T {divider top, taps at 0.62 vdd for tail headroom, 12 uA} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R4 w=0.5u l=3.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l12 sig_type=std_logic lab=vb1n}
C {devices/lab_pin.sym} 0 280 0 0 {name=l13 sig_type=std_logic lab=vb1p}
T {24 mV skew holds ref_clk low at power-up, 4 ps shift of the edge} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R5 w=0.5u l=116.50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l14 sig_type=std_logic lab=vb1p}
C {devices/lab_pin.sym} 300 280 0 0 {name=l15 sig_type=std_logic lab=vss}
T {divider bottom} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C4 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 0 {name=l16 sig_type=std_logic lab=vb1n}
C {devices/lab_pin.sym} 600 280 0 0 {name=l17 sig_type=std_logic lab=vss}
T {0.5 pF filter on the taps} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l18 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 880 250 0 0 {name=l19 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 920 280 0 0 {name=l20 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 920 250 0 0 {name=l21 sig_type=std_logic lab=vss}
T {first pair, overdriven by the coupled input} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l22 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l23 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l24 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l25 sig_type=std_logic lab=vss}
T {first pair, matches M1} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=R6 w=0.5u l=7.51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l27 sig_type=std_logic lab=o1n}
T {4 k load, 0.4 V swing at 100 uA} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R7 w=0.5u l=7.51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 530 0 0 {name=l29 sig_type=std_logic lab=o1p}
T {4 k load} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M3 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l30 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 530 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l33 sig_type=std_logic lab=vss}
T {tail, one bias unit, 100 uA} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l34 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 580 500 0 0 {name=l35 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 620 530 0 0 {name=l36 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 620 500 0 0 {name=l37 sig_type=std_logic lab=vss}
T {second pair, switches 300 uA with 0.4 V in} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l38 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 880 500 0 0 {name=l39 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 920 530 0 0 {name=l40 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 920 500 0 0 {name=l41 sig_type=std_logic lab=vss}
T {second pair, matches M4} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R8 w=0.5u l=4.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l43 sig_type=std_logic lab=o2n}
T {2.2 k load, swing below vdd set by the tail} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R9 w=0.5u l=4.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l45 sig_type=std_logic lab=o2p}
T {2.2 k load} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M6 l=0.5u w=2u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l46 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 750 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 780 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l49 sig_type=std_logic lab=vss}
T {tail, three bias units, 300 uA} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=C5 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 720 0 0 {name=l50 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 300 780 0 0 {name=l51 sig_type=std_logic lab=gpu}
T {0.29 pF, o2n rides on the pull-up bias} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 750 0 0 {name=R10 w=0.5u l=194.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 720 0 0 {name=l52 sig_type=std_logic lab=gpu}
C {devices/lab_pin.sym} 600 780 0 0 {name=l53 sig_type=std_logic lab=vpb}
T {100 k, 30 ns with C5, long against the 5 ns half period} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=M7 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 780 0 0 {name=l54 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 880 750 0 0 {name=l55 sig_type=std_logic lab=gpu}
C {devices/lab_pin.sym} 920 720 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 750 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {pull-up, gate drive referred to vdd} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M8 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l58 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l61 sig_type=std_logic lab=vss}
T {pull-down, one bias unit, resets the sampler in under 1 ns} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=M9 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l62 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l63 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {bias diode twice M7, so M7 idles at 50 uA against the 100 uA sink} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M10 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l66 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l69 sig_type=std_logic lab=vss}
T {one bias unit, holds vpb a fixed drop below vdd} 40 1040 0 0 0.2 0.2 {}
