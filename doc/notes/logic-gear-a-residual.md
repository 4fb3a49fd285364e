# Gear A hands over a residual that gear B cannot hold

Two behavioural normal starts at typical (`benches/settle.sp`, DCO and divider fitted to the `dco` and `div` benches, 4 us, relock off, 26.6 MHz off at the start) were run with the gears advancing on reversals. Neither reached gear C.

| Run folder | Logic | Handover | Gear B | Then |
|---|---|---|---|---|
| `build/run/make/settle` | zeros counted anywhere; step_a 3, alpha_shift_a 3, 16 reversals, dwell 200 | 0.34 us, 26.6 MHz off (see the note on the false handover) | 1.93 us | gear B timed out into gear A at 3.93 us |
| `build/run/make/settle3` | zeros counted after a code of +-1; step_a 3, alpha_shift_a 4, 32 reversals, dwell 255 | 1.63 us, after the word had settled | 2.60 us | still gear B at 4 us |

In both runs gear A advanced while its runs were 3 and 4 decisions long and the TDC code held, as the rule asks, but its mean frequency over 20-cycle windows still moved between -1.4 and +1.6 MHz. Gear B's step is +-0.5 MHz, so it made runs of up to 63 equal decisions (56 to 63 on entry), the code moved two steps, and H2 acted again on the word.

A decision reaches the DCO a cycle after the edge that makes it and shows at the sampler a cycle later, so gear A runs 3 and 4 decisions long even with no residual. Its run lengths therefore cannot show a residual below about a third of its step (3.8 MHz at step_a 3), and gear A's integral, which passes the modulator and the DAC's pole, moves by about a DAC LSB (1.4 MHz) within that limit cycle. Counting reversals does not show that the residual is below gear B's step.

This is not mended. The candidates are an advance that also asks for a balance of early and late decisions over a window (a residual r gives a balance of r/s), or a last gear A phase at one word. Either changes the plan's gear rule and needs the model (capture from the 16-zero bound at every corner) to size it. The loop and cycles benches start in gear B from presets and are not affected.

The first candidate is now built, and gear A advances only on a balanced window of its decisions (see the note on gear A's balance).
