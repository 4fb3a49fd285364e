# Sampler bench over its share of CI time

In the CI run of commit 4386eeb the sampler bench took 22.9 CPU-minutes for its 30 mismatch samples at slow, 0.65 to 0.91 a sample, because every sample repeats the whole bench. About a third went into the DCO swing run (8 ns with steps of at most 6 ps, most of it spent waiting for a 2 mA kick to build up the swing), and two thirds into the sampler deck. That deck made 27 runs of 1.1 ns with 1 ps steps, and each `alterparam` and `reset` read the whole deck again (about 90 ms a run).

The bench now runs as follows:

- Both tank nodes are kicked with 10 mA for 80 ps, so the tank swings fully from its first cycle. The sampler's clock is held low, so no clock edge kicks the tank inside the window.
- The swing run lasts 4.1 ns with steps of at most 10 ps, KLU and a reltol of 2e-3, and the swing is read from 2.4 ns to the end.
- The sampler deck moves the reference edge by altering the source's pulse instead of by `reset`, runs with steps of at most 8 ps, and bisects each flip in nine steps (0.15 ps) instead of ten. Over four mismatch samples at slow the static phase error moved by at most 0.05 ps against the former settings, and each figure was the same with `alter` as with `reset`.
- The band search (note "Sampler bench ran its DCO at typed-in codes") shares its first run with the swing run where the pick is band 12, which it is at slow.

In three pairs of `signoff sim signoff/trisco.toml sampler --corner slow --samples 0`, run one after the other on a loaded machine, the bench took 0.18 to 0.24 CPU-minutes against 0.70 to 0.91 for the bench at commit 5464e89, a ratio of about 0.26. The 30 samples of `signoff sim signoff/trisco.toml sampler --corner slow -j 2`, with a load average of about 13 on the 8 cores, took 7.6 CPU-minutes (at most 0.41 a sample, and at most 0.48 minutes of wall time) and gave a mean +-3 sigma of -2.24 to 2.69 ps, against -2.25 to 2.70 ps in the CI run of commit 4386eeb (schematic, transistors).

## Swing window

The swing is read before the DCO has settled. A 400 ns run at slow (mismatch seed 1, band 12, word 32) shows the swing falling while `vctl` and `vdrv` settle under the load of the oscillation:

| Time (ns) | 2.4 | 4 | 8 | 20 | 50 | 150 to 390 |
|---|---|---|---|---|---|---|
| Swing (V, differential peak) | 0.807 | 0.796 | 0.789 | 0.784 | 0.782 | 0.778 |

The window from 2.4 to 4.1 ns therefore reads about 3.5 % above the settled swing, and the former window from 5 to 8 ns read about 1.6 % above it. The static phase error scales with the inverse of the swing, so the row's figure is about 3.5 % smaller than it would be with a settled tank (about 0.1 ps at the 2.7 ps bound). The frequency was within 1 MHz of its settled value from 2 ns on.
