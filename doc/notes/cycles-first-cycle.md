# No correction in the first closed cycle

## Failure

In the CI run of commit 4386eeb, `cycles_correction` was missed at slow and fast and met at typical only by a small margin. At every corner the first closed cycle showed no correction: the difference of the two runs moved by +0.09 ps at slow and by -0.008 ps at typical, while both runs moved together by +6.7 ps (slow), +0.16 ps (typical) and -3.4 ps (fast). From the second cycle on, every cycle corrected against the error.

## Cause

The core registered the gear enables (`gear`, `beta`) from the state on the reference edge. The logic enters gear B at the closing edge, so the enable of gear B's latch-driven varactor rose one reference cycle later. The sampler's first decision in gear B therefore drove no varactor, and in the first cycle the two runs moved only by the common drift of the reference buffer and the DCO.

## Fix

Commit 5464e89 registers the enables from the next state, so that a gear's varactor acts on the gear's first decision. The same commit sets the loop deck's acquisition word to 39 at typical and slow, because the preset runs at words 35 and 36 gave 3.180 to 3.191 GHz and needed a second attempt.

## Results

Each row is one run of `signoff sim signoff/trisco.toml cycles --corner C` on this branch (schematic, transistors, logic RTL by `d_cosim`). The difference is that of the two runs started 55 ps either side of the aimed decision point, and the first step is its change over the first closed cycle. The first three rows come from the bench of commit 5464e89, or from the shorter bench described below with the deck still at `xtrtol=3`. The last three rows come from the bench as committed.

| Corner | Bench | Difference, first to tenth cycle | First step | Later steps | Power | CPU |
|---|---|---|---|---|---|---|
| slow | 5464e89 | 109.49 to 86.13 ps | -2.44 ps | -2.5 to -2.7 ps | 12.13 mW | 16.8 min |
| typ | short runs, `xtrtol=3` | 109.89 to 76.02 ps | -3.75 ps | -3.5 to -4.5 ps | 15.44 mW | 20.4 min |
| fast | short runs, `xtrtol=3` | 110.59 to 74.63 ps | -4.75 ps | -3.5 to -4.4 ps | 19.04 mW | 21.9 min |
| typ | committed | 109.38 to 86.01 ps | -2.63 ps | -2.5 to -2.7 ps | 15.44 mW | 16.9 min |
| fast | committed | 110.75 to 88.53 ps | -2.44 ps | -2.4 to -2.8 ps | 19.05 mW | 14.8 min |
| slow | committed | 109.46 to 78.57 ps | -3.31 ps | -3.4 to -3.5 ps | 12.14 mW | 16.1 min |

Every cycle now corrects against the error at every corner, and no run shows a count error. The CPU times were taken while other simulations kept the 8 cores busy (load average 9 to 14), so they are higher than on an idle machine.

## CPU time

The bench's CPU time is set by its two closed runs, which run side by side. They now stop at 115 ns, just after the tenth reference edge of the closed loop, because the last cycle needs its phase but not its DCO count. The second preset run (DAC code 10) stops at 15 ns, and the DCO edges of its last 10 ns are carried on to the closing edge of the first run. Its frequency and phase are then moved by the first run's own change between the same window and the end of that run, because the DCO still drifts by 0.1 to 0.4 MHz there. On the slow run of commit 5464e89, cut at 15 ns, this gave the code-10 run's frequency within 0.15 MHz and its phase at the closing edge within 0.25 ps of the full 25 ns run.

The loop deck now sets `xtrtol=5`. On a 15 ns preset run this gave 18 % fewer time points at typical, 22 % at fast and 3 % at slow than `xtrtol=3`, because the 8 ps limit then sets most steps.

## Step size and the gear B step

The trapezoidal rule lowers the tank frequency by about (2 pi f h)^2/12 of itself, which is 6.8 MHz at an 8 ps step (h) and falls by 1.7 MHz for each picosecond less. Where the truncation error rather than the 8 ps limit sets some of the steps, the two runs take slightly different steps, and their frequencies move apart by a few tenths of a megahertz for that reason alone. The table gives the frequency difference of the two runs between 30 and 110 ns, and the same difference less the two runs' trapezoidal shifts, which were computed from each run's steps (h taken as the square root of the mean of h cubed over the mean of h).

| Run | Steps, plus / minus | Difference | Less the shifts |
|---|---|---|---|
| slow, 5464e89 (`xtrtol=3`) | 7.86 / 7.98 ps | 0.83 MHz | 1.04 MHz |
| typ, `xtrtol=3` | 7.48 / 7.28 ps | 1.22 MHz | 0.91 MHz |
| fast, `xtrtol=3` | 6.84 / 6.55 ps | 1.21 MHz | 0.79 MHz |
| slow, committed | 7.98 / 7.99 ps | 1.10 MHz | 1.10 MHz |
| typ, committed | 7.84 / 7.96 ps | 0.84 MHz | 1.04 MHz |
| fast, committed | 7.73 / 7.90 ps | 0.77 MHz | 1.04 MHz |

The per-cycle correction of these runs (2.4 to 4.5 ps) therefore carries an error of up to about 1.3 ps a cycle from the step sizes, with a sign that depends on which run takes the smaller steps. The figure of the bench needs only the sign of each step, so it is not at risk, but any bench that measures the size of gear B's step on this deck inherits the same error. The fast run with `xtrtol=3` shows the gear B difference 1.5 times its corrected value.
