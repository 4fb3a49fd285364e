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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=6.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=vddc}
T {CML rail filter, 0.8 k, about 0.15 V at 0.2 mA of constant current} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=10u w=10u ng=1 m=200 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {200 pF MOS capacitor, 1 MHz corner with R1} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R9 w=0.5u l=4.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 sig_type=std_logic lab=vddf}
T {inverter rail filter, 2.5 k, the chain draws only about 40 uA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M15 l=10u w=10u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l9 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 920 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {128 pF MOS capacitor, 0.5 MHz corner with R9} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l12 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l13 sig_type=std_logic lab=g1p}
T {0.29 pF input coupling} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l14 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l15 sig_type=std_logic lab=vss}
T {passes 70 % of ref_in} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C3 model=cap_cmim w=16.6u l=16.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l16 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 0 280 0 0 {name=l17 sig_type=std_logic lab=vss}
T {0.41 pF, equals C1 plus C2 so ripple on vb1 reaches both gates alike} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R2 w=0.5u l=46.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l18 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 300 280 0 0 {name=l19 sig_type=std_logic lab=vb1}
T {24 k, 10 ns with C1 and C2, settled within 50 ns of the first edge} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R3 w=0.5u l=46.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l20 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 600 280 0 0 {name=l21 sig_type=std_logic lab=vb1}
T {matches R2} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R4 w=0.5u l=47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l22 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 900 280 0 0 {name=l23 sig_type=std_logic lab=vb1}
T {divider top, tap at 0.75 vddc keeps the tail saturated} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R5 w=0.5u l=141u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l24 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l25 sig_type=std_logic lab=vss}
T {divider bottom, 11 uA} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C4 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l26 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l27 sig_type=std_logic lab=vss}
T {0.5 pF on the tap} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l28 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} -20 500 0 0 {name=l29 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 20 530 0 0 {name=l30 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l31 sig_type=std_logic lab=vss}
T {input pair, switches fully on 0.3 V} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l32 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 280 500 0 0 {name=l33 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 320 530 0 0 {name=l34 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 320 500 0 0 {name=l35 sig_type=std_logic lab=vss}
T {input pair, matches M2} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M4 l=0.5u w=2u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l36 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 530 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 500 0 0 {name=l39 sig_type=std_logic lab=vss}
T {tail, two bias units, 200 uA} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R6 w=0.5u l=5.64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l40 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 900 530 0 0 {name=l41 sig_type=std_logic lab=o1n}
T {3 k load, 0.55 V swing, fast edge from the 200 uA tail} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R7 w=0.5u l=5.64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l42 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l43 sig_type=std_logic lab=o1p}
T {matches R6} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=C5 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l44 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l45 sig_type=std_logic lab=sbi}
T {0.1 pF coupling, o1n falls with the full tail current} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 750 0 0 {name=R8 w=0.5u l=84u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 720 0 0 {name=l46 sig_type=std_logic lab=sbo}
C {devices/lab_pin.sym} 0 780 0 0 {name=l47 sig_type=std_logic lab=sbi}
T {250 k self-bias, 25 ns with C5, the input droops under 0.1 V in a half period} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l48 sig_type=std_logic lab=sbo}
C {devices/lab_pin.sym} 280 750 0 0 {name=l49 sig_type=std_logic lab=sbi}
C {devices/lab_pin.sym} 320 780 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 750 0 0 {name=l51 sig_type=std_logic lab=vss}
T {self-biased inverter} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=M6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 780 0 0 {name=l52 sig_type=std_logic lab=sbo}
C {devices/lab_pin.sym} 580 750 0 0 {name=l53 sig_type=std_logic lab=sbi}
C {devices/lab_pin.sym} 620 720 0 0 {name=l54 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 620 750 0 0 {name=l55 sig_type=std_logic lab=vddf}
T {trip below that of M8 and M7} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l56 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 880 750 0 0 {name=l57 sig_type=std_logic lab=sbo}
C {devices/lab_pin.sym} 920 780 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 750 0 0 {name=l59 sig_type=std_logic lab=vss}
T {PMOS-heavy second inverter} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l60 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l61 sig_type=std_logic lab=sbo}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l62 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l63 sig_type=std_logic lab=vddf}
T {so ref_clk rests low at the operating point} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l64 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l65 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l67 sig_type=std_logic lab=vss}
T {taper of about 2.5} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M10 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l68 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l69 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 970 0 0 {name=l70 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l71 sig_type=std_logic lab=vddf}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M11 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l72 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l73 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M12 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l76 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l77 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 620 970 0 0 {name=l78 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l79 sig_type=std_logic lab=vddf}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M13 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l80 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l81 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l83 sig_type=std_logic lab=vss}
T {output inverter} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M14 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l84 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l85 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l86 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l87 sig_type=std_logic lab=vddf}
T {30 ps or less into 50 fF at slow} 1240 1040 0 0 0.2 0.2 {}
