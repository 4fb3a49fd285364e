DCO operating point for the loop model
* The DCO's leaf cells with the real bias block, the DAC on vfine and the real
* next-stage inputs on the tank. The core, bias (with vdrv, the bank drivers'
* rail) and DAC sit on vddc, and the fine bank and every code level on vddd.
* Each run holds one setting from its operating point; trisco.blocks takes
* every gain between runs in the same window after the same start-up, because
* switching a bank in the run sags vctl and the bank bias nodes for longer than
* a short run lasts.
.param mode=0 band=8 acq=32 gear=0 units=0 early=0 dac=8 tstop=5.5n
.param d1=6n dh=9n

* Ripple on every supply from tdripple on, its sign flipped between the two
* runs of a pair
.param ripple=0 fripple=10e6 rsign=1 tdripple=0 tstep=6p

* supplies: loads, core with bias and DAC, drivers and code levels
vdd vdd 0 SIN({vdd} {rsign*ripple} {fripple} {tdripple} 0 0)
vddc vddc 0 SIN({vdd} {rsign*ripple} {fripple} {tdripple} 0 0)
vddd vddd 0 SIN({vdd} {rsign*ripple} {fripple} {tdripple} 0 0)

* bias block, enabled through the logic's output resistance
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias en vbp vbn vrefh vrefl vctl vdrv ready vddc 0 bias

* codes at the logic level of vddd, each through 200 ohm
* mode 2 steps the DAC code 8 to 12 at d1 and to 4 dh later, with tanh-shaped
* steps of 20 ps as in the dco bench.
.func up(t0) {0.5 + 0.5*tanh((time - t0 - 10p)/5p)}
.func bit(n, k) {floor(n/pow(2, k)) - 2*floor(n/pow(2, k + 1))}
bb3 bandd3 0 v=v(vddd)*bit(band, 3)
bb2 bandd2 0 v=v(vddd)*bit(band, 2)
bb1 bandd1 0 v=v(vddd)*bit(band, 1)
bb0 bandd0 0 v=v(vddd)*bit(band, 0)
ba5 acqd5 0 v=v(vddd)*bit(acq, 5)
ba4 acqd4 0 v=v(vddd)*bit(acq, 4)
ba3 acqd3 0 v=v(vddd)*bit(acq, 3)
ba2 acqd2 0 v=v(vddd)*bit(acq, 2)
ba1 acqd1 0 v=v(vddd)*bit(acq, 1)
ba0 acqd0 0 v=v(vddd)*bit(acq, 0)
bg1 geard1 0 v=v(vddd)*bit(gear, 1)
bg0 geard0 0 v=v(vddd)*bit(gear, 0)
bu3 betad3 0 v=v(vddd)*bit(units, 3)
bu2 betad2 0 v=v(vddd)*bit(units, 2)
bu1 betad1 0 v=v(vddd)*bit(units, 1)
bu0 betad0 0 v=v(vddd)*bit(units, 0)
be earlyd 0 v=v(vddd)*early
bd3 dacd3 0 v=v(vddd)*(mode == 2 ? 1 - up(d1 + dh) : bit(dac, 3))
bd2 dacd2 0 v=v(vddd)*(mode == 2 ? up(d1) : bit(dac, 2))
bd1 dacd1 0 v=v(vddd)*(mode == 2 ? 0 : bit(dac, 1))
bd0 dacd0 0 v=v(vddd)*(mode == 2 ? 0 : bit(dac, 0))
rband3 bandd3 band3 200
rband2 bandd2 band2 200
rband1 bandd1 band1 200
rband0 bandd0 band0 200
racq5 acqd5 acq5 200
racq4 acqd4 acq4 200
racq3 acqd3 acq3 200
racq2 acqd2 acq2 200
racq1 acqd1 acq1 200
racq0 acqd0 acq0 200
rgear1 geard1 gear1 200
rgear0 geard0 gear0 200
rbeta3 betad3 beta3 200
rbeta2 betad2 beta2 200
rbeta1 betad1 beta1 200
rbeta0 betad0 beta0 200
rearly earlyd early 200
rdac3 dacd3 dac3 200
rdac2 dacd2 dac2 200
rdac1 dacd1 dac1 200
rdac0 dacd0 dac0 200

* oscillator as in the dco level, with the fine bank's vdd on vddd
xcore outp outn ct vbp vddc 0 dco_core
xcoarse outp outn band3 band2 band1 band0 vctl 0 dco_bank_coarse
xacq outp outn acq5 acq4 acq3 acq2 acq1 acq0 vctl vdrv 0 dco_bank_acq
xfine outp outn early gear1 gear0 beta3 beta2 beta1 beta0 vfine vctl vdrv vddd 0 dco_bank_fine
xcoil outp outn ct coil
xwiring outp outn ct 0 dco_wiring
cwctl vctl 0 10f

* integral path: DAC into the fine bank's analog varactor
xdac dac3 dac2 dac1 dac0 vrefh vrefl vfine vddc 0 dac4
cw_vfine vfine 0 5f

* next stages on the tank: sampler, divider, output path
* The sampler's clock is held low by its driver, so the StrongArm rests in
* reset and loads the tank without kicking it at each reference edge.
xrefdrv ref_clk 0 vdd 0 sg13g2_buf_4
cw_ref_clk ref_clk 0 20f
xsampler outp outn ref_clk searly slate vdd 0 sampler
csearly searly 0 15f
cslate slate 0 5f
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstsrc rstb 1k
xdiv outp outn rstb div state3 state2 state1 state0 vdd 0 div32
xtdcin tdcin div vdd 0 sg13g2_inv_2
cw_div div 0 10f
cstate3 state3 0 5f
cstate2 state2 0 5f
cstate1 state1 0 5f
cstate0 state0 0 5f
xout outp outn clk_out_p clk_out_n vbn vdd 0 out_path
cload_p clk_out_p 0 150f
cload_n clk_out_n 0 150f

* start-up kick
ikick 0 outp pulse(0 2m 0 20p 20p 60p)

.options method=trap
.save v(outp) v(outn) v(vfine) v(xdiv.clk1) v(xdiv.clk2) v(xdiv.clk4) v(div)
.tran {tstep} {tstop} 0 {tstep}

.control
run
set wr_singlescale
set wr_vecnames
let tank = v(outp) - v(outn)
let vfine = v(vfine)
let clk1 = v(xdiv.clk1)
let clk2 = v(xdiv.clk2)
let clk4 = v(xdiv.clk4)
let div = v(div)
wrdata dco_waves.txt tank vfine clk1 clk2 clk4 div
.endc
.end
