v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=early}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=late}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=gp}
T {200 fF AC coupling, large against the preamp gate} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 30 0 0 {name=l3 sig_type=std_logic lab=gn}
T {200 fF AC coupling, matches C1} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l4 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l5 sig_type=std_logic lab=vcm}
T {5 k re-bias, 1.2 ns with C1, so kickback clears within the cycle} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l6 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 900 30 0 0 {name=l7 sig_type=std_logic lab=vcm}
T {5 k re-bias, matches R1} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l9 sig_type=std_logic lab=vcm}
T {divider top, common mode 2/3 vdd, 20 uA} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R4 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l11 sig_type=std_logic lab=vss}
T {divider bottom} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 280 0 0 {name=l13 sig_type=std_logic lab=vss}
T {0.5 pF holds vcm against common-mode kickback} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M12 l=0.4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l14 sig_type=std_logic lab=pam}
C {devices/lab_pin.sym} 280 250 0 0 {name=l15 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 280 0 0 {name=l16 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 320 250 0 0 {name=l17 sig_type=std_logic lab=vss}
T {preamp pair, W L = 4.8 um2 for 2.5 mV offset sigma} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M13 l=0.4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l18 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 580 250 0 0 {name=l19 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 620 280 0 0 {name=l20 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 620 250 0 0 {name=l21 sig_type=std_logic lab=vss}
T {preamp pair, matches M12} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R5 w=2u l=11.30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 280 0 0 {name=l23 sig_type=std_logic lab=pam}
T {1.5 k load, 2 um wide so its mismatch stays under 0.3 %} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R6 w=2u l=11.30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l25 sig_type=std_logic lab=pap}
T {1.5 k load, matches R5} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=R7 w=0.5u l=1.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l26 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l27 sig_type=std_logic lab=vss}
T {tail resistor, about 400 uA at typical, keeps the preamp on in both clock phases} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l28 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} -20 500 0 0 {name=l29 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 20 530 0 0 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 500 0 0 {name=l31 sig_type=std_logic lab=vss}
T {latch input pair, its offset divided by the preamp gain} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l32 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 280 500 0 0 {name=l33 sig_type=std_logic lab=pam}
C {devices/lab_pin.sym} 320 530 0 0 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 500 0 0 {name=l35 sig_type=std_logic lab=vss}
T {latch input pair, matches M1} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M3 l=0.25u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l36 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 580 500 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 530 0 0 {name=l38 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 620 500 0 0 {name=l39 sig_type=std_logic lab=vss}
T {latch NMOS, 3 um by 0.25 um, larger ones left decisions unresolved at slow} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M4 l=0.25u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l40 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 500 0 0 {name=l41 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 920 530 0 0 {name=l42 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 920 500 0 0 {name=l43 sig_type=std_logic lab=vss}
T {latch NMOS, matches M3} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M5 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l44 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {latch PMOS, regenerates to vdd} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M6 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l48 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l49 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {latch PMOS, matches M5} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 750 0 0 {name=l53 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 780 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l55 sig_type=std_logic lab=vss}
T {clocked tail, low on-resistance for a sharp sampling instant} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=M8 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 780 0 0 {name=l56 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 280 750 0 0 {name=l57 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 720 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 750 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {output reset, long so its mismatch current is small while clk rises} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=M9 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 780 0 0 {name=l60 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 750 0 0 {name=l61 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 720 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 750 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {output reset, long so its mismatch current is small while clk rises} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=M10 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 780 0 0 {name=l64 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 880 750 0 0 {name=l65 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 720 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 750 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {drain reset, removes memory of the last decision} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M11 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l68 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l69 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {drain reset} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 750 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1540 750 0 0 {name=l72 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l73 sig_type=std_logic lab=outm}
T {buffer, the latch state never loads outm} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1000 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l74 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l75 sig_type=std_logic lab=outp}
T {buffer, matches x1} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 1000 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l76 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 240 980 0 0 {name=l77 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 240 1020 0 0 {name=l78 sig_type=std_logic lab=late}
T {SR latch, drive 2 for the 15 fF of varactor drivers and logic} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 600 1000 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l79 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 540 980 0 0 {name=l80 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l81 sig_type=std_logic lab=early}
T {SR latch, matches x3} 640 1040 0 0 0.2 0.2 {}
