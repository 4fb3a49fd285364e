* Behavioural DCO and divider for settling runs

* DCO: frequency from the tuning inputs, phase integrated as the deviation from the carrier
.subckt dco_behav outp outn band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 early gear1 gear0
+ beta3 beta2 beta1 beta0 vfine vctl vbp vdd vss cycles
+ fat=3.2e9 band_at=8 acq_at=32 vfine_at=0.6 kband=35e6 kacq=4e6 kvfine=40e6 kgearb=1e6 kgearc=250e3
+ kunit=10e3 amp=0.5 vcm=0.6 vth=0.6 rsource=150 fcarrier=3.2e9 tref=2.5e-9

* tuning words from logic levels
bband band vss v = 8*u(v(band3)-vth) + 4*u(v(band2)-vth) + 2*u(v(band1)-vth) + u(v(band0)-vth)
bacq acq vss v = 32*u(v(acq5)-vth) + 16*u(v(acq4)-vth) + 8*u(v(acq3)-vth) + 4*u(v(acq2)-vth)
+ + 2*u(v(acq1)-vth) + u(v(acq0)-vth)
bunits units vss v = 8*u(v(beta3)-vth) + 4*u(v(beta2)-vth) + 2*u(v(beta1)-vth) + u(v(beta0)-vth)
bstep step vss v = kgearb*u(v(gear0)-vth) + kgearc*u(v(gear1)-vth) + kunit*v(units)

* frequency about the gear-off value fat, with early lowering it by half the
* proportional step and late raising it, as the half-capacitance rest does
bfreq freq vss v = fat + kband*(v(band)-band_at) + kacq*(v(acq)-acq_at) + kvfine*(v(vfine)-vfine_at)
+ + v(step)*(0.5 - u(v(early)-vth))

* phase deviation from the 3.2 GHz carrier in cycles: 1 F integrates the
* frequency error in hertz, and the leak only gives the node a DC path
gphase vss deviation cur = v(freq) - fcarrier
cphase deviation vss 1
rphase deviation vss 1e15
bcycles cycles vss v = fcarrier*time + v(deviation)

* Tank voltages behind the tank's source impedance. The carrier is given only
* in a window around each reference edge (at tref plus whole periods), which
* the sampler's AC coupling passes, so that the run can take long steps
* between the windows.
bwindow window vss v = 0.5*(1 + tanh(4e9*(1.2e-9 - abs(time - tref - 10e-9*floor((time - tref)/10e-9 + 0.5)))))
bp tankp vss v = vcm + 0.5*amp*v(window)*sin(2*pi*(fcarrier*time + v(deviation)))
bn tankn vss v = vcm - 0.5*amp*v(window)*sin(2*pi*(fcarrier*time + v(deviation)))
rp tankp outp {rsource}
rn tankn outn {rsource}
.ends

* Divide-by-32 from the DCO's cycle count, with the chain's delay
.subckt div32_behav cycles rstb div state3 state2 state1 state0 vdd vss
+ fcarrier=3.2e9 delay=400p offset=0 sharpness=100
bdiv div vss v = v(vdd)*u(v(rstb)-0.5*v(vdd))
+ * 0.5*(1 + tanh(sharpness*sin(2*pi*(v(cycles) - fcarrier*delay - offset)/32)))
rstate3 state3 vss 1meg
rstate2 state2 vss 1meg
rstate1 state1 vss 1meg
rstate0 state0 vss 1meg
.ends

* Loop for settling runs: the transistor blocks with the behavioural DCO and divider
.subckt pll_settle ref_in en ready rstb
+ band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 gear1 gear0 beta3 beta2 beta1 beta0
+ dac3 dac2 dac1 dac0 ref_clk early late lead2 lead1 lead0 lag2 lag1 lag0 div
+ state3 state2 state1 state0 vdd vss
xbias en vbp vbn vrefh vrefl vctl vdrv ready vdd vss bias
xdco outp outn band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 early gear1 gear0
+ beta3 beta2 beta1 beta0 vfine vctl vbp vdd vss cycles dco_behav
+ fat={fnom} band_at={band_at} acq_at={acq_at} vfine_at={vfine_at} kband={kband} kacq={kacq}
+ kvfine={kvfine} kgearb={kgearb} kgearc={kgearc} kunit={kunit} amp={amp} tref={tref}
xdac dac3 dac2 dac1 dac0 vrefh vrefl vfine vdd vss dac4
xref ref_in ref_clk vbn vdd vss ref_buf
xsampler outp outn ref_clk early late vdd vss sampler
xdiv cycles rstb div state3 state2 state1 state0 vdd vss div32_behav delay={div_delay}
+ offset={div_offset}
xtdc ref_clk div lead2 lead1 lead0 lag2 lag1 lag0 vdd vss tdc
cw_ref_clk ref_clk vss 20f
cw_early early vss 10f
cw_late late vss 5f
cw_div div vss 10f
cw_vfine vfine vss 5f
.ends
