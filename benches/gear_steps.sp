Gear and tracking steps against the frequency held before each gear
.param band=9 acq=39 vf=0.6 units=8 enable=1
.param start=16n period=10n decisions=4
.csparam start={start}
.csparam period={period}
.csparam decisions={decisions}
.csparam units={units}
.csparam tstop={start + 3*decisions*period + 0.5n}

* supply, and the bias block for the tail, vctl, vdrv and the CML tails, with
* ref_buf's tail as the rest of the load on vbn
vdd vdd 0 {vdd}
vidd vdd vddc 0
xbias vdd vbp vbn vrefh vrefl vctl vdrv ready vdd 0 bias
xrefbuf vdd vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=8

* codes at the logic level of vdd, steps tanh-shaped over 20 ps
.func up(t0) {0.5 + 0.5*tanh((time - t0 - 10p)/5p)}
.func bit(n, k) {floor(n/pow(2, k)) - 2*floor(n/pow(2, k + 1))}
.func edge(k) {start + k*period}
bb3 band3 0 v=v(vdd)*bit(band, 3)
bb2 band2 0 v=v(vdd)*bit(band, 2)
bb1 band1 0 v=v(vdd)*bit(band, 1)
bb0 band0 0 v=v(vdd)*bit(band, 0)
ba5 acq5 0 v=v(vdd)*bit(acq, 5)
ba4 acq4 0 v=v(vdd)*bit(acq, 4)
ba3 acq3 0 v=v(vdd)*bit(acq, 3)
ba2 acq2 0 v=v(vdd)*bit(acq, 2)
ba1 acq1 0 v=v(vdd)*bit(acq, 1)
ba0 acq0 0 v=v(vdd)*bit(acq, 0)
bvf vfine 0 v=vf

* gear B, gear C, then the tracking units, each for the same number of
* decisions, with no gap between them as in the logic's sequence
.func during(k) {up(edge(k*decisions)) - up(edge((k + 1)*decisions))}
bg0 gear0 0 v=v(vdd)*enable*during(0)
bg1 gear1 0 v=v(vdd)*enable*during(1)
bu3 beta3 0 v=v(vdd)*enable*bit(units, 3)*during(2)
bu2 beta2 0 v=v(vdd)*enable*bit(units, 2)*during(2)
bu1 beta1 0 v=v(vdd)*enable*bit(units, 1)*during(2)
bu0 beta0 0 v=v(vdd)*enable*bit(units, 0)*during(2)

* Decisions alternate early and late from the first gear to the end in both
* runs, so only the gear enables differ between them.
bearly early 0 v=v(vdd)*(up(edge(0)) - up(edge(1)) + up(edge(2)) - up(edge(3))
+ + up(edge(4)) - up(edge(5)) + up(edge(6)) - up(edge(7)) + up(edge(8)) - up(edge(9))
+ + up(edge(10)) - up(edge(11)) + up(edge(12)) - up(edge(13)) + up(edge(14)) - up(edge(15))
+ + up(edge(16)) - up(edge(17)) + up(edge(18)) - up(edge(19)) + up(edge(20)) - up(edge(21))
+ + up(edge(22)) - up(edge(23)))

* oscillator
xdco outp outn band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 early gear1 gear0
+ beta3 beta2 beta1 beta0 vfine vctl vdrv vbp vddc 0 dco

* start-up kick
ikick 0 outp pulse(0 2m 0 20p 20p 60p)

* Next stages on the tank as in the dco bench: sampler with its clock, TDC
* and wire loads, cml2cmos and both TSPC stages with div8's clock pins, and
* the output path into 150 fF a side
vsclk sclksrc 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rsclk sclksrc sclk 100
csclk sclk 0 25f
xsampler outp outn sclk sam_early sam_late vdd 0 sampler
csearly sam_early 0 15f
cslate sam_late 0 5f
vdiv vddiv 0 pwl(0 0 0.5n {vdd})
xcml2cmos outp outn clk1 clk1b vddiv 0 cml2cmos
xhalf clk1 clk2 clk2b vddiv 0 tspc_div2
xquarter clk2 clk4 clk4b vddiv 0 tspc_div2
cclk1 clk1 0 3f
cclk1b clk1b 0 3f
cclk2 clk2 0 2f
cclk2b clk2b 0 1f
cclk4 clk4 0 18f
cclk4b clk4b 0 1f
xout outp outn clk_out_p clk_out_n vbn vdd 0 out_path
cclkp clk_out_p 0 150f
cclkn clk_out_n 0 150f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save outp outn

* gears held off, then the same run with the gears in turn
alterparam enable = 0
reset
tran 6p $&tstop 0 6p
let tank = v(outp) - v(outn)
wrdata gear_steps_held.txt tank
alterparam enable = 1
reset
tran 6p $&tstop 0 6p
let tank = v(outp) - v(outn)
wrdata gear_steps_geared.txt tank
let start_ns = start*1e9
let period_ns = period*1e9
echo "schedule_start_ns = $&start_ns"
echo "decision_period_ns = $&period_ns"
echo "decisions_per_gear = $&decisions"
echo "tracking_units = $&units"
.endc
.end
