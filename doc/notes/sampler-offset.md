# Sampler offset above budget after the preamplifier

The first preamplifier version (8 um by 0.4 um pair, 200 uA) gave a static phase error sigma of 1.25 ps over 10 mismatch seeds at slow, about 10 mV at the tank. The preamplifier gains only 1.5 to 2 at 3.2 GHz, because its load pole sits near the DCO frequency, so the StrongArm's own offset still counted.

Enlarging the StrongArm latch devices to 4 um by 0.4 um slowed regeneration so much at slow that decisions near the flip point were still unresolved at the read time. The nominal static phase error then rose to 1.9 ps, because an undecided output was read as a decision.

The latch devices went back to 3 um by 0.25 um with the read moved 0.1 ns later, and the preamplifier was widened to 12 um by 0.4 um at 400 uA with 1.5 k loads that are 2 um wide to keep their mismatch low. Over 10 seeds at slow the sigma is 0.91 ps and the mean 0.03 ps. The input-referred offset is still about 8 mV at the tank, twice the 4 mV target of the architecture plan, while the static phase error row holds with margin.
