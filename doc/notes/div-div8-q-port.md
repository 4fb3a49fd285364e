# div8 output q left unconnected

The first div8 schematic named the last Johnson flip-flop's output `state3` and also expected it on port `q`. xschem gives a net one name only, so `q` netlisted as a port with nothing on it, and the netlist of div8 failed.

Port `q` is now driven from `state3` by a kit buffer (sg13g2_buf_1). The divided clock that the chain uses is `retimed`, so the buffer adds no delay to the `div` output.
