# Reference buffer edge drifting after start-up

Every deck starts `ref_in` from 0 V at the operating point. Once the 100 MHz square wave begins, the coupling capacitors at the input of `ref_buf` and at the gate of its output stage recharge to the wave's mean through their bias resistors (time constants of about 16 and 30 ns), and the edge at `ref_clk` moves later. In a settling run at typical the edges came 27 ps later over the first 100 ns, 21 ps of it in the first five cycles, and the edge then held within 1 ps. In the transistor loop at slow the phase rose by 26 ps over five cycles although the loop was pushing it the other way.

The loop sees the drift as a phase error of its own. In the transistor loop at slow (`make loop CORNER=slow`), which closes at 22.5 ns, the phase moved 26 ps away from the decision point before the loop could act, so the run, which began 44 ps away, had not settled at 400 ns. In the `cycles` runs at slow, the drift carried the run that started 15 ps below the decision point across it within one cycle, after which both runs decided alike and `correction_ok` was 0.

The behavioural settling run (the `loop` bench) and `make loop` now release the logic at 80 ns, once the buffer has settled, as the reference runs while the loop is disabled. With that, the transistor loop at slow began 31.6 ps from the decision point and settled to 3.20 ps peak-to-peak. `make loop` places its start from a run with the closed run's codes and the logic in reset, because over 100 ns the two preset runs' phases drift apart by more than a DCO period, and their interpolation put the first late-release run at slow 131 ps off its aim. The `cycles` bench keeps its 22.5 ns start, because the drift is common to its two runs, and places them 55 ps either side of the decision point so that neither crosses it within the ten cycles. In the IP, the start sequence must wait about 100 ns after the reference appears before it enables the loop, which is listed with the start sequence in `signoff/pending`.
