* Divide-by-32 chain

.subckt div32 inp inn rstb div state3 state2 state1 state0 vdd vss
xbuf inp inn clk1 clk1b vdd vss cml2cmos
xhalf clk1 clk2 clk2b vdd vss tspc_div2
xquarter clk2 clk4 clk4b vdd vss tspc_div2
xeighth clk4 rstb q8 div state3 state2 state1 state0 vdd vss div8

* estimated wire load
cclk1 clk1 vss 3f
cclk1b clk1b vss 3f
cclk2 clk2 vss 2f
cclk2b clk2b vss 1f
cclk4 clk4 vss 4f
cclk4b clk4b vss 1f
cq8 q8 vss 1f
cdiv div vss 2f
.ends
