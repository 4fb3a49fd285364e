Trisco closed loop on transistors, started in the bang-bang loop
* Fast relock from preset codes in gear B. trisco.loop finds the codes, the
* DAC voltage and the reference skew from two runs with the logic in reset.
*cosim relock 1
* Codes for 3.2 GHz, written by make presets (trisco/presets.py)
* from the dco bench runs in build/run/make/presets
*cosim band 7
*cosim acq 30
*cosim.slow band 9
*cosim.slow acq 31
*cosim.fast band 4
*cosim.fast acq 35
*kacq typ 4.16e+06
*kacq slow 3.913e+06
*kacq fast 4.546e+06
* end of the written codes
*cosim integ 128
*cosim dwell_b 255
*cosim reversals_b 255
.param tstop=270n skew=0 tref=2.5n trst=2n tdrst=0.5n

* configured codes on the analog nodes at the operating point
*ic band 0 band3 band2 band1 band0
*ic acq 0 acq5 acq4 acq3 acq2 acq1 acq0
*ic integ 4 dac3 dac2 dac1 dac0

* supply
vdd vdd 0 {vdd}

* reference: square wave through 50 ohm, skew moves its phase
vref refsrc 0 pulse(0 {vdd} {tref+skew} 100p 100p 4.9n 10n)
rref refsrc ref_in 50

* enable and resets from the logic's domain; the divider's reset is released
* on its own, so that its edges can be placed near the reference's
ven ensrc 0 {vdd}
ren ensrc en 1k
vrst rstsrc 0 pwl(0 0 {trst} 0 {trst+0.1n} {vdd})
vdrst drstsrc 0 pwl(0 0 {tdrst} 0 {tdrst+0.1n} {vdd})
rrst drstsrc rstb 1k

xpll ref_in clk_out_p clk_out_n en ready rstb
+ band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 gear1 gear0 beta3 beta2 beta1 beta0
+ dac3 dac2 dac1 dac0 ref_clk early late lead2 lead1 lead0 lag2 lag1 lag0 div
+ state3 state2 state1 state0 vdd 0 pll_analog

* output loads
cload_p clk_out_p 0 150f
cload_n clk_out_n 0 150f
cstate3 state3 0 5f
cstate2 state2 0 5f
cstate1 state1 0 5f
cstate0 state0 0 5f

* loop logic by d_cosim; bridges stand for the logic's input and output cells.
* The outputs rise in 300 ps, as a logic cell into a long wire does: sharper
* steps against the codes held at the operating point stopped the run at fast.
.model tologic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
aadc [state3 state2 state1 state0 div lag2 lag1 lag0 lead2 lead1 lead0 late early rstsrc ref_clk]
+ [d_js3 d_js2 d_js1 d_js0 d_div d_lag2 d_lag1 d_lag0 d_lead2 d_lead1 d_lead0 d_late d_early
+  d_rstn d_ref] tologic
.model trisco d_cosim simulation="$ROOT/build/cosim/trisco_cosim.so" delay=20p
atrisco [d_js3 d_js2 d_js1 d_js0 d_div d_lag2 d_lag1 d_lag0 d_lead2 d_lead1 d_lead0 d_late
+  d_early d_rstn d_ref]
+ [d_st2 d_st1 d_st0 d_lock d_dac3 d_dac2 d_dac1 d_dac0 d_be3 d_be2 d_be1 d_be0 d_g1 d_g0
+  d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0] trisco
.model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=300p t_fall=300p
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

* tank started with an imbalance
.ic v(xpll.outp)=0.75 v(xpll.outn)=0.45
* keep only what the measurements read, because a full save takes gigabytes
.save v(xpll.outp) v(xpll.outn) v(ref_clk) v(early) v(st2) v(st1) v(st0) v(lock)
.save v(acq5) v(acq4) v(acq3) v(acq2) v(acq1) v(acq0) v(dacd3) v(dacd2) v(dacd1) v(dacd0)
.save v(xpll.vfine) v(xpll.vrefh) v(xpll.vrefl) v(div) v(vdd) i(vdd)
* XSPICE drops the truncation tolerance to 1 when a code model is present,
* which held the steps near 3 ps. At 3 they sit near the 8 ps limit, and the
* trapezoidal shift this gives (about 5 MHz down) is common to the preset and
* closed runs. At 7 the fast corner stopped at start-up with too small a step.
* At 5 the runs take a fifth fewer points at typical and fast, but gear B's
* step between two closed runs came out 0.84 MHz at typical against 1.21 MHz
* with a 4 ps limit, so 3 is kept.
.options method=trap klu reltol=2e-3 xtrtol=3
.tran 1p {tstop} 0 8p

.control
run
set wr_singlescale
set wr_vecnames
let tank = v(xpll.outp) - v(xpll.outn)
let ref_clk = v(ref_clk)
let early = v(early)
let state = 4*v(st2) + 2*v(st1) + v(st0)
let acq = 32*v(acq5) + 16*v(acq4) + 8*v(acq3) + 4*v(acq2) + 2*v(acq1) + v(acq0)
let dac = 8*v(dacd3) + 4*v(dacd2) + 2*v(dacd1) + v(dacd0)
wrdata loop_waves.txt tank ref_clk early
wrdata loop_words.txt state acq dac v(xpll.vfine) v(xpll.vrefh) v(xpll.vrefl) v(div) v(lock) v(ref_clk)
let vdd_now = v(vdd)[0]
let tlast = time[length(time) - 1]
meas tran idd avg i(vdd) from=20n to=$&tlast
let power_mw = -idd*vdd_now*1e3
echo "power_mw = $&power_mw"
.endc
.end
