Bias testbench: outputs, start-up, supply rejection of vctl and vdrv
* supply, with an ammeter on the bias alone
vsup vdd 0 dc {vdd} ac 1
vmeas vdd vddb 0

* enable from a kit inverter pair
ven enraw 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd})
xbuf1 enb1 enraw vdd 0 sg13g2_inv_1
xbuf2 en enb1 vdd 0 sg13g2_inv_1

xbias en vbp_tail vbn vrefh vrefl vctl vdrv ready vddb 0 bias

* DCO tail, 50 units held at the tank common mode
xtail taild vbp_tail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=50
vtail taild 0 dc 0.6

* one unit and the CML tails (ref_buf 8, cml_buf 12, out_drv 25 units), drains at 0.4 V
xunit unitd vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=1
vunit vdd unitd dc 0.8
xcml cmld vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=45
vcml vdd cmld dc 0.8

* DAC at midscale with its varactor load
xdac vdd 0 0 0 vrefh vrefl vfine vdd 0 dac4
xvar vfine 0 cap_cmim w=5.7u l=5.7u m=1

* bank drivers on vdrv, leakage only
xdrv1 d1 vdd vdrv 0 sg13g2_inv_1
xdrv2 d2 0 vdrv 0 sg13g2_inv_1
xdrv3 d3 vdd vdrv 0 sg13g2_inv_1
xdrv4 d4 0 vdrv 0 sg13g2_inv_1

.control
set filetype=ascii

* static outputs
op
let tail = i(vtail) * 1e3
let unit = i(vunit) * 1e6
let vh = v(vrefh)
let vl = v(vrefl)
let vc = v(vctl)
let vdr = v(vdrv)
let idd = i(vmeas) * 1e6
let rdy = v(ready)
echo "tail_ma = $&tail"
echo "vbn_ua = $&unit"
echo "vrefh_v = $&vh"
echo "vrefl_v = $&vl"
echo "vctl_v = $&vc"
echo "vdrv_v = $&vdr"
echo "idd_ua = $&idd"
echo "ready_v = $&rdy"

* ripple rejection at 10 MHz, scaled to a 10 mV ripple
ac lin 1 10meg 10meg
let rip = abs(v(vctl)) * 10
let riph = abs(v(vrefh)) * 10
let ripd = abs(v(vdrv)) * 10
echo "vctl_ripple_mv = $&rip"
echo "vdrv_ripple_mv = $&ripd"
echo "vrefh_ripple_mv = $&riph"

* start-up from en to ready, and the control rail to 1 %
tran 1n 5u
let half = v(vdd)[0] / 2
meas tran ten when v(en)=$&half rise=1
meas tran trdy when v(ready)=$&half rise=1
let rns = (trdy - ten) * 1e9
echo "ready_ns = $&rns"
meas tran vctlend find v(vctl) at=4.9u
let vctlnear = 0.99 * vctlend
meas tran tctl when v(vctl)=$&vctlnear rise=1
let settle = (tctl - ten) * 1e6
echo "vctl_settle_us = $&settle"
.endc
.end
