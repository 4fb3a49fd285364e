# Reference-path testbench moved only the rising edges

The first version of the ripple testbench (`make ref-path`) delayed each measured rising edge of `ref_in` by about 0.5 ns and left the falling edge where it was. Those ten cycles then spent 10 % less time high, the AC couplings of `ref_buf` followed the changed mean, and at slow the flip point rose by about 6 ps from the first measured edge to the last, the same in both ripple passes. Eight of the twenty bisections ended outside their bracket.

The testbench now moves the whole pulse, both edges, by the searched delay, so the duty cycle that the couplings average stays as it was in the settling cycles.
