# DCO bench stops at fast on the early edge of its gain run

With the estimated tank wiring in the DCO level, `make -j3 presets` (commit 141d6e8, extracted core and coarse bank) stopped its fast run with "timestep too small" at 4.065 ns of the second gain run, on the acquisition bank's driver node `xdco.xacq.acqb1`. That run switches `early` at 4 ns with a 33 ps edge. The range runs, the 16 band runs and the first gain run (early held low) had finished, and typical and slow ran through.

The stop is not a fault of the estimate. Short copies of the failing run (6 ns, scratch decks under `build/`, ngspice on one thread) stop at the same edge in three of four settings at fast: with the estimate at word 34 (the new code) and at word 29 (the former one), and without it at word 34. Only the former configuration, without the estimate at word 29, runs through, and that is the code that CI ba29f54 passed with. The trouble node moves between the acquisition bank's driver nodes (`acqb0`, `acqb1`, `ctl0`), none of which moves by more than a few millivolts before the stop, and `vdrv` holds within 1 mV, so the step size collapses from 6 ps to 1e-23 s in a few points without any sign of a circuit event. This is the same stop as the one in the design review (Review of the third landing, Q8) at the fast-transistor, slow-passive crossing.

A trapezoidal damping factor of 0.49 ran one of the three stopping settings and stopped the other two, and a maximum step of 5 ps stopped as well. A tighter truncation tolerance (`trtol=1`) ran the one setting that it was tried on. None of these is a fix, and the bench is unchanged. The cause, and whether the kit cells that drive the acquisition bank or the deck's stepped sources are at fault, remain open.
