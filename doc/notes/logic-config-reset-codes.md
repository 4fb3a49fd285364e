# Banks at code zero after reset

The logic testbench, run by hand with the slow hand-written model parameter file, stopped in `band_search_fails` on the DCO model's assertion that the oscillator stays within its fitted span: 2.484 GHz against a span of 2.762 to 3.510 GHz, with every band offset by -278.5 MHz.

After each reset the reference-side copy of the configuration reset to zero, and the core, held in Start, put that copy's band 0, word 0 and DAC code 0 on the banks until the first posted word had crossed. With the offset added, band 0 at word 0 lay below the span. On silicon the same reset would pull the DCO to its lowest frequency for a few reference cycles at every reset.

The reset values of the loop settings are now given once in the top level, passed to the register block and packed into the reset value of the reference-side copy, so the banks sit at band 8, word 32 and DAC code 6 from reset. The `settings_and_errors` case checks those codes before any write, and the bench passes with the slow and fast parameter files too.
