# Gear B integral wound up while the loop slewed

The first transistor loop at typical started 39.5 ps from the sampler's decision point in gear B. The sampler decided the same way for 21 cycles while the proportional varactor slewed the phase, and on every one of them the gear's integrator stepped by 2^-5 of a DAC LSB (about 47 kHz). By the crossing the integral had moved about 1 MHz, twice the gear's proportional step of ±0.5 MHz, so the phase ran on through the decision point and was still 14 ps beyond it 290 ns later.

The integral step had been sized as 1/16 of the proportional step, which ignores the phase error that a gear inherits. A gear entered half a DCO cycle from lock can see a hundred equal decisions before its first reversal.

Each gear, tracking included, now holds its integrator from the cycle it is entered until the sampler's first change of decision, and integrates only from then on. The logic testbench checks the hold in gears A, B, C and tracking, and that a gear change holds the integrator again.
