v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vbp_tail}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 120 0 0 {name=p4 lab=vrefh}
C {opin.sym} -300 160 0 0 {name=p5 lab=vrefl}
C {opin.sym} -300 200 0 0 {name=p6 lab=vctl}
C {opin.sym} -300 220 0 0 {name=p10 lab=vdrv}
C {opin.sym} -300 240 0 0 {name=p7 lab=ready}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {core mirror, about 6 uA} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {core diode} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN1 l=0.5u w=2u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {core diode, 1.5 uA a unit, weak inversion} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2 l=0.5u w=2u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=src}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 against MN1} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 sig_type=std_logic lab=src}
C {lab_pin.sym} 1280 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {sets the rising current from the K = 4 Vgs step} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP12 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {feeds the Vgs device} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP13 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=pctat}
C {lab_pin.sym} -20 240 0 0 {name=l24 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {falling-leg diode} 40 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MN12 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l27 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} 300 240 0 0 {name=l28 sig_type=std_logic lab=vgsg}
C {lab_pin.sym} 340 270 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 240 0 0 {name=l30 sig_type=std_logic lab=vss}
T {its Vgs sets the falling current} 360 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MN13 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l31 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 620 240 0 0 {name=l32 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} 660 270 0 0 {name=l33 sig_type=std_logic lab=vgsg}
C {lab_pin.sym} 660 240 0 0 {name=l34 sig_type=std_logic lab=vss}
T {follower onto the resistor} 680 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R7 w=0.5u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l35 sig_type=std_logic lab=vgsg}
C {lab_pin.sym} 960 270 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Vgs over 22 kohm, 20 uA} 1000 285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 240 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 210 0 0 {name=l37 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} 1280 270 0 0 {name=l38 sig_type=std_logic lab=vss}
T {150 fF, loop compensation} 1320 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MP14 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l39 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1580 240 0 0 {name=l40 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 210 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 240 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {rising share, a quarter of the sum} 1640 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP15 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l43 sig_type=std_logic lab=nsum}
C {lab_pin.sym} -20 480 0 0 {name=l44 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 20 450 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {falling share} 40 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MN14 l=1u w=4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 0 {name=l47 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 300 480 0 0 {name=l48 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 340 510 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 480 0 0 {name=l50 sig_type=std_logic lab=vss}
T {sum diode, 25 uA, long against drain-induced error} 360 525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 480 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 480 0 0 {name=l51 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 480 0 0 {name=l52 sig_type=std_logic lab=enb}
T {enable inverse} 680 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l53 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 940 480 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 450 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {power-down pull-up} 1000 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1260 480 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 510 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l60 sig_type=std_logic lab=vss}
T {power-down pull-down} 1320 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l61 sig_type=std_logic lab=kickp}
C {lab_pin.sym} 1580 480 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 450 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {start-up sense supply} 1640 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MP5 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l65 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 720 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 690 0 0 {name=l67 sig_type=std_logic lab=kickp}
C {lab_pin.sym} 20 720 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 40 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=MN4 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l69 sig_type=std_logic lab=kick}
C {lab_pin.sym} 300 720 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 750 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 720 0 0 {name=l72 sig_type=std_logic lab=vss}
T {start-up sense, one core unit} 360 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l73 sig_type=std_logic lab=kick}
C {lab_pin.sym} 620 720 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 750 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 720 0 0 {name=l76 sig_type=std_logic lab=vss}
T {hold start-up off when disabled} 680 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=MN6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l77 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 940 720 0 0 {name=l78 sig_type=std_logic lab=kick}
C {lab_pin.sym} 980 750 0 0 {name=l79 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 720 0 0 {name=l80 sig_type=std_logic lab=vss}
T {start-up kick into the core} 1000 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=MP17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l81 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 1260 720 0 0 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} 1300 690 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 720 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {power-down pull-up} 1320 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l85 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} 1580 720 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 750 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=l88 sig_type=std_logic lab=vss}
T {power-down pull-down} 1640 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP18 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l89 sig_type=std_logic lab=kick2p}
C {lab_pin.sym} -20 960 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 930 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {start-up sense supply} 40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=MP19 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l93 sig_type=std_logic lab=kick2}
C {lab_pin.sym} 300 960 0 0 {name=l94 sig_type=std_logic lab=vgsg}
C {lab_pin.sym} 340 930 0 0 {name=l95 sig_type=std_logic lab=kick2p}
C {lab_pin.sym} 340 960 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 360 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=MN17 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l97 sig_type=std_logic lab=kick2}
C {lab_pin.sym} 620 960 0 0 {name=l98 sig_type=std_logic lab=vgsg}
C {lab_pin.sym} 660 990 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 960 0 0 {name=l100 sig_type=std_logic lab=vss}
T {start-up sense, one unit} 680 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l101 sig_type=std_logic lab=kick2}
C {lab_pin.sym} 940 960 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 990 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 960 0 0 {name=l104 sig_type=std_logic lab=vss}
T {hold start-up off when disabled} 1000 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MN19 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l105 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 1260 960 0 0 {name=l106 sig_type=std_logic lab=kick2}
C {lab_pin.sym} 1300 990 0 0 {name=l107 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} 1300 960 0 0 {name=l108 sig_type=std_logic lab=vss}
T {start-up kick into the falling leg} 1320 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MP6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l109 sig_type=std_logic lab=flow}
C {lab_pin.sym} 1580 960 0 0 {name=l110 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 1620 930 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 960 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {current copy, 20 uA} 1640 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN7 l=30u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l113 sig_type=std_logic lab=flow}
C {lab_pin.sym} -20 1200 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {weak sink, about 1.5 uA} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l117 sig_type=std_logic lab=flow}
C {lab_pin.sym} 300 1200 0 0 {name=l118 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 1230 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {sense low when disabled} 360 1245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 1200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 1200 0 0 {name=l121 sig_type=std_logic lab=flow}
C {lab_pin.sym} 680 1200 0 0 {name=l122 sig_type=std_logic lab=flowb}
T {current sense buffer} 680 1245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 960 1200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 1160 0 0 {name=l123 sig_type=std_logic lab=flowb}
C {lab_pin.sym} 900 1200 0 0 {name=l124 sig_type=std_logic lab=enb}
C {lab_pin.sym} 900 1240 0 0 {name=l125 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1020 1200 0 0 {name=l126 sig_type=std_logic lab=ready}
T {ready once current flows and the rail is charged} 1000 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MP7 l=0.5u w=4u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 0 {name=l127 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 1200 0 0 {name=l128 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 1170 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1200 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {rising share of 100 uA} 1320 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MP20 l=0.5u w=4u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l131 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 1200 0 0 {name=l132 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 1620 1170 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {falling share of 100 uA} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN8 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l135 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 1440 0 0 {name=l136 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1470 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l138 sig_type=std_logic lab=vss}
T {vbn unit, 100 uA} 40 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 0 {name=l139 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 1440 0 0 {name=l140 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 1470 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1440 0 0 {name=l142 sig_type=std_logic lab=vss}
T {vbn off when disabled} 360 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1440 0 0 {name=MP8 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l143 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 620 1440 0 0 {name=l144 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 660 1410 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1440 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {vbp_tail unit, 100 uA} 680 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MN10 l=1u w=4u ng=2 m=31 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 0 {name=l147 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 940 1440 0 0 {name=l148 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 980 1470 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1440 0 0 {name=l150 sig_type=std_logic lab=vss}
T {100 uA sink, low density for 0.15 V headroom at slow} 1000 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1440 0 0 {name=MP9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1470 0 0 {name=l151 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 1260 1440 0 0 {name=l152 sig_type=std_logic lab=en}
C {lab_pin.sym} 1300 1410 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1440 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {vbp_tail off when disabled} 1320 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=MP10 l=0.5u w=4u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l155 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 1580 1440 0 0 {name=l156 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 1410 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1440 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {rising share of 52 uA} 1640 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MP21 l=0.5u w=4u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l159 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} -20 1680 0 0 {name=l160 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 20 1650 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1680 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {falling share of 52 uA} 40 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1680 0 0 {name=R2 w=0.5u l=35.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1650 0 0 {name=l163 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 320 1710 0 0 {name=l164 sig_type=std_logic lab=vrefl}
T {vrefh to vrefl, DAC string in parallel} 360 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1680 0 0 {name=R3 w=0.5u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1650 0 0 {name=l165 sig_type=std_logic lab=vrefl}
C {lab_pin.sym} 640 1710 0 0 {name=l166 sig_type=std_logic lab=vss}
T {0.3 V at 52 uA} 680 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1680 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1650 0 0 {name=l167 sig_type=std_logic lab=vrefh}
C {lab_pin.sym} 960 1710 0 0 {name=l168 sig_type=std_logic lab=vss}
T {5.4 pF, sets the vrefh ripple} 1000 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1680 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1650 0 0 {name=l169 sig_type=std_logic lab=vrefl}
C {lab_pin.sym} 1280 1710 0 0 {name=l170 sig_type=std_logic lab=vss}
T {2.4 pF decoupling} 1320 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1680 0 0 {name=MP11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 0 {name=l171 sig_type=std_logic lab=ctltop}
C {lab_pin.sym} 1580 1680 0 0 {name=l172 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 1650 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1680 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {divider switch, 1 kohm} 1640 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=R4 w=0.5u l=47.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l175 sig_type=std_logic lab=ctltop}
C {lab_pin.sym} 0 1950 0 0 {name=l176 sig_type=std_logic lab=ctlraw}
T {divider top, ratio 0.78} 40 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1920 0 0 {name=R5 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1890 0 0 {name=l177 sig_type=std_logic lab=ctlraw}
C {lab_pin.sym} 320 1950 0 0 {name=l178 sig_type=std_logic lab=vss}
T {divider bottom, 10 uA} 360 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1920 0 0 {name=C3 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1890 0 0 {name=l179 sig_type=std_logic lab=ctlraw}
C {lab_pin.sym} 640 1950 0 0 {name=l180 sig_type=std_logic lab=vss}
T {5.4 pF, first pole} 680 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1920 0 0 {name=R6 w=0.5u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1890 0 0 {name=l181 sig_type=std_logic lab=ctlraw}
C {lab_pin.sym} 960 1950 0 0 {name=l182 sig_type=std_logic lab=vctl}
T {filter, 40 kohm} 1000 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1920 0 0 {name=C4 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 0 {name=l183 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1280 1950 0 0 {name=l184 sig_type=std_logic lab=vss}
T {9.6 pF, second pole} 1320 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1920 0 0 {name=MP22 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 0 {name=l185 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1580 1920 0 0 {name=l186 sig_type=std_logic lab=pctat}
C {lab_pin.sym} 1620 1890 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1920 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {20 uA into the timer} 1640 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2160 0 0 {name=C6 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2130 0 0 {name=l189 sig_type=std_logic lab=timer}
C {lab_pin.sym} 0 2190 0 0 {name=l190 sig_type=std_logic lab=vss}
T {6 pF, about 170 ns to the gate threshold} 40 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2160 0 0 {name=MN20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2130 0 0 {name=l191 sig_type=std_logic lab=timer}
C {lab_pin.sym} 300 2160 0 0 {name=l192 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 2190 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2160 0 0 {name=l194 sig_type=std_logic lab=vss}
T {timer reset} 360 2205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 640 2160 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 2140 0 0 {name=l195 sig_type=std_logic lab=timer}
C {lab_pin.sym} 580 2180 0 0 {name=l196 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 2160 0 0 {name=l197 sig_type=std_logic lab=boost}
T {boost while the timer runs} 680 2205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 2160 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 2160 0 0 {name=l198 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1000 2160 0 0 {name=l199 sig_type=std_logic lab=boostb}
T {boost inverse} 1000 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2160 0 0 {name=MP23 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2190 0 0 {name=l200 sig_type=std_logic lab=bsttop}
C {lab_pin.sym} 1260 2160 0 0 {name=l201 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 1300 2130 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2160 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {boost divider switch, 200 ohm} 1320 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2160 0 0 {name=R8 w=0.5u l=4.42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2130 0 0 {name=l204 sig_type=std_logic lab=bsttop}
C {lab_pin.sym} 1600 2190 0 0 {name=l205 sig_type=std_logic lab=bsttap}
T {boost divider top, a tenth of the rail divider} 1640 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R9 w=0.5u l=17.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l206 sig_type=std_logic lab=bsttap}
C {lab_pin.sym} 0 2430 0 0 {name=l207 sig_type=std_logic lab=vss}
T {boost divider bottom, 100 uA while boosting} 40 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=MN21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 0 {name=l208 sig_type=std_logic lab=ctlraw}
C {lab_pin.sym} 300 2400 0 0 {name=l209 sig_type=std_logic lab=boost}
C {lab_pin.sym} 340 2430 0 0 {name=l210 sig_type=std_logic lab=bsttap}
C {lab_pin.sym} 340 2400 0 0 {name=l211 sig_type=std_logic lab=vss}
T {boost switch, about 1 kohm} 360 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2400 0 0 {name=MP24 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2430 0 0 {name=l212 sig_type=std_logic lab=ctlraw}
C {lab_pin.sym} 620 2400 0 0 {name=l213 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 660 2370 0 0 {name=l214 sig_type=std_logic lab=bsttap}
C {lab_pin.sym} 660 2400 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {boost switch PMOS} 680 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MN22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l216 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 940 2400 0 0 {name=l217 sig_type=std_logic lab=boost}
C {lab_pin.sym} 980 2430 0 0 {name=l218 sig_type=std_logic lab=bsttap}
C {lab_pin.sym} 980 2400 0 0 {name=l219 sig_type=std_logic lab=vss}
T {boost switch, about 1 kohm} 1000 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2400 0 0 {name=MP25 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2430 0 0 {name=l220 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1260 2400 0 0 {name=l221 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 1300 2370 0 0 {name=l222 sig_type=std_logic lab=bsttap}
C {lab_pin.sym} 1300 2400 0 0 {name=l223 sig_type=std_logic lab=vdd}
T {boost switch PMOS} 1320 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MN23 l=1u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l301 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -20 2640 0 0 {name=l302 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 2670 0 0 {name=l303 sig_type=std_logic lab=drvgate}
C {lab_pin.sym} 20 2640 0 0 {name=l304 sig_type=std_logic lab=vss}
T {level shift down from vctl, no load on vctl} 40 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2640 0 0 {name=R10 w=0.5u l=83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2610 0 0 {name=l305 sig_type=std_logic lab=drvgate}
C {lab_pin.sym} 320 2670 0 0 {name=l306 sig_type=std_logic lab=vss}
T {43 kohm, 12.5 uA from quiet nodes only} 360 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2640 0 0 {name=C7 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2610 0 0 {name=l307 sig_type=std_logic lab=drvgate}
C {lab_pin.sym} 640 2670 0 0 {name=l308 sig_type=std_logic lab=vss}
T {4 pF, holds the follower gate} 680 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2640 0 0 {name=MP26 l=0.13u w=10u ng=4 m=320 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2670 0 0 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2640 0 0 {name=l310 sig_type=std_logic lab=drvgate}
C {lab_pin.sym} 980 2610 0 0 {name=l311 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 980 2640 0 0 {name=l312 sig_type=std_logic lab=vdrv}
T {follower, its 25 ohm sets the droop, bulk on source} 1000 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2640 0 0 {name=MN24 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 0 {name=l313 sig_type=std_logic lab=drvbias}
C {lab_pin.sym} 1260 2640 0 0 {name=l314 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1300 2670 0 0 {name=l315 sig_type=std_logic lab=drvsrc}
C {lab_pin.sym} 1300 2640 0 0 {name=l316 sig_type=std_logic lab=vss}
T {replica, long so that it stays saturated at slow} 1320 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2640 0 0 {name=R11 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2610 0 0 {name=l317 sig_type=std_logic lab=drvsrc}
C {lab_pin.sym} 1600 2670 0 0 {name=l318 sig_type=std_logic lab=vss}
T {reference for the source, about 25 uA} 1640 2685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MP27 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l319 sig_type=std_logic lab=drvbias}
C {lab_pin.sym} -20 2880 0 0 {name=l320 sig_type=std_logic lab=drvbias}
C {lab_pin.sym} 20 2850 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2880 0 0 {name=l322 sig_type=std_logic lab=vdd}
T {diode for the source} 40 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2880 0 0 {name=MP28 l=2u w=32u ng=4 m=96 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2910 0 0 {name=l323 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 300 2880 0 0 {name=l324 sig_type=std_logic lab=drvbias}
C {lab_pin.sym} 340 2850 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2880 0 0 {name=l326 sig_type=std_logic lab=vdd}
T {x96 into vdrv, long for low gds} 360 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2880 0 0 {name=C8 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2850 0 0 {name=l327 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 640 2910 0 0 {name=l328 sig_type=std_logic lab=vss}
T {9.6 pF vdrv decoupling} 680 2925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2880 0 0 {name=C9 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 960 2850 0 0 {name=l329 sig_type=std_logic lab=drvbias}
C {lab_pin.sym} 960 2910 0 0 {name=l330 sig_type=std_logic lab=vdd}
T {15 pF to vdd, so the gate follows the ripple} 1000 2925 0 0 0.2 0.2 {}
