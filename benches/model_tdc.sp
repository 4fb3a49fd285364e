TDC step for the loop model

* drivers and TDC on their own supplies
vdrv vdrv 0 {vdd}
vtdc vddt 0 {vdd}

* ref and div with 50 ps source edges into kit buffers, div moved by tdiv
.param tdiv=0
.csparam vhalf={vdd/2}
vrefs refs 0 pulse(0 {vdd} 4n 50p 50p 4.95n 10n)
vdivs divs 0 pwl(0 0 {4n+tdiv} 0 {4.05n+tdiv} {vdd} {9n+tdiv} {vdd} {9.05n+tdiv} 0)
xdrvr ref refs vdrv 0 sg13g2_buf_2
xdrvd div divs vdrv 0 sg13g2_buf_2

xdut ref div lead2 lead1 lead0 lag2 lag1 lag0 vddt 0 tdc

* one logic input on each output
xlo0 lo0 lead0 vdrv 0 sg13g2_buf_1
xlo1 lo1 lead1 vdrv 0 sg13g2_buf_1
xlo2 lo2 lead2 vdrv 0 sg13g2_buf_1
xlo3 lo3 lag0 vdrv 0 sg13g2_buf_1
xlo4 lo4 lag1 vdrv 0 sg13g2_buf_1
xlo5 lo5 lag2 vdrv 0 sg13g2_buf_1

.option method=trap
.control
set noaskquit
setplot const
let half = vhalf
let tol = 20e-12

* Bisect the third threshold on each side, in div offset magnitude
* The step needs only these two thresholds, one 8 ns run a probe, and the
* skew of the two equal drivers cancels between them.
let lo = vector(2)*0
let hi = vector(2)*0 + 2.5e-9
let runs = 0
let k = 0
while k lt 2
  let sign = 2*k - 1
  while hi[k] - lo[k] gt tol
    let mag = (lo[k] + hi[k])/2
    let tv = sign*mag
    alterparam tdiv = $&tv
    reset
    tran 50p 8n
    let runs = runs + 1
    let nlast = length(time) - 1
    if sign lt 0
      let got = lead2[nlast] gt half
    else
      let got = lag2[nlast] gt half
    end
    if got gt 0.5
      let hi[k] = mag
    else
      let lo[k] = mag
    end
    destroy all
  end
  let k = k + 1
end

* Five steps lie between the two thresholds
let edge = (lo + hi)/2
let step = 1e9*(edge[0] + edge[1])/5
let ends = (hi[0] lt 2.49e-9) and (hi[1] lt 2.49e-9) and (lo[0] gt 1e-12) and (lo[1] gt 1e-12)
echo "runs = $&runs"
if ends lt 0.5
  echo "Error: a third threshold outside 0 to 2.5 ns"
else
  echo "step_ns = $&step"
end
.endc
.end
