# Cosimulation smoke deck out of date

`benches/cosim_smoke.sp` checks that the cosimulation library loads in ngspice and that the loop logic moves its outputs with the right signs. It is not part of `make test` or of sign-off. Run by hand with the core that advances its gears on reversals, it stopped with `state_end = 2`, because it expected tracking after the old fixed dwells, and its check that early decisions lower the DAC mean no longer held once each gear kept its integral until its first reversal.

The deck now gives the core the divided clock (a 100 MHz pulse) and the Johnson state (zero), which the divided-clock watchdog needs, checks only that the loop leaves acquisition, and compares the DAC mean after the late decisions with that over the early ones. `python3 -m trisco.bench benches/cosim_smoke.sp --dir build/run/smoke` passes with the word stepped from 32 to 29 and 35 by a gear A step of 3.
