Trisco settling run: behavioural DCO and divider, transistor TDC, sampler, DAC and bias
* Normal start in the band of the fit, six words (about 23 MHz) above the word
* that gives 3.2 GHz
*cosim relock 0
*cosim band 9
*cosim acq 35
*cosim integ 128
.include $ROOT/model/spice/behavioural.sp
.include $ROOT/build/run/make/settle_fit.sp
.param tstop=4u tref=2.5n trst=2n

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
aadc [div lag2 lag1 lag0 lead2 lead1 lead0 late early rstsrc ref_clk]
+ [d_div d_lag2 d_lag1 d_lag0 d_lead2 d_lead1 d_lead0 d_late d_early d_rstn d_ref] tologic
.model trisco d_cosim simulation="$ROOT/build/cosim/trisco_cosim.so" delay=20p
atrisco [d_div d_lag2 d_lag1 d_lag0 d_lead2 d_lead1 d_lead0 d_late d_early d_rstn d_ref]
+ [d_st2 d_st1 d_st0 d_lock d_dac3 d_dac2 d_dac1 d_dac0 d_be3 d_be2 d_be1 d_be0 d_g1 d_g0
+  d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0] trisco
.model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
adac [d_dac3 d_dac2 d_dac1 d_dac0 d_be3 d_be2 d_be1 d_be0 d_g1 d_g0
+ d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0 d_st2 d_st1 d_st0 d_lock]
+ [dac3 dac2 dac1 dac0 beta3 beta2 beta1 beta0 gear1 gear0
+ acq5 acq4 acq3 acq2 acq1 acq0 band3 band2 band1 band0 st2 st1 st0 lock] fromlogic

* phase deviation starts at zero
.ic v(xpll.xdco.deviation)=0
.options method=trap klu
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
wrdata settle_waves.txt freq state acq dac v(lock) v(early)
.endc
.end
