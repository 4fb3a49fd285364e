# No correction in the first closed cycle

## Failure

In the CI run of commit 4386eeb, `cycles_correction` was missed at slow and fast and met at typical only by a small margin. At every corner the first closed cycle showed no correction: the difference of the two runs moved by +0.09 ps at slow and by -0.008 ps at typical, while both runs moved together by +6.7 ps (slow), +0.16 ps (typical) and -3.4 ps (fast). From the second cycle on, every cycle corrected against the error.

## Cause

The core registered the gear enables (`gear`, `beta`) from the state on the reference edge. The logic enters gear B at the closing edge, so the enable of gear B's latch-driven varactor rose one reference cycle later. The sampler's first decision in gear B therefore drove no varactor, and in the first cycle the two runs moved only by the common drift of the reference buffer and the DCO.

## Fix

Commit 5464e89 registers the enables from the next state, so that a gear's varactor acts on the gear's first decision. The same commit sets the loop deck's acquisition word to 39 at typical and slow, because the preset runs at words 35 and 36 gave 3.180 to 3.191 GHz and needed a second attempt.

## Results

Each row is one run of `signoff sim signoff/trisco.toml cycles --corner C` (schematic, transistors, logic RTL by `d_cosim`). The first row used the bench of commit 5464e89, and the others the bench as committed on this branch. The difference is that of the two runs started 55 ps either side of the aimed decision point, and the first step is its change over the first closed cycle.

| Corner | Bench | Difference, first to tenth cycle | First step | Later steps | Power | CPU |
|---|---|---|---|---|---|---|
| slow | 5464e89 | 109.49 to 86.13 ps | -2.44 ps | -2.5 to -2.7 ps | 12.13 mW | 16.8 min |
| typ | committed | 109.16 to 75.70 ps | -3.66 ps | -3.3 to -4.0 ps | 15.45 mW | 18.3 min |
| slow | committed | 109.49 to 86.05 ps | -2.49 ps | -2.5 to -2.7 ps | 12.14 mW | 18.3 min |
| fast | committed | 110.43 to 75.80 ps | -4.78 ps | -3.4 to -4.3 ps | 19.04 mW | 21.1 min |

Every cycle now corrects against the error at every corner, and no run shows a count error. The CPU times were taken while other simulations kept the 8 cores busy (load average 4 to 14), so they are higher than on an idle machine.

## CPU time

The bench's CPU time is set by its two closed runs, which run side by side. They now stop at 115 ns, just after the tenth reference edge of the closed loop, because the last cycle needs its phase but not its DCO count. The second preset run (DAC code 10) stops at 15 ns, and the DCO edges of its last 10 ns are carried on to the closing edge of the first run. Its frequency and phase are then moved by the first run's own change between the same window and the end of that run, because the DCO still drifts by 0.1 to 0.4 MHz there. On the slow run of commit 5464e89, cut at 15 ns, this gave the code-10 run's frequency within 0.15 MHz and its phase at the closing edge within 0.25 ps of the full 25 ns run.

Because the CPU time of a run moved by up to a fifth with the load on the machine, the time points (the `No. of Data Rows` of each run log) compare the benches better. The bench of commit 5464e89 took 39,200 points over its four runs at slow. At typical and fast it would take about 45,600 and 49,200, counting its 25 ns code-10 run as its code-6 run and scaling the committed closed runs to 127 ns. The committed bench took 34,900 (slow), 40,600 (typical) and 43,800 (fast), which is 11 % fewer at every corner. The fast corner takes the most points because the truncation error sets more of its steps (6.0 to 6.5 ps on average against 7.8 ps at slow).

## Time step and the gear B step

The trapezoidal rule lowers the tank frequency by about (2 pi f h)^2/12 of itself at a step h, which is 6.8 MHz at 8 ps and falls by 1.7 MHz for each picosecond less. Where the truncation error rather than the 8 ps limit sets some of the steps, the two runs take different steps, and gear B's step in the closed loop (the frequency difference of the two runs) moves with them. With `xtrtol=5` the runs took a fifth fewer points at typical and fast, but gear B's step came out about 30 % smaller than with a 4 ps limit, so the deck keeps `xtrtol=3`.

| Run (`cycles`, closed runs) | Limit, `xtrtol` | Mean step, plus / minus | Gear B step (30 to 110 ns) | Correction a cycle |
|---|---|---|---|---|
| typ, committed | 8 ps, 3 | 7.22 / 6.52 ps | 1.21 MHz | 3.3 to 4.0 ps |
| typ, deck at `xtrtol=5` | 8 ps, 5 | 7.70 / 7.86 ps | 0.84 MHz | 2.5 to 2.7 ps |
| typ, deck copy with a 4 ps limit | 4 ps, 5 | 3.98 / 3.98 ps | 1.21 MHz | 3.6 to 3.8 ps |
| slow, 5464e89 | 8 ps, 3 | 7.75 / 7.90 ps | 0.83 MHz | 2.4 to 2.7 ps |
| slow, deck at `xtrtol=5` | 8 ps, 5 | 7.91 / 7.79 ps | 1.10 MHz | 3.3 to 3.5 ps |
| fast, committed | 8 ps, 3 | 6.48 / 6.04 ps | 1.17 MHz | 3.4 to 4.8 ps |
| fast, deck at `xtrtol=5` | 8 ps, 5 | 7.52 / 7.75 ps | 0.77 MHz | 2.4 to 2.8 ps |

The step is smaller whenever the slowed run (plus) takes the smaller steps, as the trapezoidal shift predicts. The figure of the bench needs only the sign of each step, so it holds in every row, but any bench that measures the size of gear B's step on this deck inherits an error of up to about 30 % from the time step.
