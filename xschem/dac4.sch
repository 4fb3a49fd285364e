v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=code3}
C {ipin.sym} -300 40 0 0 {name=p2 lab=code2}
C {ipin.sym} -300 80 0 0 {name=p3 lab=code1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=code0}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vrefh}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vrefl}
C {opin.sym} -300 240 0 0 {name=p7 lab=vout}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vrefl}
T {2 kohm segment, 19 uA string} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=tap1}
T {2 kohm segment, 19 uA string} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R3 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=tap2}
T {2 kohm segment, 19 uA string} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R4 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 960 30 0 0 {name=l8 sig_type=std_logic lab=tap3}
T {2 kohm segment, 19 uA string} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R5 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1280 30 0 0 {name=l10 sig_type=std_logic lab=tap4}
T {2 kohm segment, 19 uA string} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R6 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1600 30 0 0 {name=l12 sig_type=std_logic lab=tap5}
T {2 kohm segment, 19 uA string} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R7 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l13 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1920 30 0 0 {name=l14 sig_type=std_logic lab=tap6}
T {2 kohm segment, 19 uA string} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R8 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l15 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 2240 30 0 0 {name=l16 sig_type=std_logic lab=tap7}
T {2 kohm segment, 19 uA string} 2280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R9 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l17 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 0 270 0 0 {name=l18 sig_type=std_logic lab=tap8}
T {2 kohm segment, 19 uA string} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R10 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 210 0 0 {name=l19 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 320 270 0 0 {name=l20 sig_type=std_logic lab=tap9}
T {2 kohm segment, 19 uA string} 360 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=R11 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 210 0 0 {name=l21 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 640 270 0 0 {name=l22 sig_type=std_logic lab=tap10}
T {2 kohm segment, 19 uA string} 680 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R12 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l23 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 960 270 0 0 {name=l24 sig_type=std_logic lab=tap11}
T {2 kohm segment, 19 uA string} 1000 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 240 0 0 {name=R13 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 210 0 0 {name=l25 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1280 270 0 0 {name=l26 sig_type=std_logic lab=tap12}
T {2 kohm segment, 19 uA string} 1320 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 240 0 0 {name=R14 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 210 0 0 {name=l27 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 1600 270 0 0 {name=l28 sig_type=std_logic lab=tap13}
T {2 kohm segment, 19 uA string} 1640 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 240 0 0 {name=R15 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 210 0 0 {name=l29 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 1920 270 0 0 {name=l30 sig_type=std_logic lab=tap14}
T {2 kohm segment, 19 uA string} 1960 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 240 0 0 {name=R16 w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 210 0 0 {name=l31 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 2240 270 0 0 {name=l32 sig_type=std_logic lab=tap15}
T {2 kohm segment, 19 uA string} 2280 285 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 480 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 480 0 0 {name=l33 sig_type=std_logic lab=code0}
C {lab_pin.sym} 40 480 0 0 {name=l34 sig_type=std_logic lab=codeb0}
T {select inverse, drives 8 to 1 gates} 40 525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 480 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 480 0 0 {name=l35 sig_type=std_logic lab=code1}
C {lab_pin.sym} 360 480 0 0 {name=l36 sig_type=std_logic lab=codeb1}
T {select inverse, drives 8 to 1 gates} 360 525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 480 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 480 0 0 {name=l37 sig_type=std_logic lab=code2}
C {lab_pin.sym} 680 480 0 0 {name=l38 sig_type=std_logic lab=codeb2}
T {select inverse, drives 8 to 1 gates} 680 525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 480 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 480 0 0 {name=l39 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1000 480 0 0 {name=l40 sig_type=std_logic lab=codeb3}
T {select inverse, drives 8 to 1 gates} 1000 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l41 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 1260 480 0 0 {name=l42 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 1300 510 0 0 {name=l43 sig_type=std_logic lab=vrefl}
C {lab_pin.sym} 1300 480 0 0 {name=l44 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1320 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MP1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l45 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 1580 480 0 0 {name=l46 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1620 450 0 0 {name=l47 sig_type=std_logic lab=vrefl}
C {lab_pin.sym} 1620 480 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1640 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 480 0 0 {name=MN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l49 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 1900 480 0 0 {name=l50 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1940 510 0 0 {name=l51 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1940 480 0 0 {name=l52 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1960 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 480 0 0 {name=MP2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 510 0 0 {name=l53 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 2220 480 0 0 {name=l54 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 2260 450 0 0 {name=l55 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 2260 480 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 2280 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l57 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} -20 720 0 0 {name=l58 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 20 750 0 0 {name=l59 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 20 720 0 0 {name=l60 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 40 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=MP3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l61 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 300 720 0 0 {name=l62 sig_type=std_logic lab=code0}
C {lab_pin.sym} 340 690 0 0 {name=l63 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 340 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 360 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MN4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l65 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 620 720 0 0 {name=l66 sig_type=std_logic lab=code0}
C {lab_pin.sym} 660 750 0 0 {name=l67 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 660 720 0 0 {name=l68 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 680 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MP4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l69 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 940 720 0 0 {name=l70 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 980 690 0 0 {name=l71 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 980 720 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1000 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=MN5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l73 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 1260 720 0 0 {name=l74 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 1300 750 0 0 {name=l75 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1300 720 0 0 {name=l76 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1320 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MP5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l77 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 1580 720 0 0 {name=l78 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1620 690 0 0 {name=l79 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1620 720 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1640 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 720 0 0 {name=MN6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 690 0 0 {name=l81 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 1900 720 0 0 {name=l82 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1940 750 0 0 {name=l83 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1940 720 0 0 {name=l84 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1960 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 720 0 0 {name=MP6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l85 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 2220 720 0 0 {name=l86 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 2260 690 0 0 {name=l87 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 2260 720 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 2280 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l89 sig_type=std_logic lab=s0_3}
C {lab_pin.sym} -20 960 0 0 {name=l90 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 20 990 0 0 {name=l91 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 20 960 0 0 {name=l92 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=MP7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l93 sig_type=std_logic lab=s0_3}
C {lab_pin.sym} 300 960 0 0 {name=l94 sig_type=std_logic lab=code0}
C {lab_pin.sym} 340 930 0 0 {name=l95 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 340 960 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 360 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=MN8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l97 sig_type=std_logic lab=s0_3}
C {lab_pin.sym} 620 960 0 0 {name=l98 sig_type=std_logic lab=code0}
C {lab_pin.sym} 660 990 0 0 {name=l99 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 660 960 0 0 {name=l100 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 680 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MP8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 990 0 0 {name=l101 sig_type=std_logic lab=s0_3}
C {lab_pin.sym} 940 960 0 0 {name=l102 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 980 930 0 0 {name=l103 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 980 960 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1000 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MN9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l105 sig_type=std_logic lab=s0_4}
C {lab_pin.sym} 1260 960 0 0 {name=l106 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 1300 990 0 0 {name=l107 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1300 960 0 0 {name=l108 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1320 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MP9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l109 sig_type=std_logic lab=s0_4}
C {lab_pin.sym} 1580 960 0 0 {name=l110 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1620 930 0 0 {name=l111 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1620 960 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1640 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 960 0 0 {name=MN10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 930 0 0 {name=l113 sig_type=std_logic lab=s0_4}
C {lab_pin.sym} 1900 960 0 0 {name=l114 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1940 990 0 0 {name=l115 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1940 960 0 0 {name=l116 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1960 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 960 0 0 {name=MP10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 990 0 0 {name=l117 sig_type=std_logic lab=s0_4}
C {lab_pin.sym} 2220 960 0 0 {name=l118 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 2260 930 0 0 {name=l119 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 2260 960 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 2280 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l121 sig_type=std_logic lab=s0_5}
C {lab_pin.sym} -20 1200 0 0 {name=l122 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 20 1230 0 0 {name=l123 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 20 1200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MP11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 0 {name=l125 sig_type=std_logic lab=s0_5}
C {lab_pin.sym} 300 1200 0 0 {name=l126 sig_type=std_logic lab=code0}
C {lab_pin.sym} 340 1170 0 0 {name=l127 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 340 1200 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 360 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MN12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l129 sig_type=std_logic lab=s0_5}
C {lab_pin.sym} 620 1200 0 0 {name=l130 sig_type=std_logic lab=code0}
C {lab_pin.sym} 660 1230 0 0 {name=l131 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 660 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 680 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MP12 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 0 {name=l133 sig_type=std_logic lab=s0_5}
C {lab_pin.sym} 940 1200 0 0 {name=l134 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 980 1170 0 0 {name=l135 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 980 1200 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1000 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MN13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l137 sig_type=std_logic lab=s0_6}
C {lab_pin.sym} 1260 1200 0 0 {name=l138 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 1300 1230 0 0 {name=l139 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1300 1200 0 0 {name=l140 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1320 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MP13 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l141 sig_type=std_logic lab=s0_6}
C {lab_pin.sym} 1580 1200 0 0 {name=l142 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1620 1170 0 0 {name=l143 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1620 1200 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1200 0 0 {name=MN14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 0 {name=l145 sig_type=std_logic lab=s0_6}
C {lab_pin.sym} 1900 1200 0 0 {name=l146 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1940 1230 0 0 {name=l147 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1940 1200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1200 0 0 {name=MP14 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1230 0 0 {name=l149 sig_type=std_logic lab=s0_6}
C {lab_pin.sym} 2220 1200 0 0 {name=l150 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 2260 1170 0 0 {name=l151 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 2260 1200 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 2280 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l153 sig_type=std_logic lab=s0_7}
C {lab_pin.sym} -20 1440 0 0 {name=l154 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 20 1470 0 0 {name=l155 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 20 1440 0 0 {name=l156 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 40 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1440 0 0 {name=MP15 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 0 {name=l157 sig_type=std_logic lab=s0_7}
C {lab_pin.sym} 300 1440 0 0 {name=l158 sig_type=std_logic lab=code0}
C {lab_pin.sym} 340 1410 0 0 {name=l159 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 340 1440 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 360 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MN16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=l161 sig_type=std_logic lab=s0_7}
C {lab_pin.sym} 620 1440 0 0 {name=l162 sig_type=std_logic lab=code0}
C {lab_pin.sym} 660 1470 0 0 {name=l163 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 660 1440 0 0 {name=l164 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 680 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1440 0 0 {name=MP16 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l165 sig_type=std_logic lab=s0_7}
C {lab_pin.sym} 940 1440 0 0 {name=l166 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 980 1410 0 0 {name=l167 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 980 1440 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1000 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=MN17 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 0 {name=l169 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 1260 1440 0 0 {name=l170 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1300 1470 0 0 {name=l171 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 1300 1440 0 0 {name=l172 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1320 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=MP17 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l173 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 1580 1440 0 0 {name=l174 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1620 1410 0 0 {name=l175 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 1620 1440 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1640 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1440 0 0 {name=MN18 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1410 0 0 {name=l177 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 1900 1440 0 0 {name=l178 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1940 1470 0 0 {name=l179 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 1940 1440 0 0 {name=l180 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1960 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1440 0 0 {name=MP18 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1470 0 0 {name=l181 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 2220 1440 0 0 {name=l182 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 2260 1410 0 0 {name=l183 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 2260 1440 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 2280 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MN19 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l185 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} -20 1680 0 0 {name=l186 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 20 1710 0 0 {name=l187 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 20 1680 0 0 {name=l188 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 40 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1680 0 0 {name=MP19 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1710 0 0 {name=l189 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 300 1680 0 0 {name=l190 sig_type=std_logic lab=code1}
C {lab_pin.sym} 340 1650 0 0 {name=l191 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 340 1680 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 360 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=MN20 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 0 {name=l193 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 620 1680 0 0 {name=l194 sig_type=std_logic lab=code1}
C {lab_pin.sym} 660 1710 0 0 {name=l195 sig_type=std_logic lab=s0_3}
C {lab_pin.sym} 660 1680 0 0 {name=l196 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 680 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1680 0 0 {name=MP20 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1710 0 0 {name=l197 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 940 1680 0 0 {name=l198 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 980 1650 0 0 {name=l199 sig_type=std_logic lab=s0_3}
C {lab_pin.sym} 980 1680 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1000 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1680 0 0 {name=MN21 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 0 {name=l201 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 1260 1680 0 0 {name=l202 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1300 1710 0 0 {name=l203 sig_type=std_logic lab=s0_4}
C {lab_pin.sym} 1300 1680 0 0 {name=l204 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1320 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1680 0 0 {name=MP21 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 0 {name=l205 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 1580 1680 0 0 {name=l206 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1620 1650 0 0 {name=l207 sig_type=std_logic lab=s0_4}
C {lab_pin.sym} 1620 1680 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1640 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1680 0 0 {name=MN22 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1650 0 0 {name=l209 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 1900 1680 0 0 {name=l210 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1940 1710 0 0 {name=l211 sig_type=std_logic lab=s0_5}
C {lab_pin.sym} 1940 1680 0 0 {name=l212 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1960 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1680 0 0 {name=MP22 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1710 0 0 {name=l213 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 2220 1680 0 0 {name=l214 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 2260 1650 0 0 {name=l215 sig_type=std_logic lab=s0_5}
C {lab_pin.sym} 2260 1680 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 2280 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MN23 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l217 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} -20 1920 0 0 {name=l218 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 20 1950 0 0 {name=l219 sig_type=std_logic lab=s0_6}
C {lab_pin.sym} 20 1920 0 0 {name=l220 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 40 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1920 0 0 {name=MP23 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1950 0 0 {name=l221 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 300 1920 0 0 {name=l222 sig_type=std_logic lab=code1}
C {lab_pin.sym} 340 1890 0 0 {name=l223 sig_type=std_logic lab=s0_6}
C {lab_pin.sym} 340 1920 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 360 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1920 0 0 {name=MN24 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1890 0 0 {name=l225 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 620 1920 0 0 {name=l226 sig_type=std_logic lab=code1}
C {lab_pin.sym} 660 1950 0 0 {name=l227 sig_type=std_logic lab=s0_7}
C {lab_pin.sym} 660 1920 0 0 {name=l228 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 680 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1920 0 0 {name=MP24 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1950 0 0 {name=l229 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 940 1920 0 0 {name=l230 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 980 1890 0 0 {name=l231 sig_type=std_logic lab=s0_7}
C {lab_pin.sym} 980 1920 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1000 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1920 0 0 {name=MN25 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 0 {name=l233 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 1260 1920 0 0 {name=l234 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1300 1950 0 0 {name=l235 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 1300 1920 0 0 {name=l236 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1320 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1920 0 0 {name=MP25 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 0 {name=l237 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 1580 1920 0 0 {name=l238 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1620 1890 0 0 {name=l239 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 1620 1920 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1640 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1920 0 0 {name=MN26 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1890 0 0 {name=l241 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 1900 1920 0 0 {name=l242 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1940 1950 0 0 {name=l243 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 1940 1920 0 0 {name=l244 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1960 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1920 0 0 {name=MP26 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1950 0 0 {name=l245 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 2220 1920 0 0 {name=l246 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 2260 1890 0 0 {name=l247 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 2260 1920 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 2280 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MN27 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l249 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} -20 2160 0 0 {name=l250 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 20 2190 0 0 {name=l251 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 20 2160 0 0 {name=l252 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 40 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2160 0 0 {name=MP27 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2190 0 0 {name=l253 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 300 2160 0 0 {name=l254 sig_type=std_logic lab=code2}
C {lab_pin.sym} 340 2130 0 0 {name=l255 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 340 2160 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 360 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2160 0 0 {name=MN28 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2130 0 0 {name=l257 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 620 2160 0 0 {name=l258 sig_type=std_logic lab=code2}
C {lab_pin.sym} 660 2190 0 0 {name=l259 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 660 2160 0 0 {name=l260 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 680 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2160 0 0 {name=MP28 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2190 0 0 {name=l261 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 940 2160 0 0 {name=l262 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 980 2130 0 0 {name=l263 sig_type=std_logic lab=s1_3}
C {lab_pin.sym} 980 2160 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1000 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2160 0 0 {name=MN29 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 0 {name=l265 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1260 2160 0 0 {name=l266 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1300 2190 0 0 {name=l267 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 1300 2160 0 0 {name=l268 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1320 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2160 0 0 {name=MP29 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2190 0 0 {name=l269 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1580 2160 0 0 {name=l270 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1620 2130 0 0 {name=l271 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 1620 2160 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 1640 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2160 0 0 {name=MN30 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2130 0 0 {name=l273 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1900 2160 0 0 {name=l274 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1940 2190 0 0 {name=l275 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 1940 2160 0 0 {name=l276 sig_type=std_logic lab=vss}
T {pass gate NMOS, wide because both devices are weak at midscale when slow and cold} 1960 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2160 0 0 {name=MP30 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2190 0 0 {name=l277 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2220 2160 0 0 {name=l278 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 2260 2130 0 0 {name=l279 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 2260 2160 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {pass gate PMOS, twice the NMOS width} 2280 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R17 w=0.5u l=69.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l281 sig_type=std_logic lab=sel}
C {lab_pin.sym} 0 2430 0 0 {name=l282 sig_type=std_logic lab=vout}
T {36 kohm, with the tree and string gives a 3 MHz pole} 40 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2400 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l283 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 2430 0 0 {name=l284 sig_type=std_logic lab=vss}
T {1.0 pF filter} 360 2445 0 0 0.2 0.2 {}
