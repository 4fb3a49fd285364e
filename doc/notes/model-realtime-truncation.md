# Model time truncated to whole nanoseconds

The first runs of the loop model placed every reference edge with a sinusoidal phase modulation exactly 1 ns early, and the DCO's phase jumped by 3.2 cycles at the first modulated edge. The reference model itself computed the right edge times (109.99969 ns for the eleventh edge at 1 ps and 5 MHz), but the harness wrote 109 ns.

Verilator 5.046 truncates `$realtime` to whole time units when it is scaled in the same expression, so `$realtime * 1e-9` read 109e-9 at 109.99969 ns. A plain `$realtime`, or a copy of it in a real variable, is exact. Every model used the scaled form, so the DCO integrated its phase over wrong intervals and the divider waited in whole nanoseconds.

Every model now reads the time through `model_params::now_seconds()`, which copies `$realtime` into a real before scaling it, and the build passes `--timescale-override 1ns/1fs` so that RTL files without a timescale cannot change the precision. The open-loop DCO test checks the frequency to 1e-6 and would catch the truncation again.
