# Extra delay in both loops

The first cut registered the TDC code and the sampler decision before the filters. The testbench passed, but a check of the timing against H1 and H2 showed that the word moved two reference edges after the TDC or sampler event instead of one.

H2 and H1 each have exactly one cycle of delay, and the phase margin of the acquisition loop was worked out with it. A second cycle costs 360° × f × T_ref, which is 17° at a 4.8 MHz bandwidth, enough to take the 60° design below the specification's 45°. In gear A it also doubles the loop delay of the bang-bang step.

The decode and the decision now feed the filters without a register, so both are read at the first reference edge after they settle. The TDC and the sampler settle a few nanoseconds after their edge, so a full reference period is left for the logic. The testbench checks that the word and the integrator move on the first edge after a TDC code or a decision.
