# Reference buffer edge drifting after start-up

Every deck starts `ref_in` from 0 V at the operating point. Once the 100 MHz square wave begins, the coupling capacitors in `ref_buf` recharge to the wave's mean, and the edge at `ref_clk` moves. With the earlier buffer (input coupling of about 16 ns, class-A output stage AC-coupled over 30 ns), a settling run at typical showed the edges 27 ps later over the first 100 ns, 21 ps of it in the first five cycles. In the transistor loop at slow the phase then rose by 26 ps over five cycles although the loop was pushing it the other way, and in the `cycles` runs at slow the drift carried the run that started 15 ps below the decision point across it within one cycle.

The behavioural settling run (the `loop` bench) and `make loop` therefore release the logic at 80 ns, once the buffer has settled, as the reference runs while the loop is disabled. `make loop` places its start from a run with the closed run's codes and the logic in reset, because over 100 ns the two preset runs' phases drift apart by more than a DCO period. The `cycles` bench keeps its 22.5 ns start, because the drift is common to its two runs, and places them 55 ps either side of the decision point so that neither crosses it within the ten cycles.

The reference-path testbench (`make ref-path`) prints the buffer delay at 20, 50 and 80 ns less that of the last cycle before its measured edges. Its coarse-scan runs, without ripple, gave these figures (schematic, transistors):

| Buffer | Corner | Last cycle | 20 ns | 50 ns | 80 ns |
|---|---|---|---|---|---|
| earlier | typ | 190 ns | -49.6 ps | -14.5 ps | -6.9 ps |
| present | typ | 290 ns | +5.8 ps | +9.5 ps | +4.9 ps |
| present | slow | 290 ns | -27.6 ps | -4.6 ps | -2.9 ps |
| present | fast | 290 ns | +26.7 ps | +15.8 ps | +9.1 ps |

The present buffer's couplings settle faster (10 ns at the input, 25 ns at the self-biased inverter), so most of its drift is over by 50 ns. What is left after 80 ns fades over some hundreds of nanoseconds, which fits the inverter rail settling through its filter (2.5 k and 128 pF, 0.4 us) from its level at the operating point, where the self-biased inverter sits at its trip point, to its level in operation. It moves the edge by about 5 ps at typical and 9 ps at fast over the following 200 ns. In the loop bench at typical it worked against the loop's slew toward the decision point, so the bench's closed run now lasts 900 ns instead of 650 ns. The release at 80 ns stays. In the IP, the start sequence must wait about 100 ns after the reference appears before it enables the loop, which is listed with the start sequence in `signoff/pending`.
