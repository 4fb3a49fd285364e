DAC testbench: transfer over all codes and settling
vsup vdd 0 dc {vdd}

* references from the bias block, DCO tail and CML tail gates as its load
xbias vdd vbp_tail vbn vrefh vrefl vctl vdrv ready vdd 0 bias
xtail vdd vbp_tail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=50
xcml vdd vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=45

* code from one swept source, bits through kit buffers
vcode code 0 dc 0 pwl(0 4 100n 4 100.1n 11 1u 11 1.0001u 4)
bbit0 raw0 0 v = v(vdd) * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bbit1 raw1 0 v = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bbit2 raw2 0 v = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bbit3 raw3 0 v = v(vdd) * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
xi0 nb0 raw0 vdd 0 sg13g2_inv_1
xb0 c0 nb0 vdd 0 sg13g2_inv_1
xi1 nb1 raw1 vdd 0 sg13g2_inv_1
xb1 c1 nb1 vdd 0 sg13g2_inv_1
xi2 nb2 raw2 vdd 0 sg13g2_inv_1
xb2 c2 nb2 vdd 0 sg13g2_inv_1
xi3 nb3 raw3 vdd 0 sg13g2_inv_1
xb3 c3 nb3 vdd 0 sg13g2_inv_1

xdac c3 c2 c1 c0 vrefh vrefl vfine vdd 0 dac4

* the fine bank as the load, its tank pair held at the DCO's common mode
* The tank swing is left out to keep the run short, so the varactor is seen at
* the gate's mean level.
vtank tank 0 dc 0.465
xfine tank tank 0 0 0 0 0 0 0 vfine vctl vdrv vdd 0 dco_bank_fine
cw_vfine vfine 0 5f

.control
set filetype=ascii

* transfer, one operating point a code
dc vcode 0 15 1
wrdata dac_codes.txt v(vfine)

* step from code 4 to 11 at 100 ns, then back at 1 us
tran 0.2n 1.9u
meas tran v4 find v(vfine) at=99n
meas tran v11 find v(vfine) at=990n
let half = v(vdd)[0] / 2
meas tran tstep when v(c3)=$&half rise=1
let target = v4 + 0.632 * (v11 - v4)
meas tran t63 when v(vfine)=$&target rise=1
let pole = 1e-6 / (2 * 3.14159265 * (t63 - tstep))
echo "pole_mhz = $&pole"
let lsb = (v11 - v4) / 7
let band = v11 - 0.5 * lsb
meas tran tsettle when v(vfine)=$&band rise=1
let settle = (tsettle - tstep) * 1e9
echo "settle_ns = $&settle"
.endc
.end
