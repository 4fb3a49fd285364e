Sampler decision instant under supply ripple for the loop model

* tank drive, as in the sampler bench
.param fdco=3.2e9
.param swing=0.85
.param rtank=150
.param ctank=0.8p
.param asrc={swing/2*sqrt(1+pwr(6.2831853*fdco*rtank*(ctank+40f),2))}

* Ripple on the supply of ref_buf and the sampler, sign flipped between passes.
* Its first half-period has half the amplitude, so that its integral has no
* mean from then on and the RC-filtered rails carry no offset from the start.
.param ripple=10m
.param fripple=10e6
.param rsign=1

* Five measured reference edges, one a reference cycle, sample the ripple 36
* degrees apart, from tsettle on. The start-up of the local rails is the same
* in both passes and cancels in their difference.
.param tsettle=60n
.param tstep=10p
.csparam tsettle={tsettle}
.csparam tstep={tstep}
.csparam tstop={tsettle+50n}
.param d0=0.5n d1=0.5n d2=0.5n d3=0.5n d4=0.5n

vsup vdd0 0 SIN({vdd} {rsign*ripple/2} {fripple} 0 0 0)
vfull vdd vdd0 SIN(0 {rsign*ripple/2} {fripple} {0.5/fripple} 0 180)
vsref vdd vddref 0
vssam vdd vddsam 0

* bias unit as in the bias block
ibias vdd vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=1

* External reference through 50 ohm, 100 ps edges, levels from the quiet nominal
* supply. vbase gives the settling pulses, dnom after the grid, and stops before
* the measured ones. vmeas gives measured pulse k dk after the grid, both edges,
* so the duty cycle stays. The driver keeps dnom close to every dk, because a
* step in the pulses' phase kicks the AC couplings of ref_buf.
.param dnom=0.5n
vbase base 0 PULSE(0 {vdd} {9.45n+dnom} 100p 100p 4.9n 10n {tsettle/10n-1})
vmeas src base PWL(
+ {tsettle+0n-550p+d0} 0 {tsettle+0n-450p+d0} {vdd} {tsettle+0n+4450p+d0} {vdd} {tsettle+0n+4550p+d0} 0
+ {tsettle+10n-550p+d1} 0 {tsettle+10n-450p+d1} {vdd} {tsettle+10n+4450p+d1} {vdd} {tsettle+10n+4550p+d1} 0
+ {tsettle+20n-550p+d2} 0 {tsettle+20n-450p+d2} {vdd} {tsettle+20n+4450p+d2} {vdd} {tsettle+20n+4550p+d2} 0
+ {tsettle+30n-550p+d3} 0 {tsettle+30n-450p+d3} {vdd} {tsettle+30n+4450p+d3} {vdd} {tsettle+30n+4550p+d3} 0
+ {tsettle+40n-550p+d4} 0 {tsettle+40n-450p+d4} {vdd} {tsettle+40n+4450p+d4} {vdd} {tsettle+40n+4550p+d4} 0)
rsrc src ref_in 50
xref ref_in ref_clk vbn vddref 0 ref_buf

* other loads of ref_clk: TDC input (flip-flop clock and inverter, 10 fF) and logic clock (5 fF)
cload ref_clk 0 15f
* estimated wire load
cwire ref_clk 0 10f

* tank sides: 150 ohm and 0.8 pF each
vtp tp 0 SIN(0.6 {asrc} {fdco} 0 0 0)
vtn tn 0 SIN(0.6 {asrc} {fdco} 0 0 180)
rtp tp inp {rtank}
rtn tn inn {rtank}
ctp inp 0 {ctank}
ctn inn 0 {ctank}
xsam inp inn ref_clk early late vddsam 0 sampler

* varactor drivers and logic on early, logic on late
cearly early 0 15f
clate late 0 5f

.option method=trap

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep

* decision of each measured edge, read 2 ns after it from the SR latch
let tread = tsettle + 0e-9 + 2e-9
meas tran decision_0 find v(early) at=$&tread
let tread = tsettle + 10e-9 + 2e-9
meas tran decision_1 find v(early) at=$&tread
let tread = tsettle + 20e-9 + 2e-9
meas tran decision_2 find v(early) at=$&tread
let tread = tsettle + 30e-9 + 2e-9
meas tran decision_3 find v(early) at=$&tread
let tread = tsettle + 40e-9 + 2e-9
meas tran decision_4 find v(early) at=$&tread
quit 0
.endc
.end
