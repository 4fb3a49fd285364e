Trisco settling run: behavioural DCO and divider, transistor TDC, sampler, DAC and bias
* Normal start in the band of the fit, six words (about 25 MHz) above the word
* that gives 3.2 GHz. The loop bench starts it in gear B from preset codes
* instead, and both give the DCO's starting phase as an initial condition.
* The fit takes band 7 and word 29 from the dco bench at typical (extracted
* cells with the estimated tank wiring), so these codes move with that code.
*cosim relock 0
*cosim band 7
*cosim acq 35
*cosim integ 128
.include $ROOT/model/spice/behavioural.sp
* parameters fitted to transistor runs at the corner, written into the run folder
.include settle_fit.sp
* The run lasts 10 us: lock needs 336 cycles of tracking after the gears, and the
* loop model from this start, without noise and on the hand-written typical
* parameters, locks after 7.4 to 8.4 us.
.param tstop=10u tref=2.5n trst=2n div_offset=0

* configured codes on the analog nodes at the operating point
*ic band 0 band3 band2 band1 band0
*ic acq 0 acq5 acq4 acq3 acq2 acq1 acq0
*ic integ 4 dac3 dac2 dac1 dac0

* supply
vdd vdd 0 {vdd}

* reference: square wave through 50 ohm
vref refsrc 0 pulse(0 {vdd} {tref} 100p 100p 4.9n 10n)
rref refsrc ref_in 50

* enable and reset from the logic's domain
ven ensrc 0 {vdd}
ren ensrc en 1k
vrst rstsrc 0 pwl(0 0 {trst} 0 {trst+0.1n} {vdd})
rrst rstsrc rstb 1k

xpll ref_in en ready rstb
+ band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 gear1 gear0 beta3 beta2 beta1 beta0
+ dac3 dac2 dac1 dac0 ref_clk early late lead2 lead1 lead0 lag2 lag1 lag0 div
+ state3 state2 state1 state0 vdd 0 pll_settle

* loop logic by d_cosim; bridges stand for the logic's input and output cells
.model tologic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
aadc [state3 state2 state1 state0 div lag2 lag1 lag0 lead2 lead1 lead0 late early rstsrc ref_clk]
+ [d_js3 d_js2 d_js1 d_js0 d_div d_lag2 d_lag1 d_lag0 d_lead2 d_lead1 d_lead0 d_late d_early
+  d_rstn d_ref] tologic
.model trisco d_cosim simulation="$ROOT/build/cosim/trisco_cosim.so" delay=20p
atrisco [d_js3 d_js2 d_js1 d_js0 d_div d_lag2 d_lag1 d_lag0 d_lead2 d_lead1 d_lead0 d_late
+  d_early d_rstn d_ref]
+ [d_st2 d_st1 d_st0 d_lock d_dac3 d_dac2 d_dac1 d_dac0 d_be3 d_be2 d_be1 d_be0 d_g1 d_g0
+  d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0] trisco
.model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
adac [d_dac3 d_dac2 d_dac1 d_dac0 d_be3 d_be2 d_be1 d_be0 d_g1 d_g0
+ d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0 d_st2 d_st1 d_st0 d_lock]
+ [dacd3 dacd2 dacd1 dacd0 betad3 betad2 betad1 betad0 geard1 geard0
+ acqd5 acqd4 acqd3 acqd2 acqd1 acqd0 bandd3 bandd2 bandd1 bandd0 st2 st1 st0 lock] fromlogic
* logic output resistance
rdac3 dacd3 dac3 200
rdac2 dacd2 dac2 200
rdac1 dacd1 dac1 200
rdac0 dacd0 dac0 200
rbeta3 betad3 beta3 200
rbeta2 betad2 beta2 200
rbeta1 betad1 beta1 200
rbeta0 betad0 beta0 200
rgear1 geard1 gear1 200
rgear0 geard0 gear0 200
racq5 acqd5 acq5 200
racq4 acqd4 acq4 200
racq3 acqd3 acq3 200
racq2 acqd2 acq2 200
racq1 acqd1 acq1 200
racq0 acqd0 acq0 200
rband3 bandd3 band3 200
rband2 bandd2 band2 200
rband1 bandd1 band1 200
rband0 bandd0 band0 200

.options method=trap klu xtrtol=3
.tran 10p {tstop} 0 50p

.control
run
set wr_singlescale
set wr_vecnames
let state = 4*v(st2) + 2*v(st1) + v(st0)
let acq = 32*v(acq5) + 16*v(acq4) + 8*v(acq3) + 4*v(acq2) + 2*v(acq1) + v(acq0)
let dac = 8*v(dac3) + 4*v(dac2) + 2*v(dac1) + v(dac0)
let freq = v(xpll.xdco.freq)
let vdd_now = v(vdd)[0]
wrdata settle_waves.txt freq state acq dac v(lock) v(early) v(ref_clk) v(xpll.cycles) v(xpll.vfine)
wrdata ref_waves.txt v(xpll.xref.vddf) v(xpll.xref.vddc) v(xpll.xref.vb1) v(xpll.xref.g1p) v(xpll.xref.g1n) v(xpll.xref.sbi)
.endc
.end
