tdc bench: code transitions, step, settling and supply current

* Power the drivers apart so that idd is the TDC alone
vdrv vdrv 0 {vdd}
vtdc vddt 0 {vdd}

* Drive ref and div with 50 ps source edges into kit buffers
* Cycle 0 is the one swept. Cycles 1 to 4 place div at 0, -2.5, +2.5 and -2.5 ns
* from ref, so that every output toggles once for the settling figures. The
* div pulse of cycle 3 is cut to 3.5 ns to make room for the jump back.
.param tdiv=0
vrefs refs 0 pulse(0 {vdd} 4n 50p 50p 4.95n 10n)
vdivs divs 0 pwl(0 0 {4n+tdiv} 0 {4.05n+tdiv} {vdd} {9n+tdiv} {vdd} {9.05n+tdiv} 0
+ 14n 0 14.05n {vdd} 19n {vdd} 19.05n 0
+ 21.5n 0 21.55n {vdd} 26.5n {vdd} 26.55n 0
+ 36.5n 0 36.55n {vdd} 40n {vdd} 40.05n 0
+ 41.5n 0 41.55n {vdd} 46.5n {vdd} 46.55n 0)
xdrvr ref refs vdrv 0 sg13g2_buf_2
xdrvd div divs vdrv 0 sg13g2_buf_2

xdut ref div lead2 lead1 lead0 lag2 lag1 lag0 vddt 0 tdc

* Load each output with a logic input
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
let bad = 0

* Run the sequence at zero offset
alterparam tdiv = 0
reset
tran 20p 54n
let half = v(vddt)[0]/2
meas tran iavg avg i(vtdc) from=14n to=24n > /dev/null
let idd = -iavg*1e6
echo "idd_ua = $&idd"

* Measure the skew between the pins
meas tran tref1 when v(ref)=$&half rise=2 > /dev/null
meas tran tdiv1 when v(div)=$&half rise=2 > /dev/null
let skew = tdiv1 - tref1

* Check the codes at the end of cycles 1 to 4
let want = vector(24)*0
let want[6] = 1
let want[7] = 1
let want[8] = 1
let want[15] = 1
let want[16] = 1
let want[17] = 1
let want[18] = 1
let want[19] = 1
let want[20] = 1
let cycle = 0
foreach tend 23.5n 33.5n 43.5n 53.5n
  let j = 0
  foreach out lead0 lead1 lead2 lag0 lag1 lag2
    let level = -1
    meas tran level find v($out) at=$tend > /dev/null
    if level lt -0.5
      let bad = bad + 1
    end
    if (level gt half) ne want[6*cycle + j]
      let bad = bad + 1
      echo "tdc: $out wrong at $tend"
    end
    let j = j + 1
  end
  let cycle = cycle + 1
end

* Find settling after the later edge and hold after the previous ref edge
meas tran r2 when v(ref)=$&half rise=3 > /dev/null
meas tran r3 when v(ref)=$&half rise=4 > /dev/null
meas tran r4 when v(ref)=$&half rise=5 > /dev/null
meas tran d3 when v(div)=$&half rise=4 > /dev/null
meas tran d4 when v(div)=$&half rise=5 > /dev/null
let late3 = max(r3, d3)
let late4 = max(r4, d4)
let settle = 0
let hold = 1
foreach out lead0 lead1 lead2 lag0 lag1 lag2
  let ta = 0
  let tb = 0
  meas tran ta when v($out)=$&half cross=1 td=34n > /dev/null
  meas tran tb when v($out)=$&half cross=1 td=44n > /dev/null
  if (ta lt 1e-9) or (tb lt 1e-9)
    let bad = bad + 1
  end
  let after = ta - late3
  if after gt settle
    let settle = after
  end
  let after = tb - late4
  if after gt settle
    let settle = after
  end
  let before = ta - r2
  if before lt hold
    let hold = before
  end
  let before = tb - r3
  if before lt hold
    let hold = before
  end
end
let settle = 1e9*settle
let hold = 1e9*hold
echo "settle_ns = $&settle"
echo "hold_ns = $&hold"

* Keep what the bisection needs, then drop the waveforms
set keephalf = "$&half"
set keepskew = "$&skew"
destroy all
setplot const
let half = $keephalf
let skew = $keepskew

* Bisect the six thresholds, brackets in div offset magnitude
* A run at one offset decides every threshold of its side, so the three
* brackets of a side shrink together.
let tol = 10e-12
let lo = vector(6)*0
let hi = vector(6)*0 + 2.5e-9
let got = vector(3)*0
let bubbles = 0
let runs = 0
let k = 0
while k lt 6
  let sign = 2*(k gt 2) - 1
  let base = 3*(k gt 2)
  while hi[k] - lo[k] gt tol
    let mag = (lo[k] + hi[k])/2
    let tv = sign*mag
    alterparam tdiv = $&tv
    reset
    tran 50p 8n
    let runs = runs + 1
    let nlast = length(time) - 1
    if sign lt 0
      let got[0] = lead0[nlast] gt half
      let got[1] = lead1[nlast] gt half
      let got[2] = lead2[nlast] gt half
    else
      let got[0] = lag0[nlast] gt half
      let got[1] = lag1[nlast] gt half
      let got[2] = lag2[nlast] gt half
    end
    if (got[1] gt got[0]) or (got[2] gt got[1])
      let bubbles = bubbles + 1
    end
    let j = 0
    while j lt 3
      if got[j] gt 0.5
        let hi[base + j] = min(hi[base + j], mag)
      else
        let lo[base + j] = max(lo[base + j], mag)
      end
      let j = j + 1
    end
    destroy all
  end
  let k = k + 1
end

* Report transitions at the pins, div time minus ref time
let edge = (lo + hi)/2
let tm1 = 1e9*(skew - edge[0])
let tm2 = 1e9*(skew - edge[1])
let tm3 = 1e9*(skew - edge[2])
let tp1 = 1e9*(skew + edge[3])
let tp2 = 1e9*(skew + edge[4])
let tp3 = 1e9*(skew + edge[5])
let step = (tp3 - tm3)/5
let ends = (hi[2] lt 2.49e-9) and (hi[5] lt 2.49e-9) and (lo[0] gt 1e-12) and (lo[3] gt 1e-12)
echo "runs = $&runs"
echo "bubbles = $&bubbles"
if (ends lt 0.5) or (bad gt 0)
  echo "Error: tdc codes wrong or a threshold outside 0 to 2.5 ns"
else
  echo "t_m3_ns = $&tm3"
  echo "t_m2_ns = $&tm2"
  echo "t_m1_ns = $&tm1"
  echo "t_p1_ns = $&tp1"
  echo "t_p2_ns = $&tp2"
  echo "t_p3_ns = $&tp3"
  echo "step_ns = $&step"
end
.endc
.end
