DCO swing near 3.2 GHz with the real bias and loads
* Short run for the sampler bench at DAC code 8, with the tank loaded as in the
* dco bench. trisco.sampler sets the band and word for 3.2 GHz at the corner, and
* trisco.swing measures the swing from 5 to 8 ns.
.param band=8 word=32

* supply
vdd vdd 0 {vdd}

* bias, enabled from the logic's domain
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias en vbp vbn vrefh vrefl vctl vdrv ready vdd 0 bias

* codes at the logic level of vdd
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vband3 band3 0 {vdd*bit(band, 8)}
vband2 band2 0 {vdd*bit(band, 4)}
vband1 band1 0 {vdd*bit(band, 2)}
vband0 band0 0 {vdd*bit(band, 1)}
vacq5 acq5 0 {vdd*bit(word, 32)}
vacq4 acq4 0 {vdd*bit(word, 16)}
vacq3 acq3 0 {vdd*bit(word, 8)}
vacq2 acq2 0 {vdd*bit(word, 4)}
vacq1 acq1 0 {vdd*bit(word, 2)}
vacq0 acq0 0 {vdd*bit(word, 1)}
vhigh high 0 {vdd}
xdco outp outn band3 band2 band1 band0 acq5 acq4 acq3 acq2 acq1 acq0 0 0 0 0 0 0 0
+ vfine vctl vdrv vbp vdd 0 dco
xdac high 0 0 0 vrefh vrefl vfine vdd 0 dac4

* start-up kick
ikick 0 outp pulse(0 2m 0 20p 20p 60p)

* sampler, clocked at 100 MHz through 100 ohm with 30 ps edges
vsclk sclksrc 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rsclk sclksrc sclk 100
csclk sclk 0 25f
xsampler outp outn sclk sam_early sam_late vdd 0 sampler
csearly sam_early 0 15f
cslate sam_late 0 5f

* cml2cmos and both TSPC stages on a rail ramped from 0 V, div8 as its clock pins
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

* output path into 150 fF a side
xout outp outn clk_out_p clk_out_n vbn vdd 0 out_path
cclkp clk_out_p 0 150f
cclkn clk_out_n 0 150f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 6p 8n 0 6p
wrdata swing_waves.txt v(outp) v(outn)
.endc
.end
