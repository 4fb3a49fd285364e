Reference buffer's slow nodes under a running reference, for the settling run
.param tstop=150n tref=2.5n

* supply, and the bias block for vbn
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias en vbp vbn vrefh vrefl vctl vdrv ready vdd 0 bias

* reference: square wave through 50 ohm, as in the settling deck
vref refsrc 0 pulse(0 {vdd} {tref} 100p 100p 4.9n 10n)
rref refsrc ref_in 50
xref ref_in ref_clk vbn vdd 0 ref_buf

* Sampler and TDC as the clock's load. The tank sides get a 100 MHz sine at its
* crest on every rising reference edge, so that the sampler resolves at once
* without forcing the short steps of a 3.2 GHz carrier.
vtp tp 0 sin(0.6 0.1 100e6 0 0 {90 - 360*tref/10e-9})
vtn tn 0 sin(0.6 -0.1 100e6 0 0 {90 - 360*tref/10e-9})
rtp tp outp 150
rtn tn outn 150
xsampler outp outn ref_clk early late vdd 0 sampler
rdiv div 0 1k
xtdc ref_clk div lead2 lead1 lead0 lag2 lag1 lag0 vdd 0 tdc
cw_ref_clk ref_clk 0 20f
cw_early early 0 10f
cw_late late 0 5f

.options method=trap
.tran 10p {tstop} 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ref_waves.txt v(ref_clk) v(xref.vddf) v(xref.vddc) v(xref.vb1) v(xref.g1p) v(xref.g1n) v(xref.sbi) v(xref.sbo) v(xref.o1n) v(xref.o1p) v(early)
.endc
.end
