# Gear B time-outs after the stricter qualification

With the gears and lock qualified by the TDC's range (see the note on lock and gear qualification), the loop model's lock time was run with the `lock_time` case alone, eight start phases, at the three hand-written parameter files of `tests/cases`, from copies of the tree whose harness passes a 9-bit `lock_hold`. These are model runs, not transistors.

| RTL and lock window | Slowest start, typ / slow / fast (us) | Mean, typ / slow / fast (us) | Gear time-outs in 8 starts, typ / slow / fast | Run folders |
|---|---|---|---|---|
| commit f6b820b, 128 cycles | 13.36 / 11.79 / 12.10 | 10.68 / 10.68 / 10.01 | 2 / 2 / 2 | `build/run/model-old128k-*` |
| qualified rules, 128 cycles | 14.18 / 18.93 / 12.39 | 11.52 / 12.03 / 10.32 | 2 / 4 / 1 | `build/run/model-lock128k-*` |
| qualified rules, 336 cycles | 16.26 / 21.01 / 14.47 | 13.60 / 14.11 / 12.40 | not counted | `build/run/model-lock336-*` |

The slowest start at every corner lost 2 us or more to gear B time-outs, and the old rules timed out about as often. At slow, start 7 entered gear B 174 cycles after gear A and slipped 1.77 DCO cycles over gear B's 200-cycle dwell, about 2.8 MHz against gear B's step of 0.5 MHz, so gear B made runs far over its bound, counted nothing, and timed out into gear A three times (128-cycle window, trace in `build/run/trace-slow7`). Starts 2 and 4 at typical and 6 at fast timed out once each with the 336-cycle window (`build/run/trace-typ2`, `trace-typ4`, `trace-fast6`). The logic bench shows the same at typical: in the driver's power-up, gear B timed out once before lock, and the check that the lock change is the only interrupt pending fails (`logic.driver_failures` 1). Apart from the time-outs, the new gear rules add about 0.3 (fast) to 0.8 us (typical) to the mean, and the longer lock window 2.08 us.

The cause is the residual that gear A hands over, described in the note on gear A's residual, which depends on where gear A's limit cycle stands when it advances. The same slow start under the old rules left acquisition at another cycle, advanced from gear A after 58 cycles, and gear B held (`build/run/trace-old-slow7`), while under the new rules gear A took 174 cycles and handed over about 2.8 MHz. This is not mended here. The gear A balance rule planned in the sequencer targets that residual, and a shorter gear B dwell would lower the cost of each failed attempt. Until then the lock-time row misses at typical and slow with a 336-cycle window in these runs.

With the balance rule merged (commit 1192bdb), the same `lock_time` runs give 12.95, 12.88 and 11.08 us at typical, slow and fast (`build/run/model-merged2-*`, see the note on gear A's balance).
