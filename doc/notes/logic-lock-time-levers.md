# Lock time from band search and gear A

The lock-time budget (Trisco architecture, Budgets) records the worst slow model start with 5.37 us in band search and 3.44 us in gear A, against 2.2 and 3.0 us budgeted. Band search counted over 64 reference cycles for the binary steps and 128 for the band found and its neighbour (536 cycles), and gear A's integral, at shift 3, took out a residual with a time constant of about 131 decisions at step 5. Gear A's balance window of 64 decisions also admitted a residual of up to 3s/64, which at slow exceeds gear B's half step.

The logic now does the following:

- Band search counts quarter periods over 32 reference cycles for every step, 12.5 MHz a count, in 217 cycles with the neighbour check. A count reads within one count of the DCO's error. The reach is 4 counts, so a kept band is less than 62.5 MHz off, and a band fails only beyond 50 MHz, which a good DCO never leaves: the neighbour check keeps a band within half a band step plus two counts. The failure rules at the range ends are unchanged.
- Gear A's integral shift is 2 in the shipped settings, a time constant of step_a × ratio × 2^shift, about 66 decisions at slow with step 5. This is a change of the default, not a rule in `bb_filter`, so a smaller step needs a larger shift.
- Gear B's integral starts from the mean of gear A's last whole run, as gear C's and tracking's do. The two ends of the run move with gear A's carries, so that a run across a carry is not half a word share off.
- Gear A's balance window is 160 decisions. The admitted residual (LIMIT + 1) s / W must stay below gear B's half step, so W ≥ 6 s / k_B: 109 at slow (s = 19.6 MHz) and 129 at fast (s = 23.2 MHz) with k_B = 1.08 MHz, so the suggested 128 is short at fast. At 160 the bound is 0.37 MHz at slow and 0.44 MHz at fast against 0.54 MHz.

The lock window of 336 cycles is unchanged.

| Split of `power_up_lock` (reference cycles) | Band search | Acquisition | Gear A | Gear B | Gear C | Tracking |
|---|---|---|---|---|---|---|
| typical | 181 | 92 | 170 | 49 | 73 | 633 |
| slow | 217 | 52 | 167 | 49 | 73 | 640 |
| fast | 217 | 126 | 248 | 128 | 73 | 406 |

These come from one start per parameter file in the logic bench around the loop model (`python3 -m trisco.logic`, branch logic19, hand-written parameter files in `tests/cases`), not from the model's signed-off lock-time runs, which must give the per-state split at every corner from `presetn`. Tracking includes the 336-cycle window and the cycles before the codes first hold.
