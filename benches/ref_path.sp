* ref_path: sampler decision instant under a 10 MHz supply ripple

* tank drive, as in the sampler bench
.param fdco=3.2e9
.param swing=0.85
.param rtank=150
.param ctank=0.8p
.param asrc={swing/2*sqrt(1+pwr(6.2831853*fdco*rtank*(ctank+40f),2))}

* ripple on the supply of ref_buf and the sampler, sign flipped between passes
.param ripple=10m
.param fripple=10e6
.param rsign=1

* Ten measured reference edges, one a reference cycle, sample ten phases of the
* ripple 36 degrees apart. They start after tsettle, a whole number of ripple
* periods, so the local rail filter and the AC couplings have settled.
.param tsettle=300n
.param tstep=10p
.csparam tsettle={tsettle}
.csparam tstep={tstep}
.csparam tstop={tsettle+100n}
.param d0=0.5n d1=0.5n d2=0.5n d3=0.5n d4=0.5n d5=0.5n d6=0.5n d7=0.5n d8=0.5n d9=0.5n

vsup vdd 0 SIN({vdd} {rsign*ripple} {fripple} 0 0 0)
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
+ {tsettle+40n-550p+d4} 0 {tsettle+40n-450p+d4} {vdd} {tsettle+40n+4450p+d4} {vdd} {tsettle+40n+4550p+d4} 0
+ {tsettle+50n-550p+d5} 0 {tsettle+50n-450p+d5} {vdd} {tsettle+50n+4450p+d5} {vdd} {tsettle+50n+4550p+d5} 0
+ {tsettle+60n-550p+d6} 0 {tsettle+60n-450p+d6} {vdd} {tsettle+60n+4450p+d6} {vdd} {tsettle+60n+4550p+d6} 0
+ {tsettle+70n-550p+d7} 0 {tsettle+70n-450p+d7} {vdd} {tsettle+70n+4450p+d7} {vdd} {tsettle+70n+4550p+d7} 0
+ {tsettle+80n-550p+d8} 0 {tsettle+80n-450p+d8} {vdd} {tsettle+80n+4450p+d8} {vdd} {tsettle+80n+4550p+d8} 0
+ {tsettle+90n-550p+d9} 0 {tsettle+90n-450p+d9} {vdd} {tsettle+90n+4450p+d9} {vdd} {tsettle+90n+4550p+d9} 0)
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
let tread = tsettle + 50e-9 + 2e-9
meas tran decision_5 find v(early) at=$&tread
let tread = tsettle + 60e-9 + 2e-9
meas tran decision_6 find v(early) at=$&tread
let tread = tsettle + 70e-9 + 2e-9
meas tran decision_7 find v(early) at=$&tread
let tread = tsettle + 80e-9 + 2e-9
meas tran decision_8 find v(early) at=$&tread
let tread = tsettle + 90e-9 + 2e-9
meas tran decision_9 find v(early) at=$&tread

* edge of the last settling cycle between its own levels, and supply power over
* the last measured cycle
let tfrom = tsettle + 90e-9
let tto = tsettle + 100e-9
let tbefore = tsettle - 10.6e-9
meas tran vtop avg v(vdd) from=$&tfrom to=$&tto
let tlow = tsettle - 11.5e-9
let thigh = tsettle - 8e-9
meas tran clklow find v(ref_clk) at=$&tlow
meas tran clkhigh find v(ref_clk) at=$&thigh
let level20 = clklow + (clkhigh - clklow) * 0.2
let level50 = vtop * 0.5
let level80 = clklow + (clkhigh - clklow) * 0.8
meas tran ref_clk_20 when v(ref_clk)=$&level20 rise=1 td=$&tbefore
meas tran ref_clk_80 when v(ref_clk)=$&level80 rise=1 td=$&tbefore
let ref_clk_rise_ps = (ref_clk_80 - ref_clk_20) * 1e12
meas tran iref avg i(vsref) from=$&tfrom to=$&tto
let ref_buf_power_uw = iref * vtop * 1e6
echo "ref_clk_rise_ps = $&ref_clk_rise_ps"
echo "ref_buf_power_uw = $&ref_buf_power_uw"

* buffer delay at every cycle before the measured edges, for its start-up drift
let cycles = floor(tsettle / 10e-9 + 0.5)
let n = 1
while n lt cycles
  let tlook = n * 10e-9 - 1e-9
  let tin = -1
  let tout = -1
  meas tran tin when v(ref_in)=0.6 rise=1 td=$&tlook
  meas tran tout when v(ref_clk)=$&level50 rise=1 td=$&tlook
  let delay = (tout - tin) * 1e12
  echo "buffer_delay_cycle_$&n = $&delay"
  let n = n + 1
end
quit 0
.endc
.end
