Output path testbench: delay per volt of supply, swing and current
* supply: corner value plus a step, ammeter on the output path
vsup vdd0 0 dc {vdd}
vstep vdd vdd0 dc 0
vmeas vdd vddo dc 0

* bias on the same supply, DCO tail gates as its load
xbias vdd vbp_tail vbn vrefh vrefl vctl vdrv ready vdd 0 bias
xtail vdd vbp_tail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=50

* tank-like source, 0.6 V peak differential at 0.6 V, 150 ohm a side, not stepped
vtp srcp 0 dc 0.6 sin(0.6 0.3 3.2e9 0 0 0)
vtn srcn 0 dc 0.6 sin(0.6 0.3 3.2e9 0 0 180)
rtp srcp inp 150
rtn srcn inn 150

xout inp inn clk_out_p clk_out_n vbn vddo 0 out_path

* clock load, 150 fF a side
clp clk_out_p 0 150f
cln clk_out_n 0 150f

.control
set filetype=ascii

* supply 20 mV low
alter vstep dc = -0.02
tran 1.5625p 20n 0 1.5625p
wrdata out_path_low.txt v(inp)-v(inn) v(clk_out_p)-v(clk_out_n)

* supply 20 mV high
alter vstep dc = 0.02
tran 1.5625p 20n 0 1.5625p
wrdata out_path_high.txt v(inp)-v(inn) v(clk_out_p)-v(clk_out_n)

* corner supply, with swing and current
alter vstep dc = 0
tran 1.5625p 20n 0 1.5625p
wrdata out_path_nom.txt v(inp)-v(inn) v(clk_out_p)-v(clk_out_n)
meas tran swing_max max v(clk_out_p) from=10n to=20n
meas tran swing_min min v(clk_out_p) from=10n to=20n
meas tran idd avg i(vmeas) from=10n to=20n
let swing = swing_max - swing_min
let iddma = idd * 1e3
echo "swing_v = $&swing"
echo "idd_ma = $&iddma"
.endc
.end
