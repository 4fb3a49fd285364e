DCO swing near 3.2 GHz with the real bias and loads
* Tank loaded as in the dco bench, DAC at code 8. With probe=1 a short run at
* band 4 follows the swing run.
.param band=8 word=32 probe=0
.csparam probing={probe}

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
* Push both sides for 80 ps, so that the tank starts near its full swing and the
* runs can be short.
ikickp 0 outp pulse(0 10m 0 20p 20p 80p)
ikickn outn 0 pulse(0 10m 0 20p 20p 80p)

* sampler with its clock held low through 100 ohm
* The latch rests in reset and loads the tank with its input only, because a
* clock edge would kick the tank inside the short window.
vsclk sclksrc 0 0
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

.options method=trap klu reltol=2e-3
.control
set wr_singlescale
set wr_vecnames
save outp outn

* Steps of 10 ps (31 a cycle) read the frequency 0.17 % below 6 ps steps and the
* same swing. KLU took about a tenth off the run time, and reltol of 2e-3 an eighth
* of the iterations, while it moved the swing by 0.06 % and the frequency by 2 MHz.

* swing run at band, measured from 2.4 ns to the end by trisco.swing
tran 10p 4.1n 0 10p
wrdata swing_waves.txt v(outp) v(outn)

* short run at band 4 for the band search
* Set the band by alterparam and reset. Altered sources after a run gave an
* operating point with a dead oscillator.
if probing
  alterparam band = 4
  reset
  tran 10p 1.3n 0 10p
  wrdata probe_low.txt v(outp) v(outn)
end
.endc
.end
