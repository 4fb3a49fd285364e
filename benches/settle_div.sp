Divide-by-32 chain at 3.2 GHz for the settling run's divider delay
.param swing=0.5 tstop=22n

* differential tank stand-in, 150 ohm a side
vinp srcp 0 sin(0.6 {swing/2} 3.2e9)
vinn srcn 0 sin(0.6 {-swing/2} 3.2e9)
rsrcp srcp inp 150
rsrcn srcn inn 150

* supplies ramped from zero, the load on its own rail
* The TSPC stages have no dependable operating point with their clock at
* mid-rail, so the run starts from 0 V.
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
.tran 6.25p {tstop} 0 6.25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata div_waves.txt v(inp,inn) v(xdut.clk1) v(xdut.clk2) v(xdut.clk4) v(div) v(vdd)
.endc
.end
