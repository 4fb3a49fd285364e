# Codes at zero in the loop's operating point

In the first closed-loop run the DAC code, acquisition word and band were zero at the operating point and for the first reference cycles. `vfine` started at `vrefl` and then followed the DAC filter's 53 ns time constant for about 150 ns, so the DCO drifted by several megahertz while the bang-bang loop was meant to be settling.

Two causes stacked. The core only loaded its configured codes one reference edge after reset, so its outputs were the registers' zero reset values until then, and the d_cosim outputs reach the analog nodes only after time zero, so the operating point always sees code zero.

The core now drives the configured band, word and DAC code while the sequencer is in its reset state, and the loop bench presets `vfine` with an initial condition computed from its preset runs.
