* sampler: static phase error, sampling delay, kickback and power

* tank drive
* trisco.sampler sets swing from a run of the loaded DCO at the same corner; 0.85 V
* serves runs of this deck by hand
.param fdco=3.2e9
.param swing=0.85
.param rtank=150
.param ctank=0.8p
* The source is raised for the 150 ohm and the tank plus sampler load (about 40 fF a side), so
* the tank node carries the target swing.
.param asrc={swing/2*sqrt(1+pwr(6.2831853*fdco*rtank*(ctank+40f),2))}
* Start the tank nodes in their steady state, 3 degrees before a zero crossing, so the clock can
* come 0.1 ns after the start. The source network lags by 68.5 degrees, and the sampler's
* 1.2 ns re-bias network leads by about 3 degrees.
.param phase=65.5
.param icp={0.6-swing/2*0.0523}
.param icn={0.6+swing/2*0.0523}
.ic v(outp)={icp} v(outn)={icn}

* reference edge time of the first run, then moved by altering vsrc
.param tclk=0.1n
.csparam supply={vdd}

* supplies, one sense source a block
vsup vdd 0 {vdd}
vsref vdd vddref 0
vssam vdd vddsam 0

* bias unit as in the bias block
ibias vdd vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=1

* external reference through 50 ohm, 100 ps edges, mid-level at tclk
vsrc src 0 PULSE(0 {vdd} {tclk-50p} 100p 100p 4.9n 10n)
rsrc src ref_in 50
xref ref_in ref_clk vbn vddref 0 ref_buf

* other loads of ref_clk: TDC input (flip-flop clock and inverter, 10 fF) and logic clock (5 fF)
cload ref_clk 0 15f
* estimated wire load
cwire ref_clk 0 10f

* tank sides: 150 ohm and 0.8 pF each
vtp tp 0 SIN(0.6 {asrc} {fdco} 0 0 {phase})
vtn tn 0 SIN(0.6 {asrc} {fdco} 0 0 {phase+180})
rtp tp outp {rtank}
rtn tn outn {rtank}
ctp outp 0 {ctank}
ctn outn 0 {ctank}
vkp outp inp 0
vkn outn inn 0
xsam inp inn ref_clk early late vddsam 0 sampler

* varactor drivers and logic on early, logic on late
cearly early 0 15f
clate late 0 5f

.option method=trap

.control
set num_threads=1
* Keep every search variable in the const plot, because each run's plot is destroyed
* once its figures are copied out. Move the clock edge by altering the source's pulse,
* because alterparam and reset would read the whole deck again for every run. Each
* operating point then starts from the last run's end, which gave the same figures as
* a reset over four mismatch samples at slow.
setplot const
* One clock edge a run is enough: the StrongArm rests in reset at the operating point and
* resets fully every cycle, and the SR latch is read 0.5 ns after the latest edge.
* Steps of at most 8 ps and nine bisection steps (0.15 ps) moved the static phase error by
* at most 0.05 ps and the decision instant by 0.5 ps against 1 ps steps and ten bisection
* steps, over four mismatch samples at slow.
let period = 312.5e-12
let tstart = 0.1e-9
let tstop = 1.1e-9

* tank crossings with the clock held off
let edge = 5e-9 - 50e-12
compose clock values 0 $&supply $&edge 100e-12 100e-12 4.9e-9 10e-9
alter @vsrc[pulse] = clock
tran 8p $&tstop 0 8p
let vd = v(outp) - v(outn)
let vg = v(xsam.gp) - v(xsam.gn)
meas tran vnow find v(vdd) at=0.05n
meas tran crise when vd=0 rise=1 td=0.25n
meas tran cfall when vd=0 fall=1 td=0.25n
meas tran grise when vg=0 rise=1 td=0.25n
meas tran gfall when vg=0 fall=1 td=0.25n
meas tran vpeak max vd from=0.2n to=0.6n
let qd = integ(i(vkp) - i(vkn)) / 2
set refplot = $curplot
set text = ( $&vnow $&crise $&cfall $&grise $&gfall $&vpeak )
setplot const
let vnow = $text[1]
let crise = $text[2]
let cfall = $text[3]
let grise = $text[4]
let gfall = $text[5]
let vpeak = $text[6]
let vmid = vnow / 2
echo "sampler: tank rises at $&crise s, falls at $&cfall s, peak $&vpeak V"
echo "sampler: gates rise at $&grise s, fall at $&gfall s"

