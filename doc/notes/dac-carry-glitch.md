# DAC glitches on a carry

In the `agree` runs at typical (transistors, gear B, preset DAC code 7.8125), the modulator toggles the DAC code every reference cycle. The two runs had the same codes up to cycle 6, and in cycle 7 the unstepped run went from code 8 to 7 while the stepped run held 8. Averaged over the DCO's ripple, the gap between the two runs' `vfine` opened by about 5 mV within 3 ns of the edge, and then by about 1 mV/ns. The DAC's 55 ns pole gives 0.66 mV/ns for one code and no jump. At the same edge `vrefl` rose by 23 mV and settled within about 5 ns, and on the earlier change from 7 to 8 it fell by 11 mV. In that cycle the runs' phase difference moved by 1.45 ps, where the gear-B model with an ideal DAC gives 0.51 ps, and that gap is the largest one of the typical step (11.8 % of the step).

The likely cause is the decoder's drive. One `sg13g2_inv_1` per bit makes the complement for every pass gate of that bit's level, which is 16 gate pairs for the LSB and 2 for the MSB, while the true bits arrive from the logic with sharp edges. On a change such as 0111 to 1000 the fast upper bits switch first and the tree passes for about a nanosecond through a code far from both (1111 here, 0000 on the way back), so the output resistor sees a few hundred millivolts for that time. The DAC testbench steps from code 4 to 11 and measures only the pole, so it does not show this. The fix belongs in `dac4`: drive the true and complement gates of each level from matched drivers sized for that level's load, so that every bit switches within a few tens of picoseconds of the others, and add a 7 to 8 toggle to the DAC testbench. Neither has been run.
