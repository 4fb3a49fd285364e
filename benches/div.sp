Divide-by-32 chain, frequency sweep
* Every input frequency runs as its own short transient, and the post script
* (trisco.div_measure) counts input cycles per output period.

.param fin=3200 swing=0.5

* differential tank stand-in, 150 ohm a side
vinp srcp 0 sin(0.6 {swing/2} {fin*1e6})
vinn srcn 0 sin(0.6 {-swing/2} {fin*1e6})
rsrcp srcp inp 150
rsrcn srcn inn 150

* supplies ramped from zero, the load on its own rail
* The chain has no dependable operating point at full supply (the TSPC stages
* with their clock parked at mid-rail), so every run starts from 0 V.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vload vload 0 pwl(0 0 0.5n {vdd})

* reset held until the input buffer has settled
vrst rstsrc 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rstsrc rstb 1k

xdut inp inn rstb div state3 state2 state1 state0 vdd 0 div32

* TDC input and logic loads
xtdc tdcin div vload 0 sg13g2_inv_2
ctdc div 0 10f
cstate3 state3 0 5f
cstate2 state2 0 5f
cstate1 state1 0 5f
cstate0 state0 0 5f

.option method=trap
.control
set wr_singlescale
set wr_vecnames
foreach mhz 2800 3200 3400 3600 4000 4400
  alterparam fin=$mhz
  reset
  let step = 1/(50*$mhz*1e6)
  * 122 input cycles hold the first div edge and three periods after it
  let stop = 3e-9 + 122/($mhz*1e6)
  tran $&step $&stop 0 $&step
  wrdata sweep_$mhz v(inp,inn) v(xdut.clk1) v(xdut.clk2) v(xdut.clk4) v(div) v(vdd) i(vdd)
end
.endc
.end
