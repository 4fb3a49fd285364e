# Gear B corrects faster in the fast loop than its static step

The `agree` bench at fast gave a 22.0 % gap against the 20 % row. In the cycles where the two transistor runs decided apart, their difference fell by 4.6 and 4.9 ps, while the model, with the 1.048 MHz gear-B step that the model bench measures between two static runs, moves it by 3.28 ps. At typical the loop's steps were 3.7 and 3.8 ps against 3.44 in the model (7 % more), and at slow 2.6 and 2.7 ps against 3.28 (17 % less), so the static step describes the latch-driven varactor well only at typical. The gap at slow stayed at 7.9 % because the runs decided apart for two cycles only.

The difference grows with the corner's pushing through the bias block (-48, -91 and -129 MHz/V at slow, typical and fast), which suggests that the rail and bias movement caused by the toggling driver adds to the varactor's own step, as the review of the first loop found for `vctl` (L1). It was not run down further. The fix is either a model bench that measures gear B with the driver toggling at the reference rate, or the `vdrv` rail that removes the disturbance.

With the driver rail, the redesigned reference buffer and the gear enables that follow the next state, the loop runs at 8 ps steps gave gear-B steps of 1.26 to 1.29 MHz at fast against 1.171 MHz from the block runs, 1.17 to 1.23 MHz at typical against 1.187 MHz, and 0.80 to 0.87 MHz at slow against 1.105 MHz. Reruns with a 4 ps maximum step matched the block runs within 1.2 % at typical and slow, so the corner-to-corner spread comes from the loop deck's time step (see the note on gear B and the time step). The fast corner was not rerun with the shorter step, and the former circuits were not rerun at all.
