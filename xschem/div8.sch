v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=rstb}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=q}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=retimed}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=state3}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=state2}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=state1}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=state0}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xstage0 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=state3n}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=state0}
C {devices/lab_pin.sym} 90 0 0 0 {name=l5 sig_type=std_logic lab=state0n}
T {Johnson, inverted feedback} -40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=xstage1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 310 -20 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 310 0 0 0 {name=l7 sig_type=std_logic lab=state0}
C {devices/lab_pin.sym} 310 20 0 0 {name=l8 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 490 -20 0 0 {name=l9 sig_type=std_logic lab=state1}
C {devices/lab_pin.sym} 490 0 0 0 {name=l10 sig_type=std_logic lab=state1n}
T {Johnson} 360 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=xstage2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 710 -20 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 710 0 0 0 {name=l12 sig_type=std_logic lab=state1}
C {devices/lab_pin.sym} 710 20 0 0 {name=l13 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 890 -20 0 0 {name=l14 sig_type=std_logic lab=state2}
C {devices/lab_pin.sym} 890 0 0 0 {name=l15 sig_type=std_logic lab=state2n}
T {Johnson} 760 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=xstage3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 180 0 0 {name=l16 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -90 200 0 0 {name=l17 sig_type=std_logic lab=state2}
C {devices/lab_pin.sym} -90 220 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 90 180 0 0 {name=l19 sig_type=std_logic lab=state3}
C {devices/lab_pin.sym} 90 200 0 0 {name=l20 sig_type=std_logic lab=state3n}
T {Johnson, q = state3} -40 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 200 0 0 {name=xretime VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 310 180 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 310 200 0 0 {name=l22 sig_type=std_logic lab=state3}
C {devices/lab_pin.sym} 310 220 0 0 {name=l23 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 490 180 0 0 {name=l24 sig_type=std_logic lab=retimed}
C {devices/lab_pin.sym} 490 200 0 0 {name=l25 sig_type=std_logic lab=retimedn}
T {one clk later, edge free of ripple} 360 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 200 0 0 {name=xbufq VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 760 200 0 0 {name=l26 sig_type=std_logic lab=state3}
C {devices/lab_pin.sym} 840 200 0 0 {name=l27 sig_type=std_logic lab=q}
T {q apart from state3} 760 245 0 0 0.2 0.2 {}
