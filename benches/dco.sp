DCO tuning range, coarse band overlap and gains
.param mode_sweep=0 mode_gain=0 hold=0
.param b3=0 b2=0 b1=0 b0=0 a5=0 a4=0 a3=0 a2=0 a1=0 a0=0
.param e=0 g1=0 g0=0 u3=0 u2=0 u1=0 u0=0 vf=0.6

* supply, and the bias block for the tail, vctl, vdrv and the CML tails, with
* ref_buf's tail as the rest of the load on vbn
vdd vdd 0 {vdd}
vidd vdd vddc 0
xbias vdd vbp vbn vrefh vrefl vctl vdrv ready vdd 0 bias
xrefbuf vdd vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=8

* code inputs at the logic level of vdd
* Steps are tanh-shaped, 33 ps from 10 to 90 %, as a logic output drives them.
* A clipped linear ramp stopped the fast corner after early switched, and with
* the split gear varactors an 11 ps step of gear B and the tracking units
* together stopped it at the acquisition bank's driver.
.func up(t0) {0.5 + 0.5*tanh((time - t0 - 30p)/15p)}
bb3 band3 0 v=v(vdd)*b3
bb2 band2 0 v=v(vdd)*b2
bb1 band1 0 v=v(vdd)*b1
bb0 band0 0 v=v(vdd)*b0
ba5 acq5 0 v=v(vdd)*(mode_sweep*up(5.9n) + (1-mode_sweep)*a5)
ba4 acq4 0 v=v(vdd)*(mode_sweep*up(9.3n) + (1-mode_sweep)*a4)
ba3 acq3 0 v=v(vdd)*(mode_sweep*up(9.3n) + (1-mode_sweep)*a3)
ba2 acq2 0 v=v(vdd)*(mode_sweep*up(9.3n) + (1-mode_sweep)*a2)
ba1 acq1 0 v=v(vdd)*(mode_sweep*up(9.3n) + (1-mode_sweep)*a1)
ba0 acq0 0 v=v(vdd)*(mode_sweep*up(9.3n) + (1-mode_sweep)*a0)
* The gain run is repeated with hold=1 (early low), and each step is taken
* against that run in the same window. The bank bias nodes drift by a few
* hundred kHz after start-up, which would swamp the 10 kHz tracking unit.
* early is driven as in pll_analog, by the sampler's output gate (nor2_2) and
* 10 fF of wire. Its rise then takes about 220 ps at fast. An ideal 33 ps step
* here switched the tracking varactors faster than the trapezoidal step can
* follow their channel charge, and the fast run stopped.
bearly earlyn 0 v=v(vdd)*(1 - (mode_gain*(1-hold)*(up(4n) - up(19n)) + (1-mode_gain)*e))
xearly early earlyn 0 vdd 0 sg13g2_nor2_2
cwearly early 0 10f
bg0 gear0 0 v=v(vdd)*(mode_gain*(up(12.6n) - up(15.8n)) + (1-mode_gain)*g0)
bg1 gear1 0 v=v(vdd)*(mode_gain*(up(15.8n) - up(19n)) + (1-mode_gain)*g1)
bu3 beta3 0 v=v(vdd)*(mode_gain*(1 - up(12.6n)) + (1-mode_gain)*u3)
bu2 beta2 0 v=v(vdd)*(mode_gain*(1 - up(12.6n)) + (1-mode_gain)*u2)
bu1 beta1 0 v=v(vdd)*(mode_gain*(1 - up(12.6n)) + (1-mode_gain)*u1)
bu0 beta0 0 v=v(vdd)*(mode_gain*(1 - up(12.6n)) + (1-mode_gain)*u0)
bvf vfs 0 v=mode_gain*(0.6 - 0.3*up(19n) + 0.6*up(22.7n)) + (1-mode_gain)*vf
rvf vfs vfine 1k

* oscillator
xdco outp outn band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 early gear1 gear0
+ beta3 beta2 beta1 beta0 vfine vctl vdrv vbp vddc 0 dco

* start-up kick
ikick 0 outp pulse(0 2m 0 20p 20p 60p)

* Next stages on the tank, as placed in pll_analog. They run from vdd, not
* through vidd, so idd_ma stays the core's own current.

* sampler, clocked at 100 MHz through 100 ohm with 30 ps edges, about as ref_buf's
* last inverter drives it; TDC, logic and wire load on the clock as in the sampler bench
vsclk sclksrc 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rsclk sclksrc sclk 100
csclk sclk 0 25f
xsampler outp outn sclk sam_early sam_late vdd 0 sampler
csearly sam_early 0 15f
cslate sam_late 0 5f

