# Reference buffer output stage could not pull ref_clk high

The first reference buffer drove a PMOS pull-up, with a one-unit NMOS sink, straight from the second CML stage. In the first run at typical, ref_clk reached only 0.09 V. The CML low level left the PMOS with 0.49 V of gate drive, too little to beat the 100 uA sink.

A larger swing from the second stage needs its source node low, and with 400 uA in a 3 um pair the tail ran out of headroom at slow, so ref_clk never rose there.

The PMOS gate is now AC-coupled from the second stage and re-biased through 100 k from a PMOS diode carrying one bias unit. That bias sits a fixed drop below vdd, as the CML output does, so a supply step moves both alike. The diode is twice the pull-up's width, so at the bias point the pull-up carries 50 uA against the 100 uA sink and ref_clk stays low at power-up. The ref_clk edge (20 to 80 %) is now about 95 ps at typical and 130 ps at slow.

The present buffer drops the class-A pull-up. An AC-coupled self-biased inverter and four tapered inverters drive `ref_clk` rail to rail from a filtered rail, with an edge of about 25 ps at slow (note on the self-biased stage).
