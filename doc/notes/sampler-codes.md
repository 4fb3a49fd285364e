# Sampler bench ran its DCO at typed-in codes

The sampler bench drove its DCO swing run from a table of band and word for each corner, typed in from the dco bench before the driver rail was merged. At fast the table gave band 7 and word 34, where the dco bench in the CI run of commit 4386eeb gives band 8 and word 31. The run still landed within its 80 MHz check, so nothing failed, but the codes did not follow the design.

The bench now finds the band from its own DCO at the corner. Its first swing run is at band 12, and a short run at band 4 follows in the same deck. The frequency over 0.55 to 1.3 ns of each run places the band for 3.2 GHz on a straight line of 1/f^2 against the band code. The word stays at 32, because rounding the band leaves at most half a band step (about 15 MHz). When the pick is 12, the first run serves as the swing run, otherwise the deck runs again at the picked band. The 80 MHz check on the swing run's frequency stays.

Runs without mismatch (schematic, transistors) gave these picks: `python3 -m trisco.sampler --corner typ` and `--corner fast`, and `signoff sim signoff/trisco.toml sampler --corner slow --samples 0`.

| Corner | Band 4 (GHz) | Band 12 (GHz) | Band | Swing run (GHz) | dco bench, CI 4386eeb |
|---|---|---|---|---|---|
| typ | 3.012 | 3.268 | 10 | 3.200 | band 10 |
| slow | 2.928 | 3.201 | 12 | 3.206 | band 12 |
| fast | 3.084 | 3.324 | 8 | 3.196 | band 8 |

Two shortcuts failed on the way. Stepping the band inside one run does not work, because the coarse bank follows a change of its top bit over several nanoseconds (0.9 ns after the step the frequency had moved by less than a tenth of the change). Changing the band sources with `alter` after a run, without a reset, gave at one mismatch seed an operating point with the centre tap at -0.32 V and a dead oscillator. The deck therefore sets the second band by `alterparam` and `reset`.
