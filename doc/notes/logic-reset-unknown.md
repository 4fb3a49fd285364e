# Unknown outputs in the reset test

The first reset test of the core failed twice in Icarus 13. Every output stayed unknown after reset, and once that was mended the check still reported unknown outputs while each output, printed on its own, was known.

The reset input was initialised in its declaration, which produces no falling edge, so the asynchronous reset never fired. Separately, `$isunknown` on the concatenation of the outputs returned 1 although `$isunknown` of each output returned 0.

The testbench now drives `rst_n` from unknown to low at time zero, as a power-up does. It tests for unknown bits by reducing the outputs with XOR and comparing the result with `1'bx`, and it first checks that this detector reports the unknown outputs present before reset.
