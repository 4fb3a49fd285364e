# Start-up by initial condition failed in the coarse bank

A start-up kick given as `.ic v(outp)=0.9 v(outn)=0.4` stopped the first transient at about 0.15 ns with "timestep too small" on the output of a coarse-bank control inverter. A smaller imbalance (0.62 V and 0.52 V) ran, and a run with no initial condition started only from numerical noise, about 5 ns late.

The forced 0.5 V imbalance leaves the floating switch nodes of the coarse bank far from their own bias at the first time point, and the released solution did not converge.

The benches now kick the tank with a 2 mA, 60 ps current pulse into outp at the bench edge, and the first measurement window opens at 3 ns.
