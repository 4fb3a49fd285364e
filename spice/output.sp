* Output path: CML buffer and output driver

.subckt out_path inp inn clk_out_p clk_out_n vbn vdd vss
* tank taps, estimated wire load
cinp inp vss 5f
cinn inn vss 5f
xbuf inp inn midp midn vbn vdd vss cml_buf
* buffer to driver, estimated wire load
cmidp midp vss 10f
cmidn midn vss 10f
xdrv midp midn clk_out_p clk_out_n vbn vdd vss out_drv
* driver to output pins, estimated wire load
coutp clk_out_p vss 10f
coutn clk_out_n vss 10f
.ends out_path
