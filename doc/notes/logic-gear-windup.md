# Gear B integral wound up while the loop slewed

The first transistor loop at typical started 39.5 ps from the sampler's decision point in gear B. The sampler decided the same way for 21 cycles while the proportional varactor slewed the phase, and on every one of them the gear's integrator stepped by 2^-5 of a DAC LSB (about 47 kHz). By the crossing the integral had moved about 1 MHz, twice the gear's proportional step of ±0.5 MHz, so the phase ran on through the decision point and was still 14 ps beyond it 290 ns later.

The integral step had been sized as 1/16 of the proportional step, which ignores the phase error that a gear inherits. A gear entered half a DCO cycle from lock can see a hundred equal decisions before its first reversal.

Each gear, tracking included, now holds its integrator from the cycle it is entered until the sampler's first change of decision, and integrates only from then on. The logic testbench checks the hold in gears A, B, C and tracking, and that a gear change holds the integrator again.

With the hold in place, the behavioural normal start at typical (`make settle`) left gear A after its 32-cycle dwell with 1.9 MHz still uncorrected, and gears B and C and tracking, whose steps are 1 MHz and less, could not hold that, so the loop slipped to the end of the run. Gear A's integral steps 2^-3 of a DAC LSB (about 0.2 MHz) a decision, and its decisions alternate most of the time, so it needs far more than 32 cycles to gather a few megahertz. The default gear A dwell is now 96 cycles, with which the same run reached tracking at 2.38 us and ended 38 kHz from 3.2 GHz. Advancing the gears on reversals counted while the TDC code holds, with a time-out back to gear A, is still to be built.