* coarse scan over one DCO period, closed cyclically
let rlow = -1
let flow = -1
let previous = -1
let first = -1
let bufdelay = -1
let k = 0
while k lt 5
  if k lt 4
    let delay = tstart + k * period / 4
    let edge = delay - 50e-12
    compose clock values 0 $&supply $&edge 100e-12 100e-12 4.9e-9 10e-9
    alter @vsrc[pulse] = clock
    tran 8p $&tstop 0 8p
    meas tran decision find v(early) at=1.09n
    meas tran tedge when v(ref_clk)=$&vmid rise=1
    set text = ( $&decision $&tedge )
    destroy $curplot
    setplot const
    let now = $text[1] gt vmid
    echo "sampler: coarse step $&k, early $&now"
  else
    let now = first
  end
  if k = 0
    let bufdelay = $text[2] - delay
    let first = now
  end
  if previous = 0
    if now = 1
      let rlow = tstart + (k - 1) * period / 4
    end
  end
  if previous = 1
    if now = 0
      let flow = tstart + (k - 1) * period / 4
    end
  end
  let previous = now
  let k = k + 1
end
if rlow lt 0
  echo "sampler: no rising decision flip found"
  quit 1
end
if flow lt 0
  echo "sampler: no falling decision flip found"
  quit 1
end

* bisect the rising flip, early goes 0 to 1
let low = rlow
let high = rlow + period / 4
let n = 0
while n lt 9
  let middle = (low + high) / 2
  let edge = middle - 50e-12
  compose clock values 0 $&supply $&edge 100e-12 100e-12 4.9e-9 10e-9
  alter @vsrc[pulse] = clock
  tran 8p $&tstop 0 8p
  meas tran decision find v(early) at=1.09n
  set text = ( $&decision )
  destroy $curplot
  setplot const
  if $text[1] gt vmid
    let high = middle
  else
    let low = middle
  end
  let n = n + 1
end
let trise = (low + high) / 2 + bufdelay

* bisect the falling flip, early goes 1 to 0
let low = flow
let high = flow + period / 4
let n = 0
while n lt 9
  let middle = (low + high) / 2
  let edge = middle - 50e-12
  compose clock values 0 $&supply $&edge 100e-12 100e-12 4.9e-9 10e-9
  alter @vsrc[pulse] = clock
  tran 8p $&tstop 0 8p
  meas tran decision find v(early) at=1.09n
  set text = ( $&decision )
  destroy $curplot
  setplot const
  if $text[1] gt vmid
    let low = middle
  else
    let high = middle
  end
  let n = n + 1
end
let tfall = (low + high) / 2 + bufdelay
echo "sampler: clock edge at flips $&trise s rising, $&tfall s falling"
let source = ((trise + tfall) / 2 - bufdelay) * 1e12

* Refer the flips to the gate crossings for the static phase error: a start-up step of the
* re-bias network moves rising and falling gate crossings apart, and the flips with them.
* The delay takes the mean of both tank crossings, where that step cancels.
let nrise = floor((trise - grise) / period + 0.5)
let nfall = floor((tfall - gfall) / period + 0.5)
let spe = ((trise - grise - nrise * period) - (tfall - gfall - nfall * period)) / 2 * 1e12
let sdelay = ((crise + nrise * period - trise) + (cfall + nfall * period - tfall)) / 2 * 1e12

* Kickback: the differential charge into the tank with the clock 2 ps after the rising flip,
* less that of the clock-off run, so the sine's own current through the coupling drops out.
let kickclk = trise - bufdelay + 2e-12
let edge = kickclk - 50e-12
compose clock values 0 $&supply $&edge 100e-12 100e-12 4.9e-9 10e-9
alter @vsrc[pulse] = clock
tran 8p $&tstop 0 8p
let qd = integ(i(vkp) - i(vkn)) / 2
let qoff = interpolate({$refplot}.qd)
let qkick = qd - qoff
meas tran qstart find qkick at=$&kickclk
let qmove = vecmax(abs(qkick - qstart) * (time ge kickclk))
set text = ( $&qmove )
destroy $curplot
setplot const
let qdiff = $text[1]
let slope = 2 * 3.14159265 * 3.2e9 * vpeak
let kick = qdiff / 1.65e-12 / slope * 1e12

* power over one reference period
let edge = 0.1e-9 - 50e-12
compose clock values 0 $&supply $&edge 100e-12 100e-12 4.9e-9 10e-9
alter @vsrc[pulse] = clock
tran 20p 10.2n 0 20p
meas tran iref avg i(vsref) from=0.1n to=10.1n
meas tran isam avg i(vssam) from=0.1n to=10.1n
set text = ( $&iref $&isam )
destroy $curplot
setplot const
let power = ($text[1] + $text[2]) * vnow * 1e6
let swingmv = vpeak * 1e3
let qfc = qdiff * 1e15

echo "static_phase_error_ps = $&spe"
echo "delay_ps = $&sdelay"
echo "decision_source_ps = $&source"
echo "kickback_ps = $&kick"
echo "kickback_fc = $&qfc"
echo "power_uw = $&power"
echo "tank_peak_mv = $&swingmv"
quit 0
.endc
.end
