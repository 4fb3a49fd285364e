# Reference hold set by the loop's reset

The first version of the reference-lost hold was a two-flop synchroniser set asynchronously by `ref_lost` or by the loop's reset. In the logic testbench every relock went from Start to acquisition instead of gear B, and the gear, integral-hold, H2 and DSM cases that start in gear B failed.

The reset released the sequencer on the second reference edge, and the hold only on the second edge after that, so the sequencer saw a lost reference in its first two cycles and restarted from acquisition.

The hold is now set by `ref_lost` alone. `ref_lost` is low in reset, because the watchdog on the divide-by-32 clock is reset by the same input, and the hold clears on the two reference edges that the reset synchroniser needs anyway. The reset test checks that the relock start still leaves Start on the second edge and that no output bit is unknown.
