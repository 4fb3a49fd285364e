# Reference buffer input bias

With the input coupled in full onto a gate biased at 0.7 vdd, the first run at typical took that gate to 2.0 V on the first edge. Moving the bias to mid-supply left the tail in triode while ref_in was low, and the first stage switched only 0.16 V.

A capacitor to vss now divides the coupled input to 70 %, and the gates are biased at 0.62 vdd. The reference gate has an equal capacitor to vss and an equal resistor, so supply ripple on the bias taps reaches both gates through the same network.

At the operating point both gates would sit at one level, the first stage would balance and ref_clk would rest at mid-supply. The two taps are therefore 24 mV apart, which holds ref_clk low at power-up and moves the switching point by 48 mV on ref_in, about 4 ps on its 100 ps edge.

The present buffer no longer skews its taps. Both gates share one tap at 0.75 of the CML stage's own filtered rail, because the AC coupling into the self-biased inverter drops the CML stage's resting state anyway, and the lower trip point of the self-biased inverter against the next inverter holds `ref_clk` low at the operating point instead.
