# Time step of the loop decks held down by XSPICE

The transistor loop at typical cost 6.3 s of CPU a simulated nanosecond, with about 280 time points a nanosecond although the deck allowed 8 ps steps. Raising the maximum step to 12 ps or `trtol` to 15 changed neither the points nor the time, and the run log said why: ngspice drops the truncation tolerance to 1 for the whole circuit as soon as an XSPICE code model (the bridges and `d_cosim`) is present, so the tank's truncation error, not the maximum step, set every step.

The loop, cycles and settling decks now set `xtrtol=3`. On a 15 ns run with the logic in reset the time points fell from 5,639 to 1,958 and the CPU time from 119 s to 63 s (3, 5 and 7 gave the same points, because the 8 ps limit then sets the step). The 400 ns closed loop at typical took 23 minutes of wall time instead of 48, both with the other runs of the day sharing the cores. With `xtrtol=7` the fast corner stopped 0.39 ns into its preset run with too small a step at a node of the bias block's `vctl` divider, while 3 and 5 ran through.

The steps now sit at the 8 ps limit, so the trapezoidal rule lowers the tank frequency by about 5.5 MHz (3.192 against 3.198 GHz at the same codes), against 1 to 2 MHz before. The shift is the same in the preset runs and the closed run, which the preset cancels, and the period-to-period spread of the tank was unchanged (0.03 ps rms). The decks' acquisition words were raised by one so that 3.2 GHz stays near mid-scale of the DAC.

In the closed loop the steps do not sit exactly at the limit: they averaged 6.0 to 7.2 ps at typical and fast in the cycles bench's runs, and their length changes with the gear varactor's state. Gear B's step between two closed runs therefore varies by up to 30 % with the time step (doc/notes/loop-step-gear-b.md). `xtrtol=5` cut a fifth of the time points but shrank gear B's step to 0.84 MHz at typical, against 1.21 MHz with a 4 ps limit, so the decks stay at 3.
