DCO frequency pushing by vdd
* vctl, vdrv and the 100 uA reference come from the bias block and stay put,
* while vdd moves by 20 mV either way on the core, the bias diode and the code
* levels. vdrv shares the vctl source here, and its own rejection is measured
* by the rail bench.
* Both runs of a pair start up the same way, so the slow settling of the bank
* bias nodes cancels in the difference.
.param dv=0 word=0

* supply, quiet rail and tail bias
vdd vdd 0 {vdd+dv}
vidd vdd vddc 0
vctls vctls 0 0.95
rctl vctls vctl 1k
cctl vctl 0 10p
ibias vbp 0 100u
xbias vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1

* all-off word (0) or all-on word (1) at the logic level of vdd
bb3 band3 0 v=v(vdd)*(1-word)
bb2 band2 0 v=v(vdd)*(1-word)
bb1 band1 0 v=v(vdd)*(1-word)
bb0 band0 0 v=v(vdd)*(1-word)
ba5 acq5 0 v=v(vdd)*(1-word)
ba4 acq4 0 v=v(vdd)*(1-word)
ba3 acq3 0 v=v(vdd)*(1-word)
ba2 acq2 0 v=v(vdd)*(1-word)
ba1 acq1 0 v=v(vdd)*(1-word)
ba0 acq0 0 v=v(vdd)*(1-word)
bearly early 0 v=v(vdd)*word
bg1 gear1 0 v=v(vdd)*word
bg0 gear0 0 v=v(vdd)*word
bu3 beta3 0 v=v(vdd)*word
bu2 beta2 0 v=v(vdd)*word
bu1 beta1 0 v=v(vdd)*word
bu0 beta0 0 v=v(vdd)*word
vvf vfs 0 {0.9 - 0.6*word}
rvf vfs vfine 1k

* oscillator with the sampler, cml2cmos and cml_buf inputs as 20 fF a side
xdco outp outn band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 early gear1 gear0
+ beta3 beta2 beta1 beta0 vfine vctl vctl vbp vddc 0 dco
cloadp outp 0 20f
cloadn outn 0 20f

* start-up kick
ikick 0 outp pulse(0 2m 0 20p 20p 60p)

.options method=trap
.control
set failed = 0
save outp outn
set result = ( )
foreach word 0 1
  alterparam word = $word
  foreach dv -0.02 0.02
    alterparam dv = $dv
    reset
    tran 6p 14n 0 6p
    let vd = v(outp) - v(outn)
    let ta = 0
    let tb = 0
    meas tran ta when vd=0 rise=1 td=4n
    meas tran tb when vd=0 rise=25 td=4n
    if tb <= ta
      set failed = 1
    end
    * Keep kHz offsets from 3 GHz, because a variable holds six digits.
    let f = (24/(tb - ta) - 3e9)/1e3
    set result = ( $result $&f )
  end
end
let pushing_off = ($result[2] - $result[1])/0.04/1e3
let pushing_on = ($result[4] - $result[3])/0.04/1e3
if $failed = 1
  echo "Error: a frequency measurement failed"
else
  echo "pushing_off_mhz_per_v = $&pushing_off"
  echo "pushing_on_mhz_per_v = $&pushing_on"
end
.endc
.end
