* ref_path: reference buffer delay per volt of supply

* supply, stepped by alterparam
.param vdd_step=0
vsup vdd 0 {vdd+vdd_step}

* bias unit as in the bias block
ibias vdd vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=1

* external reference through 50 ohm, levels fixed at the corner's nominal supply
vsrc src 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
rsrc src ref_in 50

xref ref_in ref_clk vbn vdd 0 ref_buf

* sampler on ref_clk, its inputs at the tank common mode
vcm cm 0 0.6
rtp cm inp 150
rtn cm inn 160
xsam inp inn ref_clk early late vdd 0 sampler
cearly early 0 15f
clate late 0 5f

* other loads of ref_clk: TDC input (flip-flop clock and inverter, 10 fF) and logic clock (5 fF)
cload ref_clk 0 15f
* estimated wire load
cwire ref_clk 0 10f

.option method=trap

.control
set num_threads=1
setplot const
* Both edges are timed at the corner's nominal mid-supply, held while vdd is stepped,
* because the sampler's clocked tail switches at a threshold referred to vss.
op
let supply = v(vdd)
set text = ( $&supply )
destroy $curplot
setplot const
let vmid = $text[1] / 2
echo "ref_path: thresholds at $&vmid V"

let step = 0
let delays = vector(3)
foreach level 0 0.02 -0.02
  alterparam vdd_step = $level
  reset
  tran 2p 103n 0 2p
  meas tran tin when v(ref_in)=$&vmid rise=1 td=100n
  meas tran tout when v(ref_clk)=$&vmid rise=1 td=100n
  let delay = (tout - tin) * 1e12
  set text = ( $&delay )
  destroy $curplot
  setplot const
  let delays[step] = $text[1]
  echo "ref_path: vdd step $level V, delay $text[1] ps"
  let step = step + 1
end

let up = abs(delays[1] - delays[0]) / 20
let down = abs(delays[0] - delays[2]) / 20
let worst = up
if down gt up
  let worst = down
end
let nominal = delays[0]
let high = delays[1]
let low = delays[2]
echo "ref_path_delay_ps = $&nominal"
echo "ref_path_delay_high_ps = $&high"
echo "ref_path_delay_low_ps = $&low"
echo "ref_path_ps_per_mv = $&worst"
quit 0
.endc
.end
