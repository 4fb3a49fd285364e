Output path delay under supply ripple for the loop model

* The input is quiet and the supply of the bias and the output path carries
* the ripple, so the delay of each output edge follows the ripple.
.param ripple=10m fripple=10e6 tstop=60n tstep=3.125p
.csparam tstop={tstop}
.csparam tstep={tstep}

* rippled supply, ammeter on the output path
vsup vdd 0 SIN({vdd} {ripple} {fripple} 0 0 0)
vmeas vdd vddo dc 0

* bias on the same supply, DCO tail gates as its load
xbias vdd vbp_tail vbn vrefh vrefl vctl vdrv ready vdd 0 bias
xtail vdd vbp_tail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=50

* tank-like source, 0.6 V peak differential at 0.6 V, 150 ohm a side
vtp srcp 0 dc 0.6 sin(0.6 0.3 3.2e9 0 0 0)
vtn srcn 0 dc 0.6 sin(0.6 0.3 3.2e9 0 0 180)
rtp srcp inp 150
rtn srcn inn 150

xout inp inn clk_out_p clk_out_n vbn vddo 0 out_path

* clock load, 150 fF a side
clp clk_out_p 0 150f
cln clk_out_n 0 150f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
let vin = v(inp) - v(inn)
let vout = v(clk_out_p) - v(clk_out_n)
let vsupply = v(vdd)
wrdata out_path_waves.txt vin vout vsupply
.endc
.end
