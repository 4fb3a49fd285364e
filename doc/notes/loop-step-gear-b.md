# Gear B in the transistor loop depends on the time step

The `agree` bench at slow gave 23.5 %. In the cycles where the two transistor runs decided apart, their frequencies differed by 0.80 to 0.87 MHz, while the DCO block runs give 1.105 MHz for gear B at the same band and word. At typical the loop runs gave 1.17 to 1.23 MHz against 1.187 MHz, and at fast 1.26 to 1.29 MHz against 1.171 MHz. The frequencies were fitted to the tank's zero crossings inside each reference cycle, away from the reference edges, so they hold no kick from the sampler (under 0.05 ps at the falling clock edge).

The loop deck runs the trapezoidal rule with an 8 ps maximum step and `xtrtol=3`, which lowers the tank frequency by about 5.5 MHz (see the note on the time step held down by XSPICE). The step the simulator takes differs with the state of the gear-B varactor. At slow the late runs averaged 7.89 ps and the early runs 7.76 ps over a cycle, and at typical 6.44 and 7.18 ps. A frequency shift of that size that changes with the decision acts on the loop like part of gear B.

The first three closed cycles of both slow and typical runs were rerun from the same decks with a 4 ps maximum step and the reference skew moved by 32 and 26 ps to keep the start. Gear B then gave 1.104 MHz at slow and 1.201 MHz at typical, within 1.2 % of the block runs, whose 6 ps steps are the same in both runs. The error is therefore numerical and lies in the transistor runs, not in the block gains. The closed-form trapezoidal error of each run's own steps does not predict it (it gives 0.19 MHz at slow but 0.3 MHz the wrong way at typical), so the bench cannot correct for it.

The whole bench was then run once a corner with a copy of the loop deck whose maximum step was 4 ps, preset runs included (`trisco.agree.agree_main` with that deck, outside `signoff`). The largest gap came out at 2.3 % at slow, 0.56 % at typical and 10.0 % at fast, against 23.5, 11.8 and 5.6 % with the 8 ps deck. At fast the two runs decided apart in one cycle only, in which the transistors moved 4.30 ps against the model's 3.66 ps. These runs took 32, 27 and 39 minutes of CPU on the shared machine, against 19 to 23 with the 8 ps deck.

The fix is a 4 ps maximum step in the loop deck for the runs that measure the loop's response, `cycles` and `agree`, including their preset runs, because the preset's frequency moves by about 4 MHz with the step. It doubles the time points of those runs.
