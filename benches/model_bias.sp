Bias start-up for the loop model

* supply, enable from a kit inverter pair at 20 ns
vsup vdd 0 dc {vdd}
ven enraw 0 pwl(0 0 20n 0 20.2n {vdd})
xbuf1 enb1 enraw vdd 0 sg13g2_inv_1
xbuf2 en enb1 vdd 0 sg13g2_inv_1

xbias en vbp_tail vbn vrefh vrefl vctl vdrv ready vdd 0 bias

* DCO tail, 50 units held at the tank common mode
xtail taild vbp_tail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=50
vtail taild 0 dc 0.6

* CML tails of ref_buf, cml_buf and out_drv, drains at 0.4 V
xcml cmld vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=45
vcml vdd cmld dc 0.8

* DAC at midscale into a MIM capacitor in place of the fine varactor, and
* two bank drivers on vdrv
xdac vdd 0 0 0 vrefh vrefl vfine vdd 0 dac4
xvar vfine 0 cap_cmim w=5.7u l=5.7u m=1
xdrv1 d1 vdd vdrv 0 sg13g2_inv_1
xdrv2 d2 0 vdrv 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1.5u 0 0.5n
let ten = v(en)
let trdy = v(ready)
let tail = i(vtail)
let cml = i(vcml)
wrdata bias_waves.txt ten trdy tail cml
.endc
.end
