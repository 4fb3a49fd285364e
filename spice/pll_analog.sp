* Trisco analog top level

.subckt pll_analog ref_in clk_out_p clk_out_n en ready rstb
+ band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 gear1 gear0 beta3 beta2 beta1 beta0
+ dac3 dac2 dac1 dac0 ref_clk early late lead2 lead1 lead0 lag2 lag1 lag0 div
+ state3 state2 state1 state0 vdd vss

* bias and quiet rails
xbias en vbp vbn vrefh vrefl vctl vdrv ready vdd vss bias

* oscillator and its integral path
xdco outp outn band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 early gear1 gear0
+ beta3 beta2 beta1 beta0 vfine vctl vdrv vbp vdd vss dco
xdac dac3 dac2 dac1 dac0 vrefh vrefl vfine vdd vss dac4

* bang-bang path
xref ref_in ref_clk vbn vdd vss ref_buf
xsampler outp outn ref_clk early late vdd vss sampler

* acquisition path
xdiv outp outn rstb div state3 state2 state1 state0 vdd vss div32
xtdc ref_clk div lead2 lead1 lead0 lag2 lag1 lag0 vdd vss tdc

* output clock
xout outp outn clk_out_p clk_out_n vbn vdd vss out_path

* estimated wire loads
cw_ref_clk ref_clk vss 20f
cw_early early vss 10f
cw_late late vss 5f
cw_div div vss 10f
cw_vfine vfine vss 5f
cw_vctl vctl vss 10f
cw_vdrv vdrv vss 10f
.ends
