# Gear B corrects faster in the fast loop than its static step

The `agree` bench at fast gave a 22.0 % gap against the 20 % row. In the cycles where the two transistor runs decided apart, their difference fell by 4.6 and 4.9 ps, while the model, with the 1.048 MHz gear-B step that the model bench measures between two static runs, moves it by 3.28 ps. At typical the loop's steps were 3.7 and 3.8 ps against 3.44 in the model (7 % more), and at slow 2.6 and 2.7 ps against 3.28 (17 % less), so the static step describes the latch-driven varactor well only at typical. The gap at slow stayed at 7.9 % because the runs decided apart for two cycles only.

The difference grows with the corner's pushing through the bias block (-48, -91 and -129 MHz/V at slow, typical and fast), which suggests that the rail and bias movement caused by the toggling driver adds to the varactor's own step, as the review of the first loop found for `vctl` (L1). It was not run down further. The fix is either a model bench that measures gear B with the driver toggling at the reference rate, or the `vdrv` rail that removes the disturbance.
