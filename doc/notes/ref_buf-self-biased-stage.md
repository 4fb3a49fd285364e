# Reference buffer's self-biased stage was slow

The first versions of the redesigned `ref_buf` ran the CML stage (100 uA, 6 to 8 k loads) and the inverters from one rail filtered by 1 k and 160 pF. The self-biased inverter took one CML output through 0.1 to 0.2 pF, and two or three inverters followed. In the characterisation runs at slow, the edge at `ref_clk` took 42 to 68 ps (20 to 80 %) and the delay from `ref_in` was 360 to 550 ps, 150 to 200 ps of it in the self-biased inverter alone. Its input swung only about 0.27 V either side of its trip point, so the device that had to move its output had little gate drive, and the inverter's own Miller capacitance slowed the CML output that fed it. A static 20 mV step of the supply moved that delay by 0.73 ps/mV at typical and 1.46 ps/mV at slow, so even a tenfold filter at 10 MHz would have spent the whole 0.04 ps/mV budget.

Two further versions showed why the CML swing was small. With the bias tap at 0.62 of the rail, the tail sat close to triode in the half period when the gate without the coupled input conducted, so that side carried about half the current, and an output taken from it swung 0.3 V where 0.55 V was expected. With a 4 ns input time constant the coupled input drooped back toward the tap between edges, and the pair was no longer fully switched when the next edge came.

The buffer now splits its supply. The CML stage runs two bias units (200 uA) into 3 k loads from its own rail (0.8 k and 200 pF), which carries only that constant current, so its 0.15 V drop costs nothing. Its tap sits at 0.75 of that rail and the input time constant is 10 ns. The self-biased inverter takes `o1n`, whose falling edge is pulled by the whole tail current, and four inverters tapered by about 2.5 follow it on a second rail (2.5 k and 128 pF), because they draw only about 40 uA. The self-biased inverter trips lower than the inverter after it, so `ref_clk` rests low at the operating point and the sampler starts in reset. In the characterisation run at slow the edge is 23 ps and the static sensitivity 0.50 ps/mV, before the filters.
