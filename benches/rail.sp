Quiet rails under bank switching and supply ripple
.param pattern=1 acqpat=1 cycles=32 tstop=500n swing=0.445 tankcm=0.465
.csparam tstop={tstop}
.csparam cycles={cycles}

* supply
vsup vdd 0 dc {vdd} ac 1

* bias with the DCO tail and CML tails as its load
xbias vdd vbp_tail vbn vrefh vrefl vctl vdrv ready vdd 0 bias
xtail tailct vbp_tail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=50
vtail tailct 0 dc {tankcm}
xcml vdd vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=45

* tank pair at the DCO's swing (0.89 V differential peak, common mode 0.465 V)
* The 25 ohm sources keep the swing within 10 % under the banks' load.
vtankp tankp 0 dc {tankcm} sin({tankcm} {swing} 3.2g 0 0 0)
vtankn tankn 0 dc {tankcm} sin({tankcm} {swing} 3.2g 0 0 180)
rtankp tankp outp 25
rtankn tankn outn 25
cwp outp 0 12f
cwn outn 0 12f

* fine integral at mid-scale from the DAC
xdac vdd 0 0 0 vrefh vrefl vfine vdd 0 dac4

* code pattern, one word a 10 ns reference cycle, edges 1 ns into the cycle
* Gear A steps the word by 1 to 3 LSB and H2 (0/+1 at beta = 4) by 4 LSB.
* The word alternates 30 with 31, 32, 33 and 34, so the thermometer MSB and
* every binary bit switch. The last cycle of a period is the held word 30.
vpat5 pat5 0 pwl(0 0 21n 0 21.02n 1 31n 1 31.02n 0 41n 0 41.02n 1 51n 1 51.02n 0
+ 61n 0 61.02n 1 71n 1 71.02n 0 80n 0) r=0 td=100n
vpat4 pat4 0 pwl(0 1 21n 1 21.02n 0 31n 0 31.02n 1 41n 1 41.02n 0 51n 0 51.02n 1
+ 61n 1 61.02n 0 71n 0 71.02n 1 80n 1) r=0 td=100n
vpat1 pat1 0 pwl(0 1 21n 1 21.02n 0 31n 0 31.02n 1 41n 1 41.02n 0 51n 0 51.02n 1
+ 80n 1) r=0 td=100n
vpat0 pat0 0 pwl(0 0 1n 0 1.02n 1 11n 1 11.02n 0 41n 0 41.02n 1 51n 1 51.02n 0
+ 80n 0) r=0 td=100n
vearly patearly 0 pulse(0 1 101n 20p 20p 9.98n 20n)

* pattern window from 100 ns, closed mid-cycle while the word is held, so
* cycles must be a multiple of 8
vwin win 0 pwl(0 0 95n 0 95.02n 1 {95n + cycles*10n} 1 {95.02n + cycles*10n} 0)
bacq5 raw5 0 v=v(vdd)*pattern*acqpat*v(win)*v(pat5)
bacq4 raw4 0 v=v(vdd)*(1 + pattern*acqpat*v(win)*(v(pat4) - 1))
bacq1 raw1 0 v=v(vdd)*(1 + pattern*acqpat*v(win)*(v(pat1) - 1))
bacq0 raw0 0 v=v(vdd)*pattern*acqpat*v(win)*v(pat0)
bearly rawearly 0 v=v(vdd)*pattern*v(win)*v(patearly)

* logic outputs through kit buffers, so edges and source impedance are real
xi5 nb5 raw5 vdd 0 sg13g2_inv_1
xb5 acq5 nb5 vdd 0 sg13g2_inv_1
xi4 nb4 raw4 vdd 0 sg13g2_inv_1
xb4 acq4 nb4 vdd 0 sg13g2_inv_1
xi3 nb3 raw4 vdd 0 sg13g2_inv_1
xb3 acq3 nb3 vdd 0 sg13g2_inv_1
xi2 nb2 raw4 vdd 0 sg13g2_inv_1
xb2 acq2 nb2 vdd 0 sg13g2_inv_1
xi1 nb1 raw1 vdd 0 sg13g2_inv_1
xb1 acq1 nb1 vdd 0 sg13g2_inv_1
xi0 nb0 raw0 vdd 0 sg13g2_inv_1
xb0 acq0 nb0 vdd 0 sg13g2_inv_1
xie nbe rawearly vdd 0 sg13g2_inv_1
xbe early nbe vdd 0 sg13g2_inv_1
cw_early early 0 10f

* banks: gears B and C on, eight tracking units
xacq outp outn acq5 acq4 acq3 acq2 acq1 acq0 vctl vdrv 0 dco_bank_acq
xfine outp outn early vdd vdd vdd 0 0 0 vfine vctl vdrv vdd 0 dco_bank_fine
cwctl vctl 0 10f
cwdrv vdrv 0 10f

.options method=trap
.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
save v(vdrv) v(vctl) v(outp) v(outn)

* codes switching, then held, from the same start
* The tank's swing starts at time zero and shifts vctl for microseconds, so
* the movement is taken as the difference of the two runs.
tran 10p $&tstop 0 10p
wrdata rail_pattern.txt v(vdrv) v(vctl)
alterparam pattern=0
reset
tran 10p $&tstop 0 10p
wrdata rail_held.txt v(vdrv) v(vctl)
meas tran top max v(outp) from=50n to=90n
meas tran bottom min v(outp) from=50n to=90n
let tank_swing = top - bottom
echo "tank_swing_v = $&tank_swing"

* ripple on vdd at 10 MHz, codes held
ac lin 1 10meg 10meg
let ratio = abs(v(vdrv))
let ratio_vctl = abs(v(vctl))
echo "vdrv_ripple_ratio = $&ratio"
echo "vctl_ripple_ratio = $&ratio_vctl"
echo "pattern_cycles = $&cycles"
.endc
.end
