* two-finger pair and a tail, extracted by Magic
.subckt pair outp outn tail vdd vss
X0 outp outn vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 vss outn outp vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 outn outp vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=3u l=0.13u pre_layout=0
X3 tail vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u m=2
X4 tail vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u
C0 outp outn 5e-15
X5 outp outn cap_cmim l=11u w=11u
.ends