* cml2cmos and both TSPC stages of the divider with the wire loads of div32, on
* their own rail ramped from 0 V because the chain has no dependable DC state with
* its clock at mid-rail. div8 stands as its five flip-flop clock pins (2.8 fF
* each in the kit's Liberty) plus wire: in a 12 ns run at typical the whole div8
* moved neither the tank's frequency nor its swing, and only slowed the run.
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

* output path into 150 fF a side, tails from the bias block
xout outp outn clk_out_p clk_out_n vbn vdd 0 out_path
cclkp clk_out_p 0 150f
cclkn clk_out_n 0 150f

.options method=trap
.control
set failed = 0
save outp outn vidd#branch

* tuning range ends
alterparam vf=0.3
alterparam e=1
alterparam g1=1
alterparam g0=1
alterparam u3=1
alterparam u2=1
alterparam u1=1
alterparam u0=1
reset
tran 6p 6.5n 0 6p
let vd = v(outp) - v(outn)
let ta = 0
let tb = 0
meas tran ta when vd=0 rise=1 td=3n
meas tran tb when vd=0 rise=8 td=3n
if tb <= ta
  set failed = 1
end
let fmin = 7/(tb - ta)/1e9
set fmin_ghz = "$&fmin"

alterparam vf=0.9
alterparam e=0
alterparam g1=0
alterparam g0=0
alterparam u3=0
alterparam u2=0
alterparam u1=0
alterparam u0=0
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam a5=1
alterparam a4=1
alterparam a3=1
alterparam a2=1
alterparam a1=1
alterparam a0=1
reset
tran 6p 6.5n 0 6p
let vd = v(outp) - v(outn)
let ta = 0
let tb = 0
meas tran ta when vd=0 rise=1 td=3n
meas tran tb when vd=0 rise=8 td=3n
if tb <= ta
  set failed = 1
end
let fmax = 7/(tb - ta)/1e9
set fmax_ghz = "$&fmax"

* band sweep, acquisition word 0, 32 and 63 in each run
* Results live in variables because every tran starts a new plot.
alterparam vf=0.6
alterparam mode_sweep=1
set overlap = 1e9
set band_3g2 = -1
set best = 1e9
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($band/8)
  let bit2 = floor($band/4) - 2*bit3
  let bit1 = floor($band/2) - 2*floor($band/4)
  let bit0 = $band - 2*floor($band/2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 6p 12.7n 0 6p
  let vd = v(outp) - v(outn)
  let ta = 0
  let tb = 0
  let tc = 0
  let td = 0
  let te = 0
  let tf = 0
  meas tran ta when vd=0 rise=1 td=3n
  meas tran tb when vd=0 rise=7 td=3n
  meas tran tc when vd=0 rise=1 td=6.4n
  meas tran td when vd=0 rise=7 td=6.4n
  meas tran te when vd=0 rise=1 td=9.8n
  meas tran tf when vd=0 rise=7 td=9.8n
  if tb <= ta
    set failed = 1
  end
  if td <= tc
    set failed = 1
  end
  if tf <= te
    set failed = 1
  end
  if tf > 12.6n
    set failed = 1
  end
  let f0 = 6/(tb - ta)/1e9
  let fm = 6/(td - tc)/1e9
  let f63 = 6/(tf - te)/1e9
  echo "band $band: $&f0 $&fm $&f63 GHz at acq 0, 32, 63"

  * overlap with the band below
  if $band > 0
    let ov = 100*($last63 - f0)/(fm - $lastm)
    if ov < $overlap
      set overlap = "$&ov"
    end
  end
  if $band = 0
    set fm_first = "$&fm"
  end
  set last63 = "$&f63"
  set lastm = "$&fm"

  * nearest band to 3.2 GHz, with its word
  if f0 <= 3.2
    if f63 >= 3.2
      let dist = abs(fm - 3.2)
      if dist < $best
        set best = "$&dist"
        set band_3g2 = $band
        if fm >= 3.2
          let word = floor(32*(3.2 - f0)/(fm - f0) + 0.5)
        else
          let word = floor(32 + 31*(3.2 - fm)/(f63 - fm) + 0.5)
        end
        set acq_3g2 = "$&word"
        let kacq = 1000*(f63 - f0)/63
        set k_acq = "$&kacq"
      end
    end
  end
end
let overlap_pct = $overlap
let k_band_mhz = 1000*($lastm - $fm_first)/15
if $band_3g2 < 0
  set failed = 1
  set band_3g2 = 0
  set acq_3g2 = 0
  set k_acq = 0
end
let band_3g2 = $band_3g2
let acq_3g2 = $acq_3g2
let k_acq_mhz = $k_acq

* gains at that code
let bit3 = floor(band_3g2/8)
let bit2 = floor(band_3g2/4) - 2*bit3
let bit1 = floor(band_3g2/2) - 2*floor(band_3g2/4)
let bit0 = band_3g2 - 2*floor(band_3g2/2)
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
let bit5 = floor(acq_3g2/32)
let bit4 = floor(acq_3g2/16) - 2*floor(acq_3g2/32)
let bit3 = floor(acq_3g2/8) - 2*floor(acq_3g2/16)
let bit2 = floor(acq_3g2/4) - 2*floor(acq_3g2/8)
let bit1 = floor(acq_3g2/2) - 2*floor(acq_3g2/4)
let bit0 = acq_3g2 - 2*floor(acq_3g2/2)
alterparam a5 = $&bit5
alterparam a4 = $&bit4
alterparam a3 = $&bit3
alterparam a2 = $&bit2
alterparam a1 = $&bit1
alterparam a0 = $&bit0
set figures = ( $&overlap_pct $&k_band_mhz $&band_3g2 $&acq_3g2 $&k_acq_mhz )
alterparam mode_sweep=0
alterparam mode_gain=1
foreach hold 1 0
  alterparam hold = $hold
  reset
  tran 6p 26.3n 0 6p
  let vd = v(outp) - v(outn)
  let t0 = 0
  let t1 = 0
  let t2 = 0
  let t3 = 0
  let t4 = 0
  let t5 = 0
  let t6 = 0
  let t7 = 0
  let t8 = 0
  let t9 = 0
  meas tran t0 when vd=0 rise=1 td=4.5n
  meas tran t1 when vd=0 rise=25 td=4.5n
  meas tran t2 when vd=0 rise=1 td=13.1n
  meas tran t3 when vd=0 rise=8 td=13.1n
  meas tran t4 when vd=0 rise=1 td=16.3n
  meas tran t5 when vd=0 rise=8 td=16.3n
  meas tran t6 when vd=0 rise=1 td=20n
  meas tran t7 when vd=0 rise=8 td=20n
  meas tran t8 when vd=0 rise=1 td=23.7n
  meas tran t9 when vd=0 rise=8 td=23.7n
  if t1 > 12.6n
    set failed = 1
  end
  if t3 > 15.8n
    set failed = 1
  end
  if t5 > 19n
    set failed = 1
  end
  if t9 <= t8
    set failed = 1
  end
  let f_units = 24/(t1 - t0)
  let f_gearb = 7/(t3 - t2)
  let f_gearc = 7/(t5 - t4)
  let f_vlow = 7/(t7 - t6)
  let f_vhigh = 7/(t9 - t8)
  if $hold = 1
    * swing as half the peak-to-peak once the amplitude has settled
    meas tran vdtop max vd from=8n to=12n
    meas tran vdbottom min vd from=8n to=12n
    let swing = (vdtop - vdbottom)/2
    meas tran idd avg vidd#branch from=4n to=12n
    let f_3g2 = f_units/1e9
    let idd_ma = 1000*idd
    * Keep kHz offsets from 3 GHz, because a variable holds six digits.
    let r_units = (f_units - 3e9)/1e3
    let r_gearb = (f_gearb - 3e9)/1e3
    let r_gearc = (f_gearc - 3e9)/1e3
    set reference = ( $&r_units $&r_gearb $&r_gearc $&swing $&idd_ma $&f_3g2 )
  end
end
let k_unit_khz = ($reference[1] - (f_units - 3e9)/1e3)/15
let k_gearb_mhz = ($reference[2] - (f_gearb - 3e9)/1e3)/1e3
let k_gearc_khz = $reference[3] - (f_gearc - 3e9)/1e3
let k_vfine_mhz_per_v = (f_vhigh - f_vlow)/0.6/1e6

if $failed = 1
  echo "Error: a frequency measurement failed"
else
  echo "fmin_ghz = $fmin_ghz"
  echo "fmax_ghz = $fmax_ghz"
  echo "overlap_pct = $figures[1]"
  echo "k_band_mhz = $figures[2]"
  echo "k_acq_mhz = $figures[5]"
  echo "k_vfine_mhz_per_v = $&k_vfine_mhz_per_v"
  echo "k_gearb_mhz = $&k_gearb_mhz"
  echo "k_gearc_khz = $&k_gearc_khz"
  echo "k_unit_khz = $&k_unit_khz"
  echo "swing_v = $reference[4]"
  echo "idd_ma = $reference[5]"
  echo "band_3g2 = $figures[3]"
  echo "acq_3g2 = $figures[4]"
  echo "f_3g2_ghz = $reference[6]"
end
.endc
.end
